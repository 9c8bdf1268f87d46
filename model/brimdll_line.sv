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

// Ring, injection mux and band DAC. Every edge at the mux's selected input reaches FB, inverted,
// half a ring period later at the present ring frequency, unless the input moves back within
// PULSE_MIN_PERIODS, which the first stages swallow. The frequency follows the band table at the
// present VCTRL through the bias network's first-order lag. While SEL is high the mux selects
// REF, so a REF that is low while SEL is high holds the ring until REF rises.
module brimdll_line (
  input  logic       ref_mux,
  input  logic       sel,
  input  logic [3:0] band,
  input  real        vctrl,
  input  logic       injen,
  input  logic       cpen,
  output logic       fb,
  output logic       passed,
  output real        freq_ghz,
  output int         assertion_failures
);
`include `BRIM_PARAMS

  localparam real RANGE_MARGIN = 0.02;

  logic [3:0] band_applied = 4'd0;
  real        target_ghz;
  real        last_update_ps;
  real        vctrl_start;
  logic       range_reported = 1'b0;
  logic       selected;
  logic       from_ref = 1'b0;
  int         change_count = 0;
  int         change_checked = 0;

  // band table at one VCTRL, straight lines between points and beyond the ends
  function automatic real table_ghz(input logic [3:0] code, input real volts);
    int k;
    real slope;
    k = 0;
    while (k < LINE_POINTS - 2 && volts > LINE_VCTRL_V[k + 1]) k = k + 1;
    slope = (LINE_FREQ_GHZ[code][k + 1] - LINE_FREQ_GHZ[code][k])
          / (LINE_VCTRL_V[k + 1] - LINE_VCTRL_V[k]);
    table_ghz = LINE_FREQ_GHZ[code][k] + slope * (volts - LINE_VCTRL_V[k]);
    if (table_ghz < 0.05) table_ghz = 0.05;
  endfunction

  function automatic real band_low_ghz(input logic [3:0] code);
    band_low_ghz = LINE_FREQ_GHZ[code][0];
    for (int k = 1; k < LINE_POINTS; k++)
      if (LINE_FREQ_GHZ[code][k] < band_low_ghz) band_low_ghz = LINE_FREQ_GHZ[code][k];
  endfunction

  function automatic real band_high_ghz(input logic [3:0] code);
    band_high_ghz = LINE_FREQ_GHZ[code][0];
    for (int k = 1; k < LINE_POINTS; k++)
      if (LINE_FREQ_GHZ[code][k] > band_high_ghz) band_high_ghz = LINE_FREQ_GHZ[code][k];
  endfunction

  // Bring the lagged frequency up to now. The target moved in a straight line since the last
  // update, which is the exact first-order response to a ramp.
  task automatic update_frequency;
    real now_ps, elapsed, tau_ps, target_now, slope, decay;
    now_ps = $realtime;
    elapsed = now_ps - last_update_ps;
    tau_ps = BIAS_TAU_NS * 1000.0;
    target_now = table_ghz(band_applied, vctrl);
    if (elapsed > 0.0) begin
      slope = (target_now - target_ghz) / elapsed;
      decay = $exp(-elapsed / tau_ps);
      freq_ghz = target_now - slope * tau_ps
               + (freq_ghz - target_ghz + slope * tau_ps) * decay;
    end
    target_ghz = target_now;
    last_update_ps = now_ps;
  endtask

  // settled at the starting VCTRL, and the ring kicked with a rising FB edge
  initial begin
    vctrl_start = PRESET_V;
    if ($value$plusargs("vctrl_start=%f", vctrl_start)) begin end
    if (!$isunknown(band)) band_applied = band;
    target_ghz = table_ghz(band_applied, vctrl_start);
    freq_ghz = target_ghz;
    last_update_ps = 0.0;
    assertion_failures = 0;
    fb = 1'b0;
    passed = 1'b0;
    #(1.0) fb = 1'b1;
  end

  assign selected = sel ? ref_mux : fb;

  // the bias network lags band changes as it lags VCTRL
  always @(band) begin
    if (!$isunknown(band) && band != band_applied) begin
      update_frequency();
      band_applied = band;
      target_ghz = table_ghz(band_applied, vctrl);
      if ($realtime == 0.0) freq_ghz = target_ghz;
    end
  end

  always @(vctrl) update_frequency();

  // A change at the mux passes once it has stood for the swallow time. Verilator wakes this
  // process at time 0 as well, before the ring has started.
  always @(selected) begin
    if ($realtime > 0.0) begin
      update_frequency();
      from_ref = sel;
      change_count = change_count + 1;
      `BRIM_AFTER_INT(PULSE_MIN_PERIODS * 1000.0 / freq_ghz, change_checked, change_count)
    end
  end

  // the rest of half a period of travel, plus the mux's skew for an edge that REF made
  always @(change_checked) begin
    if ($realtime > 0.0 && change_checked == change_count && selected !== passed) begin
      passed = selected;
      update_frequency();
      `BRIM_AFTER((0.5 - PULSE_MIN_PERIODS) * 1000.0 / freq_ghz + (from_ref ? MUX_SKEW_PS : 0.0),
                  fb, !passed)
    end
  end

  // period inside the fitted range while the loop is closed
  always @(posedge passed) begin
    if (injen && cpen) begin
      if (freq_ghz < band_low_ghz(band_applied) * (1.0 - RANGE_MARGIN)
          || freq_ghz > band_high_ghz(band_applied) * (1.0 + RANGE_MARGIN)) begin
        if (!range_reported) begin
          assertion_failures = assertion_failures + 1;
          $error("brimdll_line: %.3f GHz is outside band %0d's fitted %.3f to %.3f GHz",
                 freq_ghz, band_applied, band_low_ghz(band_applied), band_high_ghz(band_applied));
        end
        range_reported = 1'b1;
      end else begin
        range_reported = 1'b0;
      end
    end
  end

endmodule
