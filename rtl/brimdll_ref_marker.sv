// REFCLK divided by 16, the watchdog's evidence that the reference runs
module brimdll_ref_marker (
  input  logic ref_clk,
  input  logic rst_n,
  output logic mark
);

  logic [3:0] count;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) count <= '0;
    else        count <= count + 4'd1;
  end

  assign mark = count[3];

endmodule
