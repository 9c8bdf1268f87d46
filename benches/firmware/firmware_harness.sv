`timescale 1ps / 1fs
/* verilator lint_off ZERODLY */

// brimdll_logic around brimdll_model for the bring-up code. The C++ side drives the register
// port and the reference's period and holds, and steps time between its accesses.
module firmware_harness (
  input  real        reg_period_ps,
  input  logic       reg_rst_n,
  input  logic       reg_we,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       reg_clk,

  input  real        ref_period_ps,
  input  logic       ref_hold_high,
  input  logic       ref_hold_low,
  output logic       refin,

  output logic       lock,
  output logic       lol,
  output logic [1:0] nsel,
  output logic [3:0] band,
  output logic [1:0] trim,
  output logic       injen,
  output logic       cpen,
  output logic       preset,
  output real        vctrl,
  output int         assertion_failures
);

  logic refclk;
  logic divclk;
  logic err;
  logic clkout;

  initial reg_clk = 1'b0;
  initial refin = 1'b0;

  always #(reg_period_ps / 2.0) reg_clk = ~reg_clk;

  // a held level stops the reference at the next matching edge
  initial begin : reference
    forever begin
      if (ref_hold_low) wait (!ref_hold_low);
      refin = 1'b1;
      #(ref_period_ps / 2.0);
      if (ref_hold_high) wait (!ref_hold_high);
      refin = 1'b0;
      #(ref_period_ps / 2.0);
    end
  end

  brimdll_logic u_logic (
    .reg_clk, .reg_rst_n, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .ref_clk(refclk), .div_clk(divclk), .err,
    .lock, .lol, .nsel, .band, .trim, .injen, .cpen, .preset
  );

  brimdll_model u_model (
    .refin, .nsel, .band, .trim, .injen, .cpen, .preset,
    .clkout, .refclk, .divclk, .err, .vctrl
  );

  assign assertion_failures = u_model.assertion_failures;

endmodule
