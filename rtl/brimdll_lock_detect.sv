// Lock and loss-of-lock judgement on ERR, in the REFCLK domain. ERR changes at the window near
// REFCLK's rising edge, so we sample it on the falling edge and retime it on the next rising one.
// While acquiring, 32 clean samples in a row give clean. While locked, a sliding record of the last
// 16 samples gives lost once four of them are set.
module brimdll_lock_detect (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic err,
  input  logic acquire,
  input  logic locked,
  output logic clean,
  output logic lost
);

  localparam int CLEAN_CYCLES = 32;
  localparam int LOST_ERRORS = 4;

  logic        err_fall;
  logic        err_sample;
  logic [5:0]  clean_count;
  logic [15:0] history;
  logic [4:0]  errors;

  // half-cycle path: sampled on the falling edge, away from the edges ERR is made on
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) err_fall <= 1'b0;
    else        err_fall <= err;
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) err_sample <= 1'b0;
    else        err_sample <= err_fall;
  end

  // clean samples in a row while acquiring
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      clean_count <= '0;
    end else if (!acquire || err_sample) begin
      clean_count <= '0;
    end else if (clean_count != 6'(CLEAN_CYCLES)) begin
      clean_count <= clean_count + 6'd1;
    end
  end

  assign clean = clean_count == 6'(CLEAN_CYCLES);

  // errors among the last 16 samples while locked
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      errors  <= '0;
    end else if (!locked) begin
      history <= '0;
      errors  <= '0;
    end else begin
      history <= {history[14:0], err_sample};
      errors  <= errors + 5'(err_sample) - 5'(history[15]);
    end
  end

  assign lost = errors >= 5'(LOST_ERRORS);

endmodule
