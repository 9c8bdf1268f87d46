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

// Select-gated detector. Within a window UP starts at REF's edge and DN at FB's, or at SEL's
// rise for an input that is already high. The earlier pulse lasts the distance of the two starts
// plus the reset delay, and the later one the reset delay less a fitted residual, clipped at
// zero, so that UP outlasts DN by the error plus the residual. DN ends at its bound, which also
// cuts UP, and SEL's fall clears both. ERR is set when SEL rises and cleared only when both
// edges start within the lock window of each other; an input that is already high when SEL
// rises is held, as on transistors, so that window keeps ERR set.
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
  logic held = 1'b0;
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
  logic opened_seen = 1'b0;

  logic up_started = 1'b0;
  logic dn_started = 1'b0;
  logic bound_passed = 1'b0;
  real  up_time;
  real  dn_time;
  logic up_first = 1'b0;

  // segment of the detector's frequencies that holds the ring's, and the share along it
  function automatic int frequency_segment();
    int j;
    j = 0;
    while (j < DET_FREQS - 2 && freq_ghz > DET_FREQ_GHZ[j + 1]) j = j + 1;
    return j;
  endfunction

  function automatic real frequency_share(input int j);
    real share;
    if (DET_FREQS < 2) return 0.0;
    share = (freq_ghz - DET_FREQ_GHZ[j]) / (DET_FREQ_GHZ[j + 1] - DET_FREQ_GHZ[j]);
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    return share;
  endfunction

  // residual on the knots at one of the detector's frequencies, held beyond the end knots
  function automatic real knot_residual(input int f, input real error);
    real clipped;
    int k;
    clipped = error;
    if (clipped < DET_ERROR_PS[0]) clipped = DET_ERROR_PS[0];
    if (clipped > DET_ERROR_PS[DET_POINTS - 1]) clipped = DET_ERROR_PS[DET_POINTS - 1];
    k = 0;
    while (k < DET_POINTS - 2 && clipped > DET_ERROR_PS[k + 1]) k = k + 1;
    return DET_WIDTH_PS[f][k] + (DET_WIDTH_PS[f][k + 1] - DET_WIDTH_PS[f][k])
           * (clipped - DET_ERROR_PS[k]) / (DET_ERROR_PS[k + 1] - DET_ERROR_PS[k]);
  endfunction

  function automatic real residual_ps(input real error);
    int j;
    real share;
    j = frequency_segment();
    share = frequency_share(j);
    if (DET_FREQS < 2) return knot_residual(0, error);
    return (1.0 - share) * knot_residual(j, error) + share * knot_residual(j + 1, error);
  endfunction

  function automatic real reset_ps();
    int j;
    real share;
    j = frequency_segment();
    share = frequency_share(j);
    if (DET_FREQS < 2) return DET_RESET_PS[0];
    return (1.0 - share) * DET_RESET_PS[j] + share * DET_RESET_PS[j + 1];
  endfunction

  // the later pulse's width for an error (FB's start after REF's), below zero for none
  function automatic real later_ps(input real error);
    real residual;
    residual = residual_ps(error);
    return reset_ps() - ((error >= 0.0) ? residual : -residual);
  endfunction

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
      held = (ref_mux === 1'b1) || (fb === 1'b1);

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
  always @(sel or up_go or dn_go or reset_go or reset_early_go or bound_go or closed) begin : outputs
    real later, error;
    if (sel === 1'b1 && !opened_seen) err = 1'b1;
    opened_seen = (sel === 1'b1);

    if (closed != closed_seen) begin
      up = 1'b0;
      dn = 1'b0;
      up_started = 1'b0;
      dn_started = 1'b0;
      bound_passed = 1'b0;
    end

    if (up_go != up_go_seen && sel && !up_started) begin
      up_started = 1'b1;
      up_time = $realtime;
      if (!dn_started) begin
        if (!bound_passed) up = 1'b1;
      end else begin
        error = dn_time - up_time;
        if (-error <= DET_WINDOW_PS && !held) err = 1'b0;
        up_first = 1'b0;
        later = later_ps(error);
        if (later > 0.0 && !bound_passed) begin
          up = 1'b1;
          `BRIM_AFTER(later, reset_go, !reset_go)
        end
        `BRIM_AFTER(reset_ps(), reset_early_go, !reset_early_go)
      end
    end

    if (dn_go != dn_go_seen && sel && !dn_started) begin
      dn_started = 1'b1;
      dn_time = $realtime;
      `BRIM_AFTER(DET_BOUND_PERIODS * 1000.0 / freq_ghz, bound_go, !bound_go)
      if (!up_started) dn = 1'b1;
      else begin
        error = dn_time - up_time;
        if (error <= DET_WINDOW_PS && !held) err = 1'b0;
        up_first = 1'b1;
        later = later_ps(error);
        if (later > 0.0) begin
          dn = 1'b1;
          `BRIM_AFTER(later, reset_go, !reset_go)
        end
        `BRIM_AFTER(reset_ps(), reset_early_go, !reset_early_go)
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
