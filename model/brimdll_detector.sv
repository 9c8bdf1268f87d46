`timescale 1ps / 1fs
/* verilator lint_off ZERODLY */

// An intra-assignment delay suspends its process in Verilator, so there it is a forked assignment
`ifndef BRIM_AFTER
`ifdef VERILATOR
`define BRIM_AFTER(DELAY, TARGET, VALUE) \
  fork \
    automatic real after_delay = (DELAY); \
    automatic logic after_value = (VALUE); \
    begin #(after_delay) TARGET = after_value; end \
  join_none
`define BRIM_AFTER_INT(DELAY, TARGET, VALUE) \
  fork \
    automatic real after_delay = (DELAY); \
    automatic int after_value = (VALUE); \
    begin #(after_delay) TARGET = after_value; end \
  join_none
`else
`define BRIM_AFTER(DELAY, TARGET, VALUE) TARGET <= #(DELAY) (VALUE);
`define BRIM_AFTER_INT(DELAY, TARGET, VALUE) TARGET <= #(DELAY) (VALUE);
`endif
`endif

// Select-gated detector. Within a window UP starts at REF's edge and DN at FB's, or at SEL's rise
// for an input that is already high. The later pulse clears a reset delay after it starts and
// the earlier one when the fitted width table says, so that UP outlasts DN by the table's width
// for their distance; SEL's fall clears both. DN is bounded a fixed share of a period after it
// starts, and UP is cut once the bound has passed. ERR tells whether the two starts lay more
// than the lock window apart, or whether an input was already high when SEL rose, which the
// detector's REF latch holds as an error.
module brimdll_detector (
  input  logic ref_mux,
  input  logic fb,
  input  logic sel,
  input  real  freq_ghz,
  output logic up,
  output logic dn,
  output logic err
);
`include `BRIM_PARAMS

  int        jitter_on = 1;
  int        seed = 1;
  bit [31:0] state;

  // requests, seen by one process
  logic sel_seen = 1'b0;
  logic up_asked = 1'b0;
  logic dn_asked = 1'b0;
  real  delay_up = 0.0;
  real  delay_dn = 0.0;

  // Scheduled events toggle these; the output process acts on the ones that changed.
  logic up_go = 1'b0;
  logic dn_go = 1'b0;
  logic reset_go = 1'b0;
  logic reset_early_go = 1'b0;
  logic bound_go = 1'b0;
  logic closed = 1'b0;
  logic up_go_seen = 1'b0;
  logic dn_go_seen = 1'b0;
  logic reset_go_seen = 1'b0;
  logic reset_early_go_seen = 1'b0;
  logic bound_go_seen = 1'b0;
  logic closed_seen = 1'b0;

  logic up_started = 1'b0;
  logic dn_started = 1'b0;
  logic bound_passed = 1'b0;
  real  up_time;
  real  dn_time;
  logic up_first = 1'b0;
  logic window_held = 1'b0;

  // Width by which UP outlasts DN for FB's start after REF's, from the table; beyond its ends the
  // pulses simply start further apart.
  function automatic real width_ps(input real error);
    real clipped;
    int k;
    clipped = error;
    if (clipped < DET_ERROR_PS[0]) clipped = DET_ERROR_PS[0];
    if (clipped > DET_ERROR_PS[DET_POINTS - 1]) clipped = DET_ERROR_PS[DET_POINTS - 1];
    k = 0;
    while (k < DET_POINTS - 2 && clipped > DET_ERROR_PS[k + 1]) k = k + 1;
    width_ps = DET_WIDTH_PS[k] + (DET_WIDTH_PS[k + 1] - DET_WIDTH_PS[k])
             * (clipped - DET_ERROR_PS[k]) / (DET_ERROR_PS[k + 1] - DET_ERROR_PS[k])
             + (error - clipped);
  endfunction

  // Clears of the earlier and the later pulse after the later one's start. The earlier pulse runs
  // the start difference plus the reset delay, DN no longer than its bound, and the later one is
  // shortened to give the table's width, as on transistors; where even a later pulse of zero
  // width is not enough, the earlier one carries the whole width.
  task automatic clear_times(input real error, output real early_ps, output real later_ps);
    real magnitude, sign, early_width;
    magnitude = (error < 0.0) ? -error : error;
    sign = (error < 0.0) ? -1.0 : 1.0;
    early_width = magnitude + DET_RESET_PS;
    if (error < 0.0 && early_width > DET_BOUND_PERIODS * 1000.0 / freq_ghz)
      early_width = DET_BOUND_PERIODS * 1000.0 / freq_ghz;
    later_ps = early_width - sign * width_ps(error);
    if (later_ps < 0.0) begin
      early_width = sign * width_ps(error);
      later_ps = 0.0;
    end
    early_ps = early_width - magnitude;
    if (early_ps < 0.0) early_ps = 0.0;
  endtask

  initial begin
    if ($value$plusargs("det_jitter=%d", jitter_on)) begin end
    if ($value$plusargs("seed=%d", seed)) begin end
    state = 32'h9e37_79b9 ^ seed;
    if (state == 0) state = 32'h1;
    up = 1'b0;
    dn = 1'b0;
    err = 1'b0;
  end

  // xorshift32, the same sequence in every simulator
  function automatic real uniform();
    state = state ^ (state << 13);
    state = state ^ (state >> 17);
    state = state ^ (state << 5);
    uniform = (real'(state) + 1.0) / 4294967297.0;
  endfunction

  function automatic real gaussian();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    gaussian = $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // An input that is already high when SEL rises starts its pulse at SEL's rise.
  always @(sel or posedge ref_mux or posedge fb) begin : requests
    real jitter_ps;
    if (sel === 1'b1 && !sel_seen) begin
      up_asked = 1'b0;
      dn_asked = 1'b0;
      // the detector latches REF at SEL's rise: an input already high there holds ERR set
      window_held = (ref_mux === 1'b1) || (fb === 1'b1);

      // random error on FB's edge as the detector sees it, one draw a window
      jitter_ps = (jitter_on != 0) ? DET_JITTER_PS * gaussian() : 0.0;
      delay_up = (jitter_ps < 0.0) ? -jitter_ps : 0.0;
      delay_dn = (jitter_ps > 0.0) ? jitter_ps : 0.0;
    end
    if (sel !== 1'b1 && sel_seen) `BRIM_AFTER(0.0, closed, !closed)
    sel_seen = (sel === 1'b1);

    if (sel_seen && ref_mux && !up_asked) begin
      up_asked = 1'b1;
      `BRIM_AFTER(delay_up, up_go, !up_go)
    end
    if (sel_seen && fb && !dn_asked) begin
      dn_asked = 1'b1;
      `BRIM_AFTER(delay_dn, dn_go, !dn_go)
    end
  end

  // outputs and ERR
  always @(up_go or dn_go or reset_go or reset_early_go or bound_go or closed) begin : outputs
    real early_ps, later_ps;
    if (closed != closed_seen) begin
      if (up_started != dn_started) err = 1'b1;
      up = 1'b0;
      dn = 1'b0;
      up_started = 1'b0;
      dn_started = 1'b0;
      bound_passed = 1'b0;
    end

    if (up_go != up_go_seen && sel && !up_started) begin
      up_started = 1'b1;
      up_time = $realtime;
      if (!bound_passed) up = 1'b1;
      if (dn_started) begin
        err = window_held || (up_time - dn_time) > DET_WINDOW_PS;
        up_first = 1'b0;
        clear_times(dn_time - up_time, early_ps, later_ps);
        `BRIM_AFTER(later_ps, reset_go, !reset_go)
        `BRIM_AFTER(early_ps, reset_early_go, !reset_early_go)
      end
    end

    if (dn_go != dn_go_seen && sel && !dn_started) begin
      dn_started = 1'b1;
      dn_time = $realtime;
      dn = 1'b1;
      `BRIM_AFTER(DET_BOUND_PERIODS * 1000.0 / freq_ghz, bound_go, !bound_go)
      if (up_started) begin
        err = window_held || (dn_time - up_time) > DET_WINDOW_PS;
        up_first = 1'b1;
        clear_times(dn_time - up_time, early_ps, later_ps);
        `BRIM_AFTER(later_ps, reset_go, !reset_go)
        `BRIM_AFTER(early_ps, reset_early_go, !reset_early_go)
      end
    end

    // the later pulse and the earlier one clear on their own times
    if (reset_go != reset_go_seen && up_started && dn_started) begin
      if (up_first) dn = 1'b0;
      else up = 1'b0;
    end
    if (reset_early_go != reset_early_go_seen && up_started && dn_started) begin
      if (up_first) up = 1'b0;
      else dn = 1'b0;
    end

    if (bound_go != bound_go_seen && dn_started && !bound_passed) begin
      bound_passed = 1'b1;
      up = 1'b0;
      dn = 1'b0;
    end

    closed_seen = closed;
    up_go_seen = up_go;
    dn_go_seen = dn_go;
    reset_go_seen = reset_go;
    reset_early_go_seen = reset_early_go;
    bound_go_seen = bound_go;
  end

endmodule
