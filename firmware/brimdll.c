/* Bring-up of the brimdll multiplying DLL: register check, band search, lock and relock. */
#include "brimdll.h"

#include "brimdll_hal.h"

static uint8_t read_status(void)
{
    return brimdll_hal_read(BRIMDLL_STATUS);
}

static uint8_t band_trim(uint8_t trim)
{
    return (uint8_t)(BRIMDLL_BAND_RESET | (trim << BRIMDLL_TRIM_SHIFT));
}

static uint8_t trim_of(uint8_t value)
{
    return (uint8_t)((value & BRIMDLL_TRIM_MASK) >> BRIMDLL_TRIM_SHIFT);
}

static enum brimdll_result write_n(uint8_t n)
{
    brimdll_hal_write(BRIMDLL_N, n);
    if (read_status() & BRIMDLL_STATUS_BADWR)
        return BRIMDLL_ERR_REFUSED;
    if (brimdll_hal_read(BRIMDLL_N) != n)
        return BRIMDLL_ERR_READBACK;
    return BRIMDLL_OK;
}

/*
 * The block refuses a TRIM code outside its accepted set with the whole write, so BADWR set
 * means BAND/TRIM must still hold the old code.
 */
static enum brimdll_result write_trim(uint8_t trim)
{
    uint8_t before = trim_of(brimdll_hal_read(BRIMDLL_BAND));

    brimdll_hal_write(BRIMDLL_BAND, band_trim(trim));
    if (read_status() & BRIMDLL_STATUS_BADWR) {
        if (trim_of(brimdll_hal_read(BRIMDLL_BAND)) != before)
            return BRIMDLL_ERR_NO_BADWR;
        return BRIMDLL_ERR_TRIM_REFUSED;
    }
    if (trim_of(brimdll_hal_read(BRIMDLL_BAND)) != trim)
        return BRIMDLL_ERR_READBACK;
    return BRIMDLL_OK;
}

/*
 * Call after the block's reset pin has been released. The registers must read their reset
 * values, N must take every code, and a refused N must set BADWR. Every TRIM code must be either
 * taken or refused with BADWR and the old code kept, and the reset code must be taken, so the
 * check holds whichever codes the block accepts. The registers are left at their reset values.
 */
enum brimdll_result brimdll_reset(void)
{
    enum brimdll_result result;

    /* reset values */
    if (brimdll_hal_read(BRIMDLL_CTRL) != 0u
        || brimdll_hal_read(BRIMDLL_N) != BRIMDLL_N_RESET
        || brimdll_hal_read(BRIMDLL_BAND) != band_trim(BRIMDLL_TRIM_RESET)
        || read_status() != 0u)
        return BRIMDLL_ERR_RESET_VALUE;

    /* a refused N keeps the old one */
    brimdll_hal_write(BRIMDLL_N, 0u);
    if (!(read_status() & BRIMDLL_STATUS_BADWR) || brimdll_hal_read(BRIMDLL_N) != BRIMDLL_N_RESET)
        return BRIMDLL_ERR_NO_BADWR;

    /* every N, ending on the reset value, which also clears BADWR */
    for (uint8_t n = BRIMDLL_N_MAX; n >= BRIMDLL_N_MIN; n--) {
        result = write_n(n);
        if (result != BRIMDLL_OK)
            return result == BRIMDLL_ERR_REFUSED ? BRIMDLL_ERR_READBACK : result;
    }

    /* every TRIM, taken or refused, ending on the reset value */
    for (uint8_t trim = 0u; trim <= BRIMDLL_TRIM_MAX; trim++) {
        result = write_trim(trim);
        if (result == BRIMDLL_ERR_TRIM_REFUSED && trim != BRIMDLL_TRIM_RESET)
            continue;
        if (result != BRIMDLL_OK)
            return result == BRIMDLL_ERR_TRIM_REFUSED ? BRIMDLL_ERR_READBACK : result;
    }
    return write_trim(BRIMDLL_TRIM_RESET);
}

/*
 * N and TRIM for the next start. The block itself judges both, so a refused N or TRIM reports
 * BADWR. N is written first and stays taken when TRIM is then refused.
 */
enum brimdll_result brimdll_configure(uint8_t n, uint8_t trim)
{
    enum brimdll_result result;

    if (trim > BRIMDLL_TRIM_MAX)
        return BRIMDLL_ERR_ARGUMENT;
    result = write_n(n);
    if (result != BRIMDLL_OK)
        return result;
    return write_trim(trim);
}

/*
 * Start the sequence with band search. BUSY is set and LOCK cleared in the cycle of the write,
 * so the first poll never sees the previous run.
 */
enum brimdll_result brimdll_start(void)
{
    uint8_t status;

    brimdll_hal_write(BRIMDLL_CTRL, BRIMDLL_CTRL_START);
    status = read_status();
    if (!(status & BRIMDLL_STATUS_BUSY) || (status & BRIMDLL_STATUS_LOCK))
        return BRIMDLL_ERR_NOT_BUSY;
    return BRIMDLL_OK;
}

/*
 * Poll STATUS until BUSY falls, then report LOCK or FAIL. FAIL with the search ended on band 0
 * or 15 is taken as a reference that no band covers, since the search only fails there. A
 * start that waits for a missing reference keeps BUSY set and times out.
 */
enum brimdll_result brimdll_wait_lock(uint32_t timeout_ns)
{
    uint64_t began = brimdll_hal_time_ns();
    uint8_t status = read_status();
    uint8_t band;

    while (status & BRIMDLL_STATUS_BUSY) {
        if (brimdll_hal_time_ns() - began >= timeout_ns)
            return BRIMDLL_ERR_TIMEOUT;
        brimdll_hal_delay_ns(BRIMDLL_POLL_NS);
        status = read_status();
    }

    if (status & BRIMDLL_STATUS_LOCK)
        return BRIMDLL_OK;
    if (status & BRIMDLL_STATUS_FAIL) {
        band = brimdll_band();
        if (band == 0u || band == BRIMDLL_BAND_TOP)
            return BRIMDLL_ERR_NO_BAND;
        return BRIMDLL_ERR_NO_LOCK;
    }
    if (status & BRIMDLL_STATUS_LOL)
        return BRIMDLL_ERR_LOST;
    return BRIMDLL_ERR_NO_LOCK;
}

enum brimdll_result brimdll_lock(uint32_t timeout_ns)
{
    enum brimdll_result result = brimdll_start();

    if (result != BRIMDLL_OK)
        return result;
    return brimdll_wait_lock(timeout_ns);
}

/*
 * LOCK is the state now. LOL is sticky and stays set through a relock whose start was written
 * while the reference was missing, so it only decides when LOCK is low.
 */
enum brimdll_result brimdll_check(void)
{
    uint8_t status = read_status();

    if (status & BRIMDLL_STATUS_LOCK)
        return BRIMDLL_OK;
    if (status & BRIMDLL_STATUS_LOL)
        return BRIMDLL_ERR_LOST;
    return BRIMDLL_ERR_NO_LOCK;
}

/*
 * Relock after a loss of lock or of the reference. The start waits in the block until the
 * reference is back, so a time-out here means the reference is still missing, and
 * brimdll_wait_lock can be called again later without a new start.
 */
enum brimdll_result brimdll_relock(uint32_t timeout_ns)
{
    if (brimdll_check() == BRIMDLL_OK)
        return BRIMDLL_OK;
    return brimdll_lock(timeout_ns);
}

uint8_t brimdll_band(void)
{
    return (uint8_t)(brimdll_hal_read(BRIMDLL_BAND) & BRIMDLL_BAND_MASK);
}

const char *brimdll_result_name(enum brimdll_result result)
{
    switch (result) {
    case BRIMDLL_OK: return "ok";
    case BRIMDLL_ERR_RESET_VALUE: return "reset_value";
    case BRIMDLL_ERR_READBACK: return "readback";
    case BRIMDLL_ERR_NO_BADWR: return "no_badwr";
    case BRIMDLL_ERR_REFUSED: return "refused";
    case BRIMDLL_ERR_ARGUMENT: return "argument";
    case BRIMDLL_ERR_NOT_BUSY: return "not_busy";
    case BRIMDLL_ERR_TIMEOUT: return "timeout";
    case BRIMDLL_ERR_NO_BAND: return "no_band";
    case BRIMDLL_ERR_NO_LOCK: return "no_lock";
    case BRIMDLL_ERR_LOST: return "lost";
    case BRIMDLL_ERR_TRIM_REFUSED: return "trim_refused";
    }
    return "unknown";
}
