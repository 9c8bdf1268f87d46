// Lock and loss-of-lock judgement on ERR, in the REFCLK domain. ERR changes at the window near
// REFCLK's rising edge, so we sample it on the falling edge and retime it on the next rising one.
// While acquiring, 32 clean samples in a row give clean. While locked, a sliding record of the last
// 16 samples gives lost once eight of them are set, so an ERR stuck at 1 drops the loop on the
// rising edge after its eighth sample.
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
  localparam int LOST_ERRORS = 8;

  logic        err_fall;
  logic        err_sample;
  logic [5:0]  clean_count;
  logic [15:0] history;
  logic [4:0]  errors;
  logic [4:0]  errors_next;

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

  // Errors among the last 16 samples while locked. The record takes the falling-edge sample
  // itself rather than its retimed copy, and lost looks at the count that the next rising edge
  // will store, to save a cycle and a half on a real loss. This is a half-cycle path through the
  // adder into the sequencer.
  assign errors_next = errors + 5'(err_fall) - 5'(history[15]);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      errors  <= '0;
    end else if (!locked) begin
      history <= '0;
      errors  <= '0;
    end else begin
      history <= {history[14:0], err_fall};
      errors  <= errors_next;
    end
  end

  assign lost = locked && errors_next >= 5'(LOST_ERRORS);

endmodule
