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

// Real-number model of the brimdll analog blocks: reference buffer, line, injection counter,
// detector and pump, with the parameter set of one corner (BRIM_PARAMS, from model/fit.py).
module brimdll_model (
  input  logic       refin,
  input  logic [1:0] nsel,
  input  logic [3:0] band,
  input  logic [1:0] trim,
  input  logic       injen,
  input  logic       cpen,
  input  logic       preset,
  output logic       clkout,
  output logic       refclk,
  output logic       divclk,
  output logic       err,
  output real        vctrl
);
`include `BRIM_PARAMS

  logic ref_mux = 1'b0;
  logic fb;
  logic passed;
  logic sel;
  logic up;
  logic dn;
  real  freq_ghz;
  int   line_failures;
  int   divider_failures;
  int   pump_failures;
  int   control_failures = 0;
  int   assertion_failures;

  initial refclk = 1'b0;

  // reference buffer: REF to the mux and detector, REFCLK to the logic
  always @(refin) begin
    `BRIM_AFTER(REF_DELAY_PS, ref_mux, refin)
    `BRIM_AFTER(REFCLK_DELAY_PS, refclk, refin)
  end

  brimdll_line line (
    .ref_mux, .sel, .band, .vctrl, .injen, .cpen,
    .fb, .passed, .freq_ghz, .assertion_failures(line_failures)
  );

  brimdll_divider divider (
    .passed, .fb, .nsel, .injen, .freq_ghz,
    .sel, .divclk, .assertion_failures(divider_failures)
  );

  brimdll_detector detector (
    .ref_mux, .fb, .sel, .freq_ghz,
    .up, .dn, .err
  );

  brimdll_pump pump (
    .up, .dn, .trim, .cpen, .preset, .freq_ghz,
    .vctrl, .assertion_failures(pump_failures)
  );

  assign clkout = fb;

  // NSEL, BAND and TRIM change only while injection and pump are off
  always @(nsel or band or trim) begin
    if ($realtime > 0.0 && (injen === 1'b1 || cpen === 1'b1)) begin
      control_failures = control_failures + 1;
      $error("brimdll_model: NSEL, BAND or TRIM changed while INJEN or CPEN was high");
    end
  end

  assign assertion_failures = line_failures + divider_failures + pump_failures + control_failures;

endmodule
