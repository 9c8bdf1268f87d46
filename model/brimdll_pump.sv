`timescale 1ps / 1fs
/* verilator lint_off ZERODLY */

// Charge pump onto C1. Its current is a fixed number of microamperes per GHz of ring frequency,
// set by TRIM; the mismatch of UP and DN is in the detector's width table. Leakage charges VCTRL
// at all times except while PRESET pulls it to PRESET_V, CPEN = 0 holds it, and the pump cannot
// drive it past its compliance limits.
module brimdll_pump (
  input  logic       up,
  input  logic       dn,
  input  logic [1:0] trim,
  input  logic       cpen,
  input  logic       preset,
  input  real        freq_ghz,
  output real        vctrl,
  output int         assertion_failures
);
`include `BRIM_PARAMS

  // VCTRL is brought up to date at every input change and at least this often
  localparam real REFRESH_PS = 100.0;

  real  volts;
  real  last_update_ps = 0.0;
  logic up_applied = 1'b0;
  logic dn_applied = 1'b0;
  logic cpen_applied = 1'b0;
  logic preset_applied = 1'b0;
  real  pump_ua = 0.0;
  logic at_limit = 1'b0;
  int   refresh = 0;

  initial begin
    volts = PRESET_V;
    if ($value$plusargs("vctrl_start=%f", volts)) begin end
    vctrl = volts;
    assertion_failures = 0;
  end

  always #(REFRESH_PS) refresh = refresh + 1;

  // Unknown controls count as off, as the logic's outputs are before its reset.
  always @(up or dn or trim or cpen or preset or freq_ghz or refresh) begin : update
    real elapsed, net_ua;
    elapsed = $realtime - last_update_ps;

    // the state since the last update carries VCTRL up to now
    if (preset_applied) begin
      volts = PRESET_V + (volts - PRESET_V) * $exp(-elapsed / (PRESET_TAU_NS * 1000.0));
    end else begin
      net_ua = PUMP_LEAK_NA / 1000.0;
      if (cpen_applied) net_ua = net_ua + pump_ua * ((up_applied ? 1.0 : 0.0) - (dn_applied ? 1.0 : 0.0));
      volts = volts + net_ua * elapsed * 1.0e-6 / C1_PF;
      if (cpen_applied && volts > VCTRL_MAX_V) volts = VCTRL_MAX_V;
      if (cpen_applied && volts < VCTRL_MIN_V) volts = VCTRL_MIN_V;
    end
    last_update_ps = $realtime;
    vctrl = volts;

    // VCTRL inside the pump's compliance while it pumps
    if (cpen_applied && !preset_applied
        && (volts >= VCTRL_MAX_V || volts <= VCTRL_MIN_V)) begin
      if (!at_limit) begin
        assertion_failures = assertion_failures + 1;
        $error("brimdll_pump: VCTRL %.4f V reached the pump's compliance limit (%.3f to %.3f V)",
               volts, VCTRL_MIN_V, VCTRL_MAX_V);
      end
      at_limit = 1'b1;
    end else begin
      at_limit = 1'b0;
    end

    // state from now on
    up_applied = (up === 1'b1);
    dn_applied = (dn === 1'b1);
    cpen_applied = (cpen === 1'b1);
    preset_applied = (preset === 1'b1);
    pump_ua = $isunknown(trim) ? 0.0 : PUMP_UA_PER_GHZ[trim] * freq_ghz;
  end

endmodule
