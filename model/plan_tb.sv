`timescale 1ps / 1fs
/* verilator lint_off ZERODLY */

// Lock from reset at one point of the frequency plan and one start of C1: the logic closed around
// the model
module plan_tb;

  localparam real REG_PERIOD_PS = 10000.0;
  localparam real LIMIT_US = 10.0;
  localparam int  RESIDUAL_WINDOWS = 32;

  localparam logic [1:0] ADDR_CTRL = 2'd0;
  localparam logic [1:0] ADDR_N = 2'd1;
  localparam logic [1:0] ADDR_BAND = 2'd2;
  localparam logic [1:0] ADDR_STATUS = 2'd3;

  int  ratio = 16;
  int  trim_code = 1;
  real fref_mhz = 250.0;
  real phase_ps = 0.0;

  logic       reg_clk = 1'b0;
  logic       reg_rst_n = 1'b0;
  logic       reg_we = 1'b0;
  logic [1:0] reg_addr = 2'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic [7:0] reg_rdata;
  logic       refin = 1'b0;
  logic       refclk, divclk, err, clkout;
  logic       lock, lol, injen, cpen, preset;
  logic [1:0] nsel, trim;
  logic [3:0] band;
  real        vctrl;

  brimdll_logic logic_block (
    .reg_clk, .reg_rst_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .ref_clk(refclk), .div_clk(divclk), .err,
    .lock, .lol, .nsel, .band, .trim, .injen, .cpen, .preset
  );

  brimdll_model model (
    .refin, .nsel, .band, .trim, .injen, .cpen, .preset,
    .clkout, .refclk, .divclk, .err, .vctrl
  );

  always #(REG_PERIOD_PS / 2.0) reg_clk = !reg_clk;

  // reference clock from its start phase
  initial begin : reference
    real half_ps;
    if ($value$plusargs("fref_mhz=%f", fref_mhz)) begin end
    if ($value$plusargs("phase_ps=%f", phase_ps)) begin end
    half_ps = 0.5e6 / fref_mhz;
    #(phase_ps);
    forever begin
      refin = 1'b1;
      #(half_ps);
      refin = 1'b0;
      #(half_ps);
    end
  end

  task automatic write_register(input logic [1:0] address, input logic [7:0] data);
    @(negedge reg_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge reg_clk);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [1:0] address, output logic [7:0] data);
    @(negedge reg_clk);
    reg_addr = address;
    @(posedge reg_clk);
    data = reg_rdata;
  endtask

  // detector error of the ring's own edge against REF, window by window
  real ref_rise, fb_rise, residual;
  logic ref_seen, fb_seen;
  int windows = 0;
  logic measuring = 1'b0;

  always @(posedge model.sel) begin
    ref_seen = 1'b0;
    fb_seen = 1'b0;
  end
  always @(posedge model.ref_mux) begin
    ref_rise = $realtime;
    ref_seen = model.sel;
  end
  always @(posedge model.fb) begin
    if (model.sel) begin
      fb_rise = $realtime;
      fb_seen = 1'b1;
    end
  end
  always @(negedge model.sel) begin
    if (measuring && ref_seen && fb_seen && windows < RESIDUAL_WINDOWS) begin
      if (fb_rise - ref_rise > residual) residual = fb_rise - ref_rise;
      if (ref_rise - fb_rise > residual) residual = ref_rise - fb_rise;
      windows = windows + 1;
    end
  end

  initial begin : run
    logic [7:0] status, band_read;
    real started_ps, locked_ps, vctrl_start;
    int  failed;
    logic start_given;

    if ($value$plusargs("n=%d", ratio)) begin end
    if (ratio < 16 || ratio > 19) $fatal(1, "plan_tb: N must lie within 16 to 19");
    if ($value$plusargs("trim=%d", trim_code)) begin end
    if (trim_code < 0 || trim_code > 3) $fatal(1, "plan_tb: TRIM must lie within 0 to 3");
    start_given = $value$plusargs("vctrl_start=%f", vctrl_start);
    residual = 0.0;
    failed = 0;

    // The pump starts C1 at +vctrl_start (PRESET_V without it) at time 0 under reset, and the
    // lock time counts from there, so PRESET's settling from that start is part of it.
    started_ps = $realtime;

    // reset, N, TRIM, start
    repeat (4) @(posedge reg_clk);
    @(negedge reg_clk);
    reg_rst_n = 1'b1;

    // the register block leaves reset two reg_clk cycles later, through its synchroniser
    repeat (3) @(posedge reg_clk);
    write_register(ADDR_N, 8'(ratio));
    write_register(ADDR_BAND, {2'b00, 2'(trim_code), 4'd0});
    write_register(ADDR_CTRL, 8'h01);

    // LOCK or FAIL, polled through the register port
    status = 8'd0;
    while (status[0] !== 1'b1 && status[2] !== 1'b1
           && $realtime - started_ps < LIMIT_US * 1.0e6)
      read_register(ADDR_STATUS, status);
    locked_ps = $realtime;
    read_register(ADDR_BAND, band_read);
    $display("band = %0d", band_read[3:0]);

    if (status[0] === 1'b1) begin
      measuring = 1'b1;
      while (windows < RESIDUAL_WINDOWS && $realtime - locked_ps < 1.0e6)
        @(posedge reg_clk);
      $display("lock_time_us = %.4f", (locked_ps - started_ps) / 1.0e6);
    end else begin
      failed = 1;
      $display("lock_time_us = nan");
    end
    $display("fail = %0d", failed);
    if (start_given) $display("vctrl_start_v = %.5f", vctrl_start);
    else $display("vctrl_start_v = PRESET_V");
    if (windows == RESIDUAL_WINDOWS) $display("residual_ps = %.3f", residual);
    else $display("residual_ps = nan");
    $display("vctrl_v = %.5f", vctrl);
    $display("assertions = %0d", model.assertion_failures);
    $display("RUN_DONE");
    $finish;
  end

endmodule
