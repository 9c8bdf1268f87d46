`timescale 1ps / 1fs
/* verilator lint_off ZERODLY */

// Closed-loop testbench of brimdll_logic around brimdll_model. It reads one case a line from the
// file named by +cases, runs each from a reset of the logic, and prints a FAIL line for every
// check that does not hold, then the totals and RUN_DONE.
module logic_tb;

  // lock from the start write, the lock-time row's 3 us
  localparam real LOCK_BUDGET_PS = 3.0e6;
  localparam real WAIT_LIMIT_PS = 6.0e6;

  // the lock budget at the plan's lowest reference (200 MHz), for references outside the plan
  localparam int SEARCH_CYCLES = 600;
  localparam int WATCHDOG_CYCLES = 18;

  // a real loss drops the loop within 8 reference cycles, and the acquisition times out
  localparam int LOSS_CYCLES = 8;
  localparam int ACQUIRE_CYCLES = 4096;

  // windows before the sequencer's LOCK that must all lie inside W
  localparam int LOCK_WINDOWS = 30;

  // VCTRL this close to the preset voltage moves the ring by under 0.01 %
  localparam real PRESET_SETTLED_V = 1.0e-4;

  // host side
  logic       reg_clk = 1'b0;
  logic       reg_rst_n = 1'b1;
  logic       reg_we = 1'b0;
  logic [1:0] reg_addr = 2'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic [7:0] reg_rdata;
  real        reg_period_ps = 10000.0;

  // reference
  logic refin = 1'b0;
  real  ref_period_ps = 4000.0;
  real  ref_stretch_ps = 0.0;
  real  ref_wobble_ps = 0.0;
  bit   ref_hold_high = 1'b0;
  bit   ref_hold_low = 1'b0;
  int   ref_rises = 0;
  real  ref_rise_ps = 0.0;
  real  ref_fall_ps = 0.0;

  // between logic and model
  logic       refclk;
  logic       divclk;
  wire        err;
  logic       clkout;
  real        vctrl;
  logic       lock;
  logic       lol;
  logic [1:0] nsel;
  logic [3:0] band;
  logic [1:0] trim;
  logic       injen;
  logic       cpen;
  logic       preset;

  brimdll_logic u_logic (
    .reg_clk, .reg_rst_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .ref_clk(refclk), .div_clk(divclk), .err,
    .lock, .lol, .nsel, .band, .trim, .injen, .cpen, .preset
  );

  brimdll_model u_model (
    .refin, .nsel, .band, .trim, .injen, .cpen, .preset,
    .clkout, .refclk, .divclk, .err, .vctrl
  );

  // model timing from the parameter set, passed in by the bench script
  real div_delay_ps = 0.0;
  real ref_delay_ps = 0.0;
  real lead_periods = 0.0;
  real window_ps = 0.0;
  real preset_v = 0.0;

  // results
  string set_name = "set";
  string case_name = "none";
  int    failures = 0;
  int    checks = 0;
  int    cases = 0;

  // edge records
  real  refclk_rise_ps = 0.0;
  int   refclk_rises = 0;
  real  div_rise_ps = 0.0;
  real  div_period_ps = 0.0;
  real  lock_rise_ps = -1.0;
  real  lol_rise_ps = -1.0;
  real  injen_rise_ps = -1.0;
  real  injen_fall_ps = -1.0;
  real  cpen_fall_ps = -1.0;
  real  lock_fall_ps = -1.0;
  real  band_change_ps = -1.0;
  int   band_change_rise = 0;
  int   release_rises = 17;
  real  release_lag_ps = 0.0;
  int   control_moves = 0;

  // host clock
  always #(reg_period_ps / 2.0) reg_clk = ~reg_clk;

  // Reference: a held level stops it at the next matching edge. A stretch lengthens one low
  // phase, and a wobble makes periods alternately longer and shorter.
  initial begin : reference
    int period_index;
    period_index = 0;
    forever begin
      if (ref_hold_low) wait (!ref_hold_low);
      refin = 1'b1;
      ref_rises = ref_rises + 1;
      ref_rise_ps = $realtime;
      #(ref_period_ps / 2.0);
      if (ref_hold_high) wait (!ref_hold_high);
      refin = 1'b0;
      ref_fall_ps = $realtime;
      period_index = period_index + 1;
      #(ref_period_ps / 2.0 + ref_stretch_ps + ((period_index % 2 == 0) ? ref_wobble_ps : -ref_wobble_ps));
      ref_stretch_ps = 0.0;
    end
  end

  always @(posedge refclk) begin
    refclk_rise_ps = $realtime;
    refclk_rises = refclk_rises + 1;
  end

  always @(posedge divclk) begin
    div_period_ps = $realtime - div_rise_ps;
    div_rise_ps = $realtime;
  end

  always @(posedge lock) lock_rise_ps = $realtime;
  always @(negedge lock) lock_fall_ps = $realtime;
  always @(posedge lol) lol_rise_ps = $realtime;
  // the free-running ring as it was when injection came on
  real  release_div_ps = 0.0;
  real  release_div_period_ps = 0.0;
  real  release_ref_rise_ps = 0.0;

  always @(posedge injen) begin
    injen_rise_ps = $realtime;
    release_div_ps = div_rise_ps;
    release_div_period_ps = div_period_ps;
    release_ref_rise_ps = ref_rise_ps;
  end

  always @(negedge injen) injen_fall_ps = $realtime;
  always @(negedge cpen) cpen_fall_ps = $realtime;

  always @(band) begin
    band_change_ps = $realtime;
    band_change_rise = refclk_rises;
  end

  // The detector's error of each select window, from REF at the mux, FB, SEL and the jitter that
  // the detector drew for the window. A start that lands after SEL falls does not count. ERR is
  // set when the window opens, so after the window it must be 0 only when both inputs started
  // within W of each other, neither of them already high when SEL rose.
  bit   watch_windows = 1'b0;
  real  window_open_ps = 0.0;
  real  window_ref_ps = -1.0;
  real  window_fb_ps = -1.0;
  bit   window_held = 1'b0;
  int   windows = 0;
  int   windows_outside = 0;
  int   windows_saturated = 0;
  int   windows_empty = 0;
  int   windows_wrong = 0;
  real  bound_periods = 0.0;
  real  window_close_ps [0:63];
  bit   window_outside [0:63];

  always @(posedge u_model.sel) begin
    window_open_ps = $realtime;
    window_ref_ps = (u_model.ref_mux === 1'b1) ? $realtime : -1.0;
    window_fb_ps = (u_model.fb === 1'b1) ? $realtime : -1.0;
    window_held = (u_model.ref_mux === 1'b1) || (u_model.fb === 1'b1);
  end

  always @(posedge u_model.ref_mux) if (u_model.sel === 1'b1 && window_ref_ps < 0.0) window_ref_ps = $realtime;
  always @(posedge u_model.fb) if (u_model.sel === 1'b1 && window_fb_ps < 0.0) window_fb_ps = $realtime;

  always @(negedge u_model.sel) begin : judge_window
    real close_ps, up_ps, dn_ps, bound_ps, error_ps;
    bit up_started, dn_started, outside, saturated;
    logic expected;
    close_ps = $realtime;
    up_ps = window_ref_ps + u_model.detector.delay_up;
    dn_ps = window_fb_ps + u_model.detector.delay_dn;
    up_started = window_ref_ps >= 0.0 && up_ps < close_ps;
    dn_started = window_fb_ps >= 0.0 && dn_ps < close_ps;
    bound_ps = bound_periods * 1000.0 / u_model.freq_ghz;
    error_ps = dn_ps - up_ps;
    outside = (up_started != dn_started) || (up_started && magnitude(error_ps) > window_ps);
    saturated = dn_started && (!up_started || up_ps > dn_ps + bound_ps);
    expected = logic'(outside || window_held || (!up_started && !dn_started));
    #1;
    if (watch_windows) begin
      window_close_ps[windows % 64] = close_ps;
      window_outside[windows % 64] = outside;
      windows = windows + 1;
      if (outside) windows_outside = windows_outside + 1;
      if (saturated) windows_saturated = windows_saturated + 1;
      if (!up_started && !dn_started) windows_empty = windows_empty + 1;
      if (err !== expected) begin
        windows_wrong = windows_wrong + 1;
        if (windows_wrong <= 3)
          check(1'b0, $sformatf("ERR %b after the window closing at %0.3f ns, expected %b (REF %s, FB %s, error %0.1f ps, DN bound %0.1f ps)",
                                err, close_ps / 1000.0, expected, up_started ? "started" : "missing",
                                dn_started ? "started" : "missing", error_ps, bound_ps));
      end
    end
  end

  // LOCK only after the windows that its 32 clean samples stand for lay inside W
  always @(posedge u_logic.u_sequencer.lock) begin : judge_lock
    int counted, outside;
    if (watch_windows) begin
      counted = 0;
      outside = 0;
      for (int k = windows - 1; k >= 0 && k >= windows - 64 && counted < LOCK_WINDOWS; k--) begin
        if (window_close_ps[k % 64] < $realtime - ref_period_ps) begin
          counted = counted + 1;
          if (window_outside[k % 64]) outside = outside + 1;
        end
      end
      check(counted == LOCK_WINDOWS && outside == 0,
            $sformatf("LOCK with %0d of the last %0d windows outside W", outside, counted));
    end
  end

  // analog controls move only while injection and pump are off, or at a reset
  always @(nsel or band or trim) begin
    if (reg_rst_n === 1'b1 && (injen !== 1'b0 || cpen !== 1'b0)) begin
      control_moves = control_moves + 1;
      $display("FAIL %s %s: NSEL, BAND or TRIM moved while INJEN or CPEN was high at %0.1f ns",
               set_name, case_name, $realtime / 1000.0);
      failures = failures + 1;
    end
  end

  // checks and register port

  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      $display("FAIL %s %s: %s", set_name, case_name, what);
    end
  endtask

  task automatic write_reg(input logic [1:0] addr, input logic [7:0] data);
    @(negedge reg_clk);
    reg_we = 1'b1;
    reg_addr = addr;
    reg_wdata = data;
    @(negedge reg_clk);
    reg_we = 1'b0;
  endtask

  task automatic read_reg(input logic [1:0] addr, output logic [7:0] data);
    @(negedge reg_clk);
    reg_addr = addr;
    #1;
    data = reg_rdata;
  endtask

  task automatic expect_reg(input logic [1:0] addr, input logic [7:0] mask, input logic [7:0] value,
                            input string what);
    logic [7:0] data;
    read_reg(addr, data);
    check((data & mask) === (value & mask),
          $sformatf("%s: register %0d reads %02h, expected %02h under mask %02h",
                    what, addr, data, value, mask));
  endtask

  task automatic wait_ps(input real duration);
    #(duration);
  endtask

  // wait for a level on a pin, by time rather than clock edges, since REFCLK may be stopped
  task automatic wait_lock(input real limit_ps, output bit seen);
    real deadline;
    deadline = $realtime + limit_ps;
    while (lock !== 1'b1 && u_logic.u_sequencer.fail !== 1'b1 && $realtime < deadline)
      #(reg_period_ps);
    seen = lock === 1'b1;
  endtask

  task automatic wait_idle(input real limit_ps);
    logic [7:0] status;
    real deadline;
    deadline = $realtime + limit_ps;
    status = 8'h08;
    while (status[3] && $realtime < deadline) read_reg(2'd3, status);
  endtask

  // reset the logic with the reference at its case frequency
  task automatic reset_logic(input real fref_mhz);
    ref_hold_high = 1'b0;
    ref_hold_low = 1'b0;
    ref_wobble_ps = 0.0;
    ref_period_ps = 1.0e6 / fref_mhz;
    @(negedge reg_clk);
    reg_rst_n = 1'b0;
    repeat (4) @(negedge reg_clk);
    reg_rst_n = 1'b1;
    wait_ps(20.0 * ref_period_ps);
  endtask

  task automatic set_n(input int n);
    write_reg(2'd1, 8'(n));
  endtask

  // Start from CTRL and return the time of the write. STATUS must show BUSY and no LOCK at once.
  task automatic start(input bit override, input bit auto_relock, output real started_ps);
    logic [7:0] status;
    write_reg(2'd0, {5'd0, auto_relock, override, 1'b1});
    started_ps = $realtime;
    read_reg(2'd3, status);
    check(status[3] === 1'b1 && status[0] === 1'b0,
          $sformatf("STATUS %02h right after a start, expected BUSY and no LOCK", status));
  endtask

  // state after a lock: controls, pins and STATUS
  task automatic expect_locked(input int n, input string what);
    logic [7:0] status;
    check(lock === 1'b1 && lol === 1'b0, $sformatf("%s: LOCK %b LOL %b", what, lock, lol));
    check(injen === 1'b1 && cpen === 1'b1 && preset === 1'b0,
          $sformatf("%s: INJEN %b CPEN %b PRESET %b in lock", what, injen, cpen, preset));
    check(nsel === 2'(n - 16), $sformatf("%s: NSEL %0d for N = %0d", what, nsel, n));
    wait_ps(20.0 * reg_period_ps);
    read_reg(2'd3, status);
    check(status[4:0] === 5'b00001, $sformatf("%s: STATUS %02h in lock, expected 01", what, status));
  endtask

  // state after the watchdog or a loss of lock: injection and pump off, PRESET on, LOCK low
  task automatic expect_dropped(input string what);
    check(injen === 1'b0 && cpen === 1'b0 && preset === 1'b1,
          $sformatf("%s: INJEN %b CPEN %b PRESET %b", what, injen, cpen, preset));
    check(lock === 1'b0 && lol === 1'b1, $sformatf("%s: LOCK %b LOL %b", what, lock, lol));
  endtask

  // search and lock, or override and lock
  task automatic lock_from_start(input int n, input bit override, input bit auto_relock,
                                 output real started_ps, output bit locked);
    set_n(n);
    lock_rise_ps = -1.0;
    lol_rise_ps = -1.0;
    start(override, auto_relock, started_ps);
    wait_lock(WAIT_LIMIT_PS, locked);
    check(locked, $sformatf("no lock within %0.1f us of the start", WAIT_LIMIT_PS / 1.0e6));
    check(lol_rise_ps < 0.0, "LOL rose before LOCK");
  endtask

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // Starting error of the first window after a release: the ring's edge that will be
  // injected (DIVCLK less the counter's delay) against the nearest REF edge at the mux.
  function automatic real first_error(input real div_ps, input real div_period, input int n,
                                      input real release_ps, input real rise_ps, input real period);
    real ring_period, edge_ps, ref_ps, error;
    ring_period = div_period / n;
    edge_ps = div_ps - div_delay_ps;
    while (edge_ps - ring_period / 2.0 <= release_ps) edge_ps = edge_ps + div_period;
    ref_ps = rise_ps + ref_delay_ps;
    error = edge_ps - ref_ps;
    error = error - period * $floor(error / period + 0.5);
    return error;
  endfunction

  // lock under a band override and hold it 100 reference cycles, the start of the loss cases
  task automatic hold_on_band(input int n, input real fref_mhz, input int band_code, output bit locked);
    real started_ps;
    reset_logic(fref_mhz);
    write_reg(2'd2, 8'(band_code) | 8'h10);
    lock_from_start(n, 1'b1, 1'b0, started_ps, locked);
    if (locked) wait_ps(100.0 * ref_period_ps);
  endtask

  // Place the first window's error near the target by stretching one reference low phase. The
  // release comes release_rises REFCLK edges after the band moved and release_lag_ps after its
  // REF edge (both learnt in the override case). The lag is REFCLK's delay, not the mux's.
  task automatic place_release(input int n, input int band_code, input real target_ps,
                               output real planned_ps);
    real best_error, best_stretch, stretch, error, release_ps;
    int  rises_left;

    // the ring has settled on its band a few cycles after the band moved
    for (int k = 0; k < 64 && band !== 4'(band_code); k++) @(posedge refclk);
    while (refclk_rises < band_change_rise + 4) @(posedge refclk);
    @(posedge divclk);
    @(posedge divclk);
    @(posedge refin);

    // The stretch lands before the next rise. REFCLK has not yet risen for this edge of refin,
    // so the release comes rises_left edges of refin after this one.
    rises_left = band_change_rise + release_rises - refclk_rises - 1;
    best_error = 1.0e9;
    best_stretch = 0.0;
    for (int k = 0; k < 400; k++) begin
      stretch = ref_period_ps * k / 400.0;
      release_ps = ref_rise_ps + rises_left * ref_period_ps + stretch + release_lag_ps;
      error = first_error(div_rise_ps, div_period_ps, n, release_ps, release_ps - release_lag_ps,
                          ref_period_ps);
      if (magnitude(error - target_ps) < magnitude(best_error - target_ps)) begin
        best_error = error;
        best_stretch = stretch;
      end
    end
    ref_stretch_ps = best_stretch;
    planned_ps = best_error;
  endtask

  // cases

  task automatic case_regs();
    bit ok;
    reset_logic(250.0);
    check(nsel === 2'd0 && band === 4'd8 && trim === 2'd1 && injen === 1'b0 && cpen === 1'b0
          && preset === 1'b1 && lock === 1'b0 && lol === 1'b0,
          $sformatf("pins after reset: NSEL %0d BAND %0d TRIM %0d INJEN %b CPEN %b PRESET %b LOCK %b LOL %b",
                    nsel, band, trim, injen, cpen, preset, lock, lol));
    expect_reg(2'd0, 8'hff, 8'h00, "CTRL after reset");
    expect_reg(2'd1, 8'hff, 8'd16, "N after reset");
    expect_reg(2'd2, 8'hff, 8'h18, "BAND/TRIM after reset");
    expect_reg(2'd3, 8'hff, 8'h00, "STATUS after reset");
    for (int n = 16; n <= 19; n++) begin
      set_n(19 + 16 - n);
      expect_reg(2'd1, 8'hff, 8'(19 + 16 - n), "N written");
    end
    write_reg(2'd2, 8'h1b);
    expect_reg(2'd2, 8'hff, 8'h18, "BAND/TRIM without override shows the current band");
    write_reg(2'd0, 8'h02);
    expect_reg(2'd0, 8'hff, 8'h02, "CTRL override");
    expect_reg(2'd2, 8'hff, 8'h1b, "BAND/TRIM with override");
    write_reg(2'd0, 8'h04);
    expect_reg(2'd0, 8'hff, 8'h04, "CTRL auto relock");
    write_reg(2'd3, 8'hff);
    expect_reg(2'd3, 8'hff, 8'h00, "STATUS after a write to it");
    check(nsel === 2'd0 && band === 4'd8 && trim === 2'd1,
          "register writes without a start moved NSEL, BAND or TRIM");
  endtask

  task automatic case_refused();
    int bad;
    reset_logic(250.0);
    set_n(18);
    for (int i = 0; i < 4; i++) begin
      bad = (i == 0) ? 15 : (i == 1) ? 20 : (i == 2) ? 0 : 255;
      set_n(bad);
      expect_reg(2'd1, 8'hff, 8'd18, $sformatf("N after refusing %0d", bad));
      expect_reg(2'd3, 8'h10, 8'h10, $sformatf("BADWR after refusing %0d", bad));
    end
    set_n(17);
    expect_reg(2'd1, 8'hff, 8'd17, "N after an accepted write");
    expect_reg(2'd3, 8'h10, 8'h00, "BADWR after an accepted write");
  endtask

  // search from a start write, then watch the lock for hold_cycles
  task automatic case_search(input int n, input real fref_mhz, input int band_low, input int band_high,
                             input int hold_cycles);
    real started_ps;
    bit locked;
    logic [7:0] data;
    reset_logic(fref_mhz);
    lock_from_start(n, 1'b0, 1'b0, started_ps, locked);
    if (!locked) return;
    check(lock_rise_ps - started_ps <= LOCK_BUDGET_PS,
          $sformatf("lock %0.3f us after the start, budget %0.1f us",
                    (lock_rise_ps - started_ps) / 1.0e6, LOCK_BUDGET_PS / 1.0e6));
    check(int'(band) >= band_low && int'(band) <= band_high,
          $sformatf("band %0d kept, expected %0d to %0d", band, band_low, band_high));
    expect_locked(n, "after the search");
    read_reg(2'd2, data);
    check(data[3:0] === band, $sformatf("BAND/TRIM reads band %0d, the pin is %0d", data[3:0], band));
    $display("lock_time %s %s %0.3f us band %0d", set_name, case_name,
             (lock_rise_ps - started_ps) / 1.0e6, band);
    if (hold_cycles > 0) begin
      wait_ps(hold_cycles * ref_period_ps);
      check(lol_rise_ps < 0.0 && lock === 1'b1,
            $sformatf("false loss of lock within %0d locked cycles (LOL rose at %0.3f us)",
                      hold_cycles, lol_rise_ps / 1.0e6));
      expect_locked(n, "after the held cycles");
    end
  endtask

  // a second start while the first is still in flight waits for it and then takes over
  task automatic case_restart(input int n, input real fref_mhz, input int band_low, input int band_high);
    real started_ps;
    bit locked;
    reset_logic(fref_mhz);
    set_n(16);
    lock_rise_ps = -1.0;
    lol_rise_ps = -1.0;
    start(1'b0, 1'b0, started_ps);
    set_n(n);
    start(1'b0, 1'b0, started_ps);
    wait_lock(WAIT_LIMIT_PS, locked);
    check(locked, "no lock after a start queued behind another");
    if (!locked) return;
    check(int'(band) >= band_low && int'(band) <= band_high,
          $sformatf("band %0d kept after the second start, expected %0d to %0d", band, band_low, band_high));
    expect_locked(n, "after the second start");
  endtask

  // band override without search, which also gives the release delay after a band change
  task automatic case_override(input int n, input real fref_mhz, input int band_code);
    real started_ps;
    bit locked;
    reset_logic(fref_mhz);
    write_reg(2'd2, 8'(band_code) | 8'h10);
    band_change_ps = -1.0;
    lock_from_start(n, 1'b1, 1'b0, started_ps, locked);
    check(band === 4'(band_code), $sformatf("band %0d under override %0d", band, band_code));
    if (band_change_ps > 0.0 && injen_rise_ps > band_change_ps) begin
      release_rises = refclk_rises_between(band_change_ps, injen_rise_ps);
      release_lag_ps = injen_rise_ps - release_ref_rise_ps;
    end
    if (locked) expect_locked(n, "under override");
  endtask

  // REFCLK rises between two times, counted from the reference's own period
  function automatic int refclk_rises_between(input real from_ps, input real to_ps);
    return int'($floor((to_ps - from_ps) / ref_period_ps + 0.5));
  endfunction

  // release at a chosen starting error, the band written so the ring runs off by a known share
  task automatic case_release(input int n, input real fref_mhz, input int band_code, input real target_ps);
    real started_ps, planned_ps, measured_ps, window_open_ps, since_fall_ps, deadline;
    bit locked;
    reset_logic(fref_mhz);

    // The planner takes the ring's period as steady, so VCTRL must first reach the preset
    // voltage. The preset pulls it there with a time constant of 80 ns to 200 ns, from where the
    // last case locked.
    deadline = $realtime + WAIT_LIMIT_PS;
    while (magnitude(vctrl - preset_v) > PRESET_SETTLED_V && $realtime < deadline) #(ref_period_ps);
    check(magnitude(vctrl - preset_v) <= PRESET_SETTLED_V,
          $sformatf("VCTRL %0.4f V under PRESET, %0.4f V expected", vctrl, preset_v));
    write_reg(2'd2, 8'(band_code) | 8'h10);
    set_n(n);
    lock_rise_ps = -1.0;
    lol_rise_ps = -1.0;
    injen_rise_ps = -1.0;
    windows = 0;
    windows_outside = 0;
    windows_saturated = 0;
    windows_empty = 0;
    windows_wrong = 0;
    watch_windows = 1'b1;
    start(1'b1, 1'b0, started_ps);
    place_release(n, band_code, target_ps, planned_ps);

    // the error as it came, from the last free DIVCLK edge before the release
    deadline = $realtime + WAIT_LIMIT_PS;
    while (injen_rise_ps < 0.0 && $realtime < deadline) #(reg_period_ps);
    check(injen_rise_ps > 0.0, "no release under band override");
    if (injen_rise_ps < 0.0) return;
    measured_ps = first_error(release_div_ps, release_div_period_ps, n, injen_rise_ps,
                              release_ref_rise_ps, ref_period_ps);
    window_open_ps = measured_ps - lead_periods * release_div_period_ps / n;
    since_fall_ps = window_open_ps + ref_period_ps / 2.0;
    // A fast ring cannot give a first window just short of half a ring period, so the check is
    // against the placement the bench planned, and both are printed.
    check(magnitude(measured_ps - planned_ps) < 20.0,
          $sformatf("release came at %0.1f ps, planned at %0.1f ps for a target of %0.1f ps",
                    measured_ps, planned_ps, target_ps));

    wait_lock(WAIT_LIMIT_PS, locked);
    check(locked, $sformatf("no lock after a release at %0.1f ps", measured_ps));
    check(lol_rise_ps < 0.0 || (lock_rise_ps > 0.0 && lol_rise_ps > lock_rise_ps),
          $sformatf("LOL rose before LOCK after a release at %0.1f ps", measured_ps));
    watch_windows = 1'b0;
    check(windows_wrong == 0, $sformatf("ERR wrong after %0d of %0d windows", windows_wrong, windows));
    $display("release %s %s target %0.1f ps error %0.1f ps window opens %0.1f ps after REF falls lock %0.3f us",
             set_name, case_name, target_ps, measured_ps, since_fall_ps,
             locked ? (lock_rise_ps - injen_rise_ps) / 1.0e6 : -1.0);
    $display("windows %s %s %0d outside %0d saturated %0d empty %0d wrong %0d", set_name, case_name,
             windows, windows_outside, windows_saturated, windows_empty, windows_wrong);
  endtask

  // ERR set in every cycle once locked: the reference's periods alternate long and short
  task automatic case_persist(input int n, input real fref_mhz, input int band_code);
    real started_ps, wobble_ps, dropped_ps;
    bit locked;
    logic [7:0] status;
    hold_on_band(n, fref_mhz, band_code, locked);
    if (!locked) return;
    wobble_ps = 2.5 * window_ps;
    ref_wobble_ps = wobble_ps;
    dropped_ps = $realtime;
    wait_ps(24.0 * ref_period_ps);
    check(lol_rise_ps > dropped_ps && lol_rise_ps - dropped_ps <= 22.0 * ref_period_ps,
          $sformatf("LOL %0.1f reference cycles after ERR became persistent, at most 22 expected",
                    (lol_rise_ps - dropped_ps) / ref_period_ps));
    expect_dropped("after a persistent error");
    read_reg(2'd3, status);
    check(status[4:0] === 5'b00010, $sformatf("STATUS %02h after a persistent error, expected 02", status));

    // firmware relock once the reference is clean again
    ref_wobble_ps = 0.0;
    wait_ps(10.0 * ref_period_ps);
    lock_rise_ps = -1.0;
    start(1'b1, 1'b0, started_ps);
    expect_reg(2'd3, 8'h02, 8'h00, "LOL cleared by the start");
    wait_lock(WAIT_LIMIT_PS, locked);
    check(locked, "no relock after the persistent error ended");
    if (locked) expect_locked(n, "relock after a persistent error");
  endtask

  // reference stopped high or low right after the watchdog's marker moved, the latest case
  task automatic case_stop(input int n, input real fref_mhz, input bit high, input bit auto_relock);
    real started_ps, last_rise_ps, off_ps, limit_ps, returned_ps;
    bit locked;
    logic mark_before;
    logic [7:0] status;
    reset_logic(fref_mhz);
    lock_from_start(n, 1'b0, auto_relock, started_ps, locked);
    if (!locked) return;
    wait_ps(50.0 * ref_period_ps);
    injen_fall_ps = -1.0;
    cpen_fall_ps = -1.0;
    lock_fall_ps = -1.0;
    mark_before = u_logic.mark;
    for (int k = 0; k < 20; k++) begin
      @(posedge refclk);
      last_rise_ps = $realtime;
      #1;
      if (u_logic.mark != mark_before) break;
    end
    if (high) ref_hold_high = 1'b1;
    else ref_hold_low = 1'b1;
    limit_ps = WATCHDOG_CYCLES * reg_period_ps;
    wait_ps(limit_ps + 4.0 * ref_period_ps);
    check(refclk_rise_ps == last_rise_ps, "REFCLK still running after the stop");
    off_ps = (injen_fall_ps > cpen_fall_ps) ? injen_fall_ps : cpen_fall_ps;
    if (injen !== 1'b0 || cpen !== 1'b0 || injen_fall_ps < 0.0 || cpen_fall_ps < 0.0) begin
      check(1'b0, $sformatf("INJEN %b and CPEN %b %0.1f register cycles after the last REFCLK edge",
                            injen, cpen, ($realtime - last_rise_ps) / reg_period_ps));
    end else begin
      check(off_ps - last_rise_ps <= limit_ps,
            $sformatf("INJEN and CPEN off %0.2f register cycles after the last REFCLK edge, at most %0d",
                      (off_ps - last_rise_ps) / reg_period_ps, WATCHDOG_CYCLES));
      $display("watchdog %s %s %0.2f register cycles", set_name, case_name,
               (off_ps - last_rise_ps) / reg_period_ps);
      check(lock_fall_ps > 0.0 && lock_fall_ps <= off_ps + 1.0,
            $sformatf("LOCK fell at %0.1f ns, INJEN and CPEN at %0.1f ns",
                      lock_fall_ps / 1000.0, off_ps / 1000.0));
    end
    expect_dropped("reference stopped");
    read_reg(2'd3, status);
    check(status[4:0] === 5'b00010, $sformatf("STATUS %02h with the reference stopped, expected 02", status));

    // a start written while the reference is away reports BUSY and no LOCK until it returns
    if (!auto_relock) begin
      start(1'b0, 1'b0, started_ps);
      wait_ps(100.0 * reg_period_ps);
      read_reg(2'd3, status);
      check(status[3] === 1'b1 && status[0] === 1'b0 && lock === 1'b0 && injen === 1'b0,
            $sformatf("STATUS %02h LOCK %b INJEN %b with a start waiting for the reference",
                      status, lock, injen));
    end
    else begin
      wait_ps(100.0 * reg_period_ps);
    end

    // the reference returns, and the waiting start or the automatic relock locks again
    lock_rise_ps = -1.0;
    lol_rise_ps = -1.0;
    ref_hold_high = 1'b0;
    ref_hold_low = 1'b0;
    returned_ps = $realtime;
    wait_lock(WAIT_LIMIT_PS, locked);
    check(locked, "no relock after the reference returned");
    if (locked) begin
      check(lock_rise_ps - returned_ps <= LOCK_BUDGET_PS,
            $sformatf("relock %0.3f us after the reference returned", (lock_rise_ps - returned_ps) / 1.0e6));
      check(lock === 1'b1 && injen === 1'b1 && cpen === 1'b1 && preset === 1'b0,
            "controls after the relock");
    end
  endtask

  // automatic relock after a persistent error that then ends
  task automatic case_auto(input int n, input real fref_mhz, input int band_code);
    real started_ps, dropped_ps;
    bit locked;
    reset_logic(fref_mhz);
    write_reg(2'd2, 8'(band_code) | 8'h10);
    lock_from_start(n, 1'b1, 1'b1, started_ps, locked);
    if (!locked) return;
    wait_ps(50.0 * ref_period_ps);
    lock_rise_ps = -1.0;
    ref_wobble_ps = 2.5 * window_ps;
    dropped_ps = $realtime;
    while (lol !== 1'b1 && $realtime < dropped_ps + 100.0 * ref_period_ps) #(ref_period_ps);
    check(lol === 1'b1, "no loss of lock on a persistent error");
    ref_wobble_ps = 0.0;
    wait_lock(WAIT_LIMIT_PS, locked);
    check(locked && lock_rise_ps > dropped_ps, "no automatic relock after a loss of lock");
    if (locked) check(lol === 1'b1, "LOL sticky cleared by an automatic relock");
  endtask

  // a reference that no band covers ends in FAIL with the loop left off
  task automatic case_uncovered(input int n, input real fref_mhz, input int band_code);
    real started_ps, deadline;
    logic [7:0] status;
    reset_logic(fref_mhz);
    set_n(n);
    lol_rise_ps = -1.0;
    injen_rise_ps = -1.0;
    start(1'b0, 1'b0, started_ps);
    deadline = started_ps + 2.0 * SEARCH_CYCLES * ref_period_ps;
    status = 8'h08;
    while (status[3] && $realtime < deadline) read_reg(2'd3, status);
    check(status[4:0] === 5'b00100, $sformatf("STATUS %02h after the search, expected FAIL alone (04)", status));
    check($realtime - started_ps <= SEARCH_CYCLES * ref_period_ps,
          $sformatf("FAIL %0.1f reference cycles after the start, at most %0d",
                    ($realtime - started_ps) / ref_period_ps, SEARCH_CYCLES));
    check(injen === 1'b0 && cpen === 1'b0 && preset === 1'b1 && injen_rise_ps < 0.0,
          "injection or pump turned on for a reference that no band covers");
    check(lock === 1'b0 && lol === 1'b0, $sformatf("LOCK %b LOL %b after FAIL", lock, lol));
    check(band === 4'(band_code), $sformatf("band %0d kept, expected %0d", band, band_code));
    expect_reg(2'd2, 8'h0f, 8'(band_code), "BAND/TRIM after FAIL");
  endtask


  // TRIM codes outside the accepted set are refused with the whole write, as N is
  task automatic case_trim(input int n, input real fref_mhz, input int band_code);
    real started_ps;
    bit locked;
    logic [3:0] accepted;
    logic [7:0] kept;
    int refused;
    reset_logic(fref_mhz);
    accepted = u_logic.u_registers.TRIM_ACCEPTED;
    check(accepted[1] === 1'b1, "the nominal TRIM code 1 is not accepted");
    write_reg(2'd0, 8'h02);
    kept = 8'(band_code) | 8'h10;
    write_reg(2'd2, kept);
    expect_reg(2'd2, 8'hff, kept, "BAND/TRIM after an accepted write");
    expect_reg(2'd3, 8'h10, 8'h00, "BADWR after an accepted TRIM");
    refused = 0;
    for (int code = 0; code < 4; code++) begin
      if (accepted[code]) continue;
      refused = refused + 1;
      write_reg(2'd2, 8'(code << 4) | 8'(15 - band_code));
      expect_reg(2'd2, 8'hff, kept, $sformatf("BAND/TRIM after refusing TRIM %0d", code));
      expect_reg(2'd3, 8'h10, 8'h10, $sformatf("BADWR after refusing TRIM %0d", code));
    end
    check(refused == 3, $sformatf("%0d TRIM codes refused, 3 expected", refused));

    // a refused N is cleared by an accepted BAND/TRIM write as well
    set_n(20);
    expect_reg(2'd3, 8'h10, 8'h10, "BADWR after refusing N 20");
    write_reg(2'd2, kept);
    expect_reg(2'd3, 8'h10, 8'h00, "BADWR after an accepted BAND/TRIM write");

    // the start after a refused write runs with the code that was kept
    write_reg(2'd2, 8'h30 | 8'(band_code));
    lock_from_start(n, 1'b1, 1'b0, started_ps, locked);
    check(trim === 2'd1 && band === 4'(band_code),
          $sformatf("TRIM %0d and BAND %0d after a start, expected 1 and %0d", trim, band, band_code));
    if (locked) expect_locked(n, "after a refused TRIM");
  endtask

  // ERR stuck at 1 from a REFCLK rise once locked, as the detector would make it
  task automatic case_loss(input int n, input real fref_mhz, input int band_code);
    real stuck_ps, limit_ps, off_ps;
    bit locked;
    logic [7:0] status;
    hold_on_band(n, fref_mhz, band_code, locked);
    if (!locked) return;
    injen_fall_ps = -1.0;
    lol_rise_ps = -1.0;
    @(posedge refclk);
    #(1.0);
    force err = 1'b1;
    stuck_ps = $realtime;
    limit_ps = LOSS_CYCLES * ref_period_ps;
    wait_ps(limit_ps + 4.0 * reg_period_ps);
    off_ps = (injen_fall_ps > 0.0) ? injen_fall_ps - stuck_ps : -1.0;
    check(off_ps > 0.0 && off_ps <= limit_ps,
          $sformatf("INJEN fell %0.2f reference cycles after ERR stuck at 1, at most %0d",
                    off_ps / ref_period_ps, LOSS_CYCLES));
    check(lol_rise_ps > stuck_ps && lol_rise_ps - stuck_ps <= limit_ps + 4.0 * reg_period_ps,
          $sformatf("LOL %0.2f reference cycles after ERR stuck at 1", (lol_rise_ps - stuck_ps) / ref_period_ps));
    $display("loss %s %s loop off %0.2f cycles LOL pin %0.2f cycles", set_name, case_name,
             off_ps / ref_period_ps, (lol_rise_ps - stuck_ps) / ref_period_ps);
    expect_dropped("after ERR stuck at 1");
    read_reg(2'd3, status);
    check(status[4:0] === 5'b00010, $sformatf("STATUS %02h after ERR stuck at 1, expected 02", status));
    release err;
  endtask

  // seven errors in 16 samples are not a loss
  task automatic case_seven(input int n, input real fref_mhz, input int band_code);
    bit locked;
    hold_on_band(n, fref_mhz, band_code, locked);
    if (!locked) return;
    lol_rise_ps = -1.0;
    @(posedge refclk);
    #(1.0);
    force err = 1'b1;
    repeat (LOSS_CYCLES - 1) @(posedge refclk);
    #(1.0);
    release err;
    wait_ps(40.0 * ref_period_ps);
    check(lol_rise_ps < 0.0 && lock === 1'b1 && injen === 1'b1,
          $sformatf("LOCK %b LOL %b INJEN %b after ERR was 1 for %0d samples", lock, lol, injen, LOSS_CYCLES - 1));
    expect_locked(n, "after seven errors");
  endtask

  // ring frequency that the acquisition and saturation cases force
  real held_ghz = 0.0;

  // The ring is forced off target once locked, far enough that REF comes after the DN bound when
  // the ring is fast. The detector saturates, and LOL must come as for a stuck ERR.
  task automatic case_saturated(input int n, input real fref_mhz, input int band_code, input real offset_pct);
    real forced_ps, off_ps, limit_ps;
    bit locked;
    hold_on_band(n, fref_mhz, band_code, locked);
    if (!locked) return;
    injen_fall_ps = -1.0;
    lol_rise_ps = -1.0;
    held_ghz = n * fref_mhz / 1000.0 * (1.0 + offset_pct / 100.0);
    @(posedge refclk);
    force u_model.line.freq_ghz = held_ghz;
    force u_model.pump.pump_ua = 0.0;
    forced_ps = $realtime;
    windows = 0;
    windows_outside = 0;
    windows_saturated = 0;
    windows_empty = 0;
    windows_wrong = 0;
    watch_windows = 1'b1;
    limit_ps = (LOSS_CYCLES + 2) * ref_period_ps;
    wait_ps(limit_ps + 4.0 * reg_period_ps);
    watch_windows = 1'b0;
    release u_model.line.freq_ghz;
    release u_model.pump.pump_ua;
    check(windows_wrong == 0, $sformatf("ERR wrong after %0d of %0d windows", windows_wrong, windows));
    off_ps = (injen_fall_ps > 0.0) ? injen_fall_ps - forced_ps : -1.0;
    check(off_ps > 0.0 && off_ps <= limit_ps,
          $sformatf("INJEN fell %0.2f reference cycles after the ring was held %0.1f %% off, at most %0d",
                    off_ps / ref_period_ps, offset_pct, LOSS_CYCLES + 2));
    $display("saturated %s %s ring %0.4f GHz loop off %0.2f cycles windows %0d outside %0d saturated %0d",
             set_name, case_name, held_ghz, off_ps / ref_period_ps, windows, windows_outside, windows_saturated);
    expect_dropped("after the ring was held off target");
  endtask

  // The search passes, and the testbench then holds the ring off target by forcing the line's
  // frequency. The pump's current is forced to zero as well, since the pump would otherwise run
  // VCTRL into its compliance limit, which the model reports as a failure.
  task automatic case_acquire_fail(input int n, input real fref_mhz, input int band_low, input int band_high,
                                   input real offset_pct);
    real started_ps, deadline, released_ps;
    logic [7:0] status;
    reset_logic(fref_mhz);
    set_n(n);
    lock_rise_ps = -1.0;
    lol_rise_ps = -1.0;
    injen_rise_ps = -1.0;
    injen_fall_ps = -1.0;
    cpen_fall_ps = -1.0;
    start(1'b0, 1'b0, started_ps);
    deadline = started_ps + 2.0 * SEARCH_CYCLES * ref_period_ps;
    while (injen !== 1'b1 && u_logic.u_sequencer.fail !== 1'b1 && $realtime < deadline) #(ref_period_ps / 8.0);
    check(injen === 1'b1 && u_logic.u_sequencer.fail === 1'b0, "the search did not release the loop");
    if (injen !== 1'b1) return;
    released_ps = injen_rise_ps;
    held_ghz = n * fref_mhz / 1000.0 * (1.0 + offset_pct / 100.0);
    force u_model.line.freq_ghz = held_ghz;
    force u_model.pump.pump_ua = 0.0;
    check(int'(band) >= band_low && int'(band) <= band_high,
          $sformatf("band %0d kept, expected %0d to %0d", band, band_low, band_high));

    deadline = released_ps + (ACQUIRE_CYCLES + 64) * ref_period_ps;
    status = 8'h08;
    while (status[3] && $realtime < deadline) read_reg(2'd3, status);
    release u_model.line.freq_ghz;
    release u_model.pump.pump_ua;
    check(status[4:0] === 5'b00100, $sformatf("STATUS %02h with the ring held off target, expected FAIL alone (04)", status));
    check(lock_rise_ps < 0.0 && lock === 1'b0 && lol === 1'b0,
          $sformatf("LOCK %b LOL %b with the ring held off target", lock, lol));
    check(injen === 1'b0 && cpen === 1'b0 && preset === 1'b1,
          $sformatf("INJEN %b CPEN %b PRESET %b after the time-out", injen, cpen, preset));
    check(injen_fall_ps > released_ps && cpen_fall_ps > released_ps
          && injen_fall_ps - released_ps <= (ACQUIRE_CYCLES + 2) * ref_period_ps,
          $sformatf("INJEN fell %0.1f reference cycles after the release, at most %0d",
                    (injen_fall_ps - released_ps) / ref_period_ps, ACQUIRE_CYCLES + 2));
    $display("acquire_fail %s %s ring %0.4f GHz band %0d loop off %0.1f cycles after the release",
             set_name, case_name, held_ghz, band, (injen_fall_ps - released_ps) / ref_period_ps);
  endtask

  // case file

  initial begin : run
    int    file;
    int    fields;
    string line;
    string path;
    string kind;
    string name;
    int    n;
    real   fref_mhz;
    int    band_code;
    real   value;
    int    band_high;
    real   reg_mhz;

    // reset at once, before the ring's first edge reaches the divider
    reg_rst_n = 1'b0;

    if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases file");
    if (!$value$plusargs("set=%s", set_name)) set_name = "set";
    reg_mhz = 100.0;
    if ($value$plusargs("reg_mhz=%f", reg_mhz)) begin end
    reg_period_ps = 1.0e6 / reg_mhz;
    if (!$value$plusargs("div_delay_ps=%f", div_delay_ps)) $fatal(1, "no +div_delay_ps");
    if (!$value$plusargs("ref_delay_ps=%f", ref_delay_ps)) $fatal(1, "no +ref_delay_ps");
    if (!$value$plusargs("lead_periods=%f", lead_periods)) $fatal(1, "no +lead_periods");
    if (!$value$plusargs("window_ps=%f", window_ps)) $fatal(1, "no +window_ps");
    if (!$value$plusargs("preset_v=%f", preset_v)) $fatal(1, "no +preset_v");
    if (!$value$plusargs("bound_periods=%f", bound_periods)) $fatal(1, "no +bound_periods");

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while ($fgets(line, file) > 0) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%s %s %d %f %d %f %d", kind, name, n, fref_mhz, band_code, value, band_high);
      if (fields != 7) begin
        failures = failures + 1;
        $display("FAIL %s case file: unreadable line '%s'", set_name, line);
        continue;
      end
      case_name = name;
      cases = cases + 1;
      $display("CASE %s %s", set_name, name);
      if (kind == "regs") case_regs();
      else if (kind == "refused") case_refused();
      else if (kind == "search") case_search(n, fref_mhz, band_code, band_high, int'(value));
      else if (kind == "restart") case_restart(n, fref_mhz, band_code, band_high);
      else if (kind == "override") case_override(n, fref_mhz, band_code);
      else if (kind == "release") case_release(n, fref_mhz, band_code, value);
      else if (kind == "persist") case_persist(n, fref_mhz, band_code);
      else if (kind == "stop_high") case_stop(n, fref_mhz, 1'b1, 1'b0);
      else if (kind == "stop_low") case_stop(n, fref_mhz, 1'b0, value != 0.0);
      else if (kind == "auto") case_auto(n, fref_mhz, band_code);
      else if (kind == "uncovered") case_uncovered(n, fref_mhz, band_code);
      else if (kind == "trim") case_trim(n, fref_mhz, band_code);
      else if (kind == "loss") case_loss(n, fref_mhz, band_code);
      else if (kind == "seven") case_seven(n, fref_mhz, band_code);
      else if (kind == "saturated") case_saturated(n, fref_mhz, band_code, value);
      else if (kind == "acquire_fail") case_acquire_fail(n, fref_mhz, band_code, band_high, value);
      else begin
        failures = failures + 1;
        $display("FAIL %s %s: unknown case kind %s", set_name, name, kind);
      end
      $display("CASE_END %s %s", set_name, name);
    end
    $fclose(file);

    if (u_model.assertion_failures != 0) begin
      failures = failures + 1;
      $display("FAIL %s model: %0d assertion failures", set_name, u_model.assertion_failures);
    end
    $display("checks = %0d", checks);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("RUN_DONE");
    $finish;
  end

endmodule
