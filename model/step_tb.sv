`timescale 1ps / 1fs
/* verilator lint_off ZERODLY */

// Reference phase step on the model alone, started in lock
module step_tb;

  int  band_code = 5;
  int  ratio = 16;
  int  trim_code = 1;
  int  lead = 4;
  int  cycles = 32;
  real fref_mhz = 250.0;
  real step_ps = 20.0;
  real phase_ps = 0.0;

  logic       refin = 1'b0;
  logic [1:0] nsel;
  logic [3:0] band;
  logic [1:0] trim;
  logic       clkout, refclk, divclk, err;
  real        vctrl;

  brimdll_model dut (
    .refin, .nsel, .band, .trim,
    .injen(1'b1), .cpen(1'b1), .preset(1'b0),
    .clkout, .refclk, .divclk, .err, .vctrl
  );

  initial begin
    if ($value$plusargs("band=%d", band_code)) begin end
    if ($value$plusargs("n=%d", ratio)) begin end
    if ($value$plusargs("trim=%d", trim_code)) begin end
    if ($value$plusargs("lead=%d", lead)) begin end
    if ($value$plusargs("cycles=%d", cycles)) begin end
    if ($value$plusargs("fref_mhz=%f", fref_mhz)) begin end
    if ($value$plusargs("step_ps=%f", step_ps)) begin end
    if ($value$plusargs("phase_ps=%f", phase_ps)) begin end
    if (ratio < 16 || ratio > 19) $fatal(1, "step_tb: N must lie within 16 to 19");
    nsel = 2'(ratio - 16);
    band = 4'(band_code);
    trim = 2'(trim_code);
  end

  // detector error of the ring's own edge against REF, printed as each window closes
  real ref_rise, fb_rise;
  logic ref_seen = 1'b0, fb_seen = 1'b0;
  int window = 0;

  always @(posedge dut.sel) begin
    ref_seen = dut.ref_mux;
    fb_seen = 1'b0;
    if (dut.ref_mux) ref_rise = $realtime;
  end
  always @(posedge dut.ref_mux) begin
    ref_rise = $realtime;
    ref_seen = 1'b1;
  end
  always @(posedge dut.fb) begin
    if (dut.sel && !fb_seen) begin
      fb_rise = $realtime;
      fb_seen = 1'b1;
    end
  end
  always @(negedge dut.sel) begin
    if (ref_seen && fb_seen) $display("window_error %0d %.4f", window - lead, fb_rise - ref_rise);
    window = window + 1;
  end

  // The ring starts with a rising FB edge, and the counter's first window holds its N-th edge,
  // so the first REF edge is placed where that edge is due.
  initial begin : reference
    real tref_ps, period_ps, first_ps, baseline;
    int k;
    tref_ps = 1.0e6 / fref_mhz;
    @(posedge clkout);
    period_ps = 1000.0 / dut.freq_ghz;
    first_ps = $realtime + (ratio - 1) * period_ps + phase_ps - dut.REF_DELAY_PS;
    if (first_ps < $realtime) $fatal(1, "step_tb: the reference delay is longer than the lead-in");
    #(first_ps - $realtime);

    for (k = -lead; k < cycles; k++) begin
      refin = 1'b1;
      #(tref_ps / 2.0);
      refin = 1'b0;
      if (k == -1) baseline = vctrl;
      $display("vctrl_sample %0d %.6f %.9f", k, $realtime / 1000.0, vctrl);
      #(tref_ps / 2.0 + ((k == -1) ? step_ps : 0.0));
    end

    $display("vctrl_start_v = %.6f", baseline);
    $display("assertions = %0d", dut.assertion_failures);
    $display("RUN_DONE");
    $finish;
  end

endmodule
