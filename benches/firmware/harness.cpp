// Verilator main of the firmware bench: the hardware layer of the bring-up code on the simulated
// register port, and the bring-up cases, one a line from the file named by +cases.

#include <chrono>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>

#include "Vfirmware_harness.h"
#include "verilated.h"

#include "brimdll.h"
#include "brimdll_hal.h"

namespace {

// the lock-time row's 3 us, and the search's end at the plan's lowest reference
constexpr double LOCK_BUDGET_US = 3.0;
constexpr double SEARCH_CYCLES = 600.0;
constexpr int WATCHDOG_CYCLES = 18;
constexpr uint32_t SHORT_TIMEOUT_NS = 200;
constexpr uint32_t ABSENT_TIMEOUT_NS = 2000;

// no case needs more than a few tens of microseconds
constexpr double RUN_LIMIT_PS = 2.0e9;

VerilatedContext *context = nullptr;
Vfirmware_harness *top = nullptr;
double ps_per_tick = 1.0;

std::string set_name = "set";
std::string case_name = "none";
int failures = 0;
int cases = 0;

// pin records
double start_ps = -1.0;
double lock_rise_ps = -1.0;
double injen_rise_ps = -1.0;
double refin_rise_ps = -1.0;
uint8_t last_reg_clk = 0;
uint8_t last_lock = 0;
uint8_t last_injen = 0;
uint8_t last_refin = 0;

double now_ps() { return static_cast<double>(context->time()) * ps_per_tick; }

void watch()
{
    double now = now_ps();
    if (top->lock && !last_lock) lock_rise_ps = now;
    if (top->injen && !last_injen) injen_rise_ps = now;
    if (top->refin && !last_refin) refin_rise_ps = now;
    last_lock = top->lock;
    last_injen = top->injen;
    last_refin = top->refin;
}

void step()
{
    if (context->gotFinish() || !top->eventsPending()) {
        std::printf("ERROR %s %s: simulation ended at %.3f ns\n", set_name.c_str(), case_name.c_str(),
                    now_ps() / 1000.0);
        std::exit(3);
    }
    if (now_ps() > RUN_LIMIT_PS) {
        std::printf("ERROR %s %s: run limit of %.0f us reached\n", set_name.c_str(), case_name.c_str(),
                    RUN_LIMIT_PS / 1.0e6);
        std::exit(3);
    }
    context->time(top->nextTimeSlot());
    top->eval();
    watch();
}

void run_for_ps(double duration)
{
    double until = now_ps() + duration;
    while (now_ps() < until) step();
}

// register inputs change just after a falling edge of reg_clk
void to_negedge()
{
    do {
        last_reg_clk = top->reg_clk;
        step();
    } while (!(last_reg_clk && !top->reg_clk));
}

void check(bool ok, const char *format, ...)
{
    if (ok) return;
    char text[512];
    va_list arguments;
    va_start(arguments, format);
    std::vsnprintf(text, sizeof text, format, arguments);
    va_end(arguments);
    std::printf("FAIL %s %s: %s\n", set_name.c_str(), case_name.c_str(), text);
    failures++;
}

// a firmware call's result against the case's expectation
void expect(const char *function, brimdll_result result, brimdll_result wanted)
{
    std::printf("CALL %s %s %s %s expected %s\n", set_name.c_str(), case_name.c_str(), function,
                brimdll_result_name(result), brimdll_result_name(wanted));
    check(result == wanted, "%s returned %s, expected %s", function, brimdll_result_name(result),
          brimdll_result_name(wanted));
}

uint8_t status_now() { return brimdll_hal_read(BRIMDLL_STATUS); }

// reset of the block with the reference running at the case's frequency
void reset_block(double fref_mhz)
{
    top->ref_hold_high = 0;
    top->ref_hold_low = 0;
    top->ref_period_ps = 1.0e6 / fref_mhz;
    to_negedge();
    top->reg_rst_n = 0;
    top->eval();
    for (int k = 0; k < 4; k++) to_negedge();
    top->reg_rst_n = 1;
    top->eval();
    run_for_ps(20.0 * top->ref_period_ps);
    start_ps = -1.0;
    lock_rise_ps = -1.0;
    injen_rise_ps = -1.0;
}

void expect_locked(int n, const char *what)
{
    check(top->lock && top->injen && top->cpen && !top->preset,
          "%s: LOCK %d INJEN %d CPEN %d PRESET %d", what, top->lock, top->injen, top->cpen, top->preset);
    check(top->nsel == n - 16, "%s: NSEL %d for N = %d", what, top->nsel, n);
    check(brimdll_band() == top->band, "%s: BAND reads %d, the pin is %d", what, brimdll_band(), top->band);
}

double lock_us()
{
    if (lock_rise_ps < 0.0 || start_ps < 0.0) return -1.0;
    return (lock_rise_ps - start_ps) / 1.0e6;
}

// cases

void case_reset()
{
    reset_block(250.0);
    check(top->nsel == 0 && top->band == 8 && top->trim == 1 && !top->injen && !top->cpen && top->preset
              && !top->lock && !top->lol,
          "pins after reset: NSEL %d BAND %d TRIM %d INJEN %d CPEN %d PRESET %d LOCK %d LOL %d",
          top->nsel, top->band, top->trim, top->injen, top->cpen, top->preset, top->lock, top->lol);
    expect("brimdll_reset", brimdll_reset(), BRIMDLL_OK);
    expect("brimdll_configure(20, 1)", brimdll_configure(20, 1), BRIMDLL_ERR_REFUSED);
    check(brimdll_hal_read(BRIMDLL_N) == 16, "N reads %d after 20 was refused", brimdll_hal_read(BRIMDLL_N));
    expect("brimdll_configure(16, 4)", brimdll_configure(16, 4), BRIMDLL_ERR_ARGUMENT);
    expect("brimdll_configure(17, 2)", brimdll_configure(17, 2), BRIMDLL_ERR_TRIM_REFUSED);
    uint8_t status = status_now();
    check(status == BRIMDLL_STATUS_BADWR, "STATUS %02x after N 17 and TRIM 2, expected 10", status);
    check(brimdll_hal_read(BRIMDLL_N) == 17 && brimdll_hal_read(BRIMDLL_BAND) == 0x18,
          "N %d and BAND/TRIM %02x after TRIM 2 was refused, expected 17 and 18", brimdll_hal_read(BRIMDLL_N),
          brimdll_hal_read(BRIMDLL_BAND));
    expect("brimdll_configure(18, 1)", brimdll_configure(18, 1), BRIMDLL_OK);
    status = status_now();
    check(status == 0, "STATUS %02x after N 18 and TRIM 1, expected 00", status);
    check(brimdll_hal_read(BRIMDLL_N) == 18 && brimdll_hal_read(BRIMDLL_BAND) == 0x18,
          "N %d and BAND/TRIM %02x, expected 18 and 18", brimdll_hal_read(BRIMDLL_N),
          brimdll_hal_read(BRIMDLL_BAND));
    check(top->nsel == 0 && top->band == 8 && top->trim == 1 && !top->injen,
          "register writes without a start moved the pins");
}

void case_search(int n, double fref_mhz, int band_low, int band_high)
{
    reset_block(fref_mhz);
    expect("brimdll_configure", brimdll_configure(n, BRIMDLL_TRIM_RESET), BRIMDLL_OK);
    expect("brimdll_lock", brimdll_lock(BRIMDLL_LOCK_TIMEOUT_NS), BRIMDLL_OK);
    check(lock_us() > 0.0 && lock_us() <= LOCK_BUDGET_US, "lock %.3f us after the start, budget %.1f us",
          lock_us(), LOCK_BUDGET_US);
    int band = brimdll_band();
    check(band >= band_low && band <= band_high, "band %d kept, expected %d to %d", band, band_low, band_high);
    expect_locked(n, "after the search");
    uint8_t status = status_now();
    check(status == BRIMDLL_STATUS_LOCK, "STATUS %02x in lock, expected 01", status);
}

// Refused TRIM codes leave the nominal one, and a start runs with it while BADWR stays set
void case_trim(int n, double fref_mhz, int band_low, int band_high)
{
    reset_block(fref_mhz);
    for (uint8_t code = 0; code <= BRIMDLL_TRIM_MAX; code++) {
        if (code == BRIMDLL_TRIM_RESET) continue;
        char call[40];
        std::snprintf(call, sizeof call, "brimdll_configure(%d, %d)", n, code);
        expect(call, brimdll_configure(static_cast<uint8_t>(n), code), BRIMDLL_ERR_TRIM_REFUSED);
        uint8_t value = brimdll_hal_read(BRIMDLL_BAND);
        check((value & BRIMDLL_TRIM_MASK) >> BRIMDLL_TRIM_SHIFT == BRIMDLL_TRIM_RESET,
              "BAND/TRIM %02x after TRIM %d was refused", value, code);
    }
    expect("brimdll_lock", brimdll_lock(BRIMDLL_LOCK_TIMEOUT_NS), BRIMDLL_OK);
    check(top->trim == BRIMDLL_TRIM_RESET, "TRIM pin %d after a start with refused codes", top->trim);
    int band = brimdll_band();
    check(band >= band_low && band <= band_high, "band %d kept, expected %d to %d", band, band_low, band_high);
    expect_locked(n, "after refused TRIM codes");
    uint8_t status = status_now();
    check(status == (BRIMDLL_STATUS_LOCK | BRIMDLL_STATUS_BADWR), "STATUS %02x in lock, expected 11", status);
}

// a first wait shorter than the search must time out, the second must see the lock
void case_lock_wait(int n, double fref_mhz, int band_low, int band_high)
{
    reset_block(fref_mhz);
    expect("brimdll_configure", brimdll_configure(n, BRIMDLL_TRIM_RESET), BRIMDLL_OK);
    expect("brimdll_start", brimdll_start(), BRIMDLL_OK);
    expect("brimdll_wait_lock(short)", brimdll_wait_lock(SHORT_TIMEOUT_NS), BRIMDLL_ERR_TIMEOUT);
    check(!top->lock && (status_now() & BRIMDLL_STATUS_BUSY), "no BUSY after the short wait");
    expect("brimdll_wait_lock", brimdll_wait_lock(BRIMDLL_LOCK_TIMEOUT_NS), BRIMDLL_OK);
    check(lock_us() > 0.0 && lock_us() <= LOCK_BUDGET_US, "lock %.3f us after the start, budget %.1f us",
          lock_us(), LOCK_BUDGET_US);
    int band = brimdll_band();
    check(band >= band_low && band <= band_high, "band %d kept, expected %d to %d", band, band_low, band_high);
    expect_locked(n, "after the wait");
}

// The reference stops, LOL is seen, a start waits for it, and the loop locks once it is back.
double relock_us = -1.0;

void case_relock(bool high, int n, double fref_mhz)
{
    reset_block(fref_mhz);
    expect("brimdll_configure", brimdll_configure(n, BRIMDLL_TRIM_RESET), BRIMDLL_OK);
    expect("brimdll_lock", brimdll_lock(BRIMDLL_LOCK_TIMEOUT_NS), BRIMDLL_OK);
    run_for_ps(50.0 * top->ref_period_ps);
    expect("brimdll_check(locked)", brimdll_check(), BRIMDLL_OK);

    if (high) top->ref_hold_high = 1;
    else top->ref_hold_low = 1;
    top->eval();
    run_for_ps(WATCHDOG_CYCLES * top->reg_period_ps + 4.0 * top->ref_period_ps);
    check(!top->injen && !top->cpen && top->preset && !top->lock && top->lol,
          "reference stopped: INJEN %d CPEN %d PRESET %d LOCK %d LOL %d", top->injen, top->cpen,
          top->preset, top->lock, top->lol);
    expect("brimdll_check(lost)", brimdll_check(), BRIMDLL_ERR_LOST);
    expect("brimdll_relock(absent)", brimdll_relock(ABSENT_TIMEOUT_NS), BRIMDLL_ERR_TIMEOUT);
    uint8_t status = status_now();
    check((status & 0x0f) == (BRIMDLL_STATUS_BUSY | BRIMDLL_STATUS_LOL) && !top->injen,
          "STATUS %02x INJEN %d with the start waiting for the reference, expected 0a and 0", status,
          top->injen);

    top->ref_hold_high = 0;
    top->ref_hold_low = 0;
    top->eval();
    double returned_ps = now_ps();
    lock_rise_ps = -1.0;
    expect("brimdll_wait_lock", brimdll_wait_lock(BRIMDLL_LOCK_TIMEOUT_NS), BRIMDLL_OK);
    relock_us = lock_rise_ps > 0.0 ? (lock_rise_ps - returned_ps) / 1.0e6 : -1.0;
    check(relock_us > 0.0 && relock_us <= LOCK_BUDGET_US, "relock %.3f us after the reference returned",
          relock_us);
    expect_locked(n, "after the relock");
    expect("brimdll_check(relocked)", brimdll_check(), BRIMDLL_OK);

    // LOL stays set after this relock, because its start was written while the reference was away
    status = status_now();
    check((status & ~BRIMDLL_STATUS_LOL) == BRIMDLL_STATUS_LOCK, "STATUS %02x after the relock", status);
    std::printf("STATUS %s %s %02x\n", set_name.c_str(), case_name.c_str(), status);
}

// a reference that no band covers ends in FAIL on band 0 or 15, with the loop left off
void case_uncovered(int n, double fref_mhz, int band_code)
{
    reset_block(fref_mhz);
    expect("brimdll_configure", brimdll_configure(n, BRIMDLL_TRIM_RESET), BRIMDLL_OK);
    expect("brimdll_lock", brimdll_lock(BRIMDLL_LOCK_TIMEOUT_NS), BRIMDLL_ERR_NO_BAND);
    double cycles = (now_ps() - start_ps) / top->ref_period_ps;
    check(cycles <= SEARCH_CYCLES, "FAIL seen %.1f reference cycles after the start, at most %.0f", cycles,
          SEARCH_CYCLES);
    check(brimdll_band() == band_code, "band %d kept, expected %d", brimdll_band(), band_code);
    check(!top->injen && !top->cpen && top->preset && injen_rise_ps < 0.0,
          "injection or pump turned on for a reference that no band covers");
    uint8_t status = status_now();
    check(status == BRIMDLL_STATUS_FAIL, "STATUS %02x after the search, expected 04", status);
}

} // namespace

// hardware layer

extern "C" uint8_t brimdll_hal_read(uint8_t address)
{
    to_negedge();
    top->reg_addr = address & 3u;
    top->eval();
    return top->reg_rdata;
}

extern "C" void brimdll_hal_write(uint8_t address, uint8_t value)
{
    to_negedge();
    top->reg_we = 1;
    top->reg_addr = address & 3u;
    top->reg_wdata = value;
    top->eval();
    to_negedge();
    top->reg_we = 0;
    top->eval();
    if (address == BRIMDLL_CTRL && (value & BRIMDLL_CTRL_START)) start_ps = now_ps();
}

extern "C" uint64_t brimdll_hal_time_ns(void)
{
    return static_cast<uint64_t>(now_ps() / 1000.0);
}

extern "C" void brimdll_hal_delay_ns(uint32_t duration_ns)
{
    run_for_ps(duration_ns * 1000.0);
}

int main(int argc, char **argv)
{
    context = new VerilatedContext;
    context->commandArgs(argc, argv);
    top = new Vfirmware_harness{context};
    ps_per_tick = std::pow(10.0, context->timeprecision() + 12);

    const char *argument = context->commandArgsPlusMatch("cases=");
    std::string cases_path = *argument ? std::string(argument).substr(7) : "";
    argument = context->commandArgsPlusMatch("set=");
    if (*argument) set_name = std::string(argument).substr(5);
    argument = context->commandArgsPlusMatch("reg_mhz=");
    double reg_mhz = *argument ? std::atof(argument + 9) : 0.0;
    if (cases_path.empty() || reg_mhz <= 0.0) {
        std::printf("ERROR %s: +cases and +reg_mhz are needed\n", set_name.c_str());
        return 2;
    }

    // reset at once, before the ring's first edge reaches the divider
    top->reg_period_ps = 1.0e6 / reg_mhz;
    top->ref_period_ps = 4000.0;
    top->reg_rst_n = 0;
    top->eval();
    watch();

    std::ifstream file(cases_path);
    if (!file) {
        std::printf("ERROR %s: cannot open %s\n", set_name.c_str(), cases_path.c_str());
        return 2;
    }
    std::string line;
    while (std::getline(file, line)) {
        if (line.empty() || line[0] == '#') continue;
        std::istringstream fields(line);
        std::string kind;
        int n = 0, band_low = 0, band_high = 0;
        double fref_mhz = 0.0;
        if (!(fields >> kind >> case_name >> n >> fref_mhz >> band_low >> band_high)) {
            std::printf("ERROR %s: unreadable case line '%s'\n", set_name.c_str(), line.c_str());
            return 2;
        }
        std::printf("CASE %s %s\n", set_name.c_str(), case_name.c_str());
        int failures_before = failures;
        double began_ps = now_ps();
        auto began = std::chrono::steady_clock::now();
        relock_us = -1.0;
        if (kind == "reset") case_reset();
        else if (kind == "search") case_search(n, fref_mhz, band_low, band_high);
        else if (kind == "lock_wait") case_lock_wait(n, fref_mhz, band_low, band_high);
        else if (kind == "trim") case_trim(n, fref_mhz, band_low, band_high);
        else if (kind == "relock_low") case_relock(false, n, fref_mhz);
        else if (kind == "relock_high") case_relock(true, n, fref_mhz);
        else if (kind == "uncovered") case_uncovered(n, fref_mhz, band_low);
        else {
            std::printf("ERROR %s %s: unknown case kind %s\n", set_name.c_str(), case_name.c_str(), kind.c_str());
            return 2;
        }
        double wall_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - began).count();
        double measured_us = relock_us > 0.0 ? relock_us : lock_us();
        cases++;
        std::printf("CASE_END %s %s %s sim_us=%.3f wall_s=%.2f lock_us=%.3f band=%d\n", set_name.c_str(),
                    case_name.c_str(), failures == failures_before ? "pass" : "fail",
                    (now_ps() - began_ps) / 1.0e6, wall_s, measured_us, brimdll_band());
    }

    if (top->assertion_failures != 0) {
        std::printf("FAIL %s model: %d assertion failures\n", set_name.c_str(), top->assertion_failures);
        failures++;
    }
    std::printf("cases = %d\n", cases);
    std::printf("failures = %d\n", failures);
    std::printf("RUN_DONE\n");
    top->final();
    delete top;
    delete context;
    return 0;
}
