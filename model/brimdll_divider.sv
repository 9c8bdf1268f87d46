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

// Injection counter and select window. The counter takes one edge per ring period, N = 16 + NSEL
// to a cycle, and DIVCLK follows it by the chain's delay. In the counter's last period SEL opens
// a fixed share of a period before the ring's own edge is due, timed from the falling edge at the
// mux, and closes a fixed share after the injected edge, whichever input made that edge. The edges
// arrive from the line once they have passed its pulse filter, so that delay is taken off.
module brimdll_divider (
  input  logic       passed,
  input  logic       fb,
  input  logic [1:0] nsel,
  input  logic       injen,
  input  real        freq_ghz,
  output logic       sel,
  output logic       divclk,
  output int         assertion_failures
);
`include `BRIM_PARAMS

  int   ratio = 16;
  int   count = 0;
  int   ratio_failures = 0;
  int   window_failures = 0;
  logic window_edge = 1'b0;
  logic window_edge_seen = 1'b0;
  logic short_window = 1'b0;
  int   fb_rises = 0;
  int   fb_rises_at_window = 0;
  logic counting = 1'b0;

  assign assertion_failures = ratio_failures + window_failures;

  initial begin
    sel = 1'b0;
    divclk = 1'b0;
  end

  // count ring periods on the rising edges, N legal
  always @(passed) begin : count_periods
    real swallow_ps;
    swallow_ps = PULSE_MIN_PERIODS * 1000.0 / freq_ghz;
    if (passed === 1'b1) begin
      if ($isunknown(nsel)) begin
        ratio_failures = ratio_failures + 1;
        $error("brimdll_divider: NSEL is unknown while the ring runs");
        ratio = 16;
      end else begin
        ratio = 16 + int'(nsel);
      end
      count = (count >= ratio - 1) ? 0 : count + 1;

      // every injected edge closes the window, open or not
      if (count == 0) begin
        `BRIM_AFTER(DIV_DELAY_PS, divclk, 1'b1)
        `BRIM_AFTER(SEL_LAG_PERIODS * 1000.0 / freq_ghz - swallow_ps, window_edge, 1'b0)
      end
      if (count == ratio / 2) begin
        `BRIM_AFTER(DIV_DELAY_PS, divclk, 1'b0)
      end

    // the window of the counter's last period opens from the falling edge before it
    end else if (passed === 1'b0 && count == ratio - 1) begin
      `BRIM_AFTER((0.5 - SEL_LEAD_PERIODS) * 1000.0 / freq_ghz - swallow_ps, window_edge, 1'b1)
    end
  end

  // The window runs whether injection is on or not, and INJEN gates it, so INJEN that rises
  // inside a window opens a short one at once.
  always @(window_edge or injen) begin
    if (window_edge && injen === 1'b1 && !sel) short_window = (window_edge === window_edge_seen);
    window_edge_seen = window_edge;
    sel = window_edge && (injen === 1'b1);
  end

  // one window per N ring periods while injection stays on
  always @(posedge fb) fb_rises = fb_rises + 1;

  always @(posedge sel or negedge injen) begin
    if (!injen || short_window) begin
      counting = 1'b0;
    end else begin
      if (counting && fb_rises - fb_rises_at_window != ratio) begin
        window_failures = window_failures + 1;
        $error("brimdll_divider: %0d FB periods between select windows, N is %0d",
               fb_rises - fb_rises_at_window, ratio);
      end
      fb_rises_at_window = fb_rises;
      counting = 1'b1;
    end
  end

endmodule
