// DIVCLK cycles counted while the sequencer's gate is open. The gate arrives through a two-flop
// synchroniser and its synchronised copy goes back as gate_back, so once the sequencer sees
// gate_back low again the count is frozen and can be read.
module brimdll_window_counter (
  input  logic       div_clk,
  input  logic       rst_n,
  input  logic       gate,
  output logic       gate_back,
  output logic [8:0] count
);

  logic gate_last;

  brimdll_sync u_gate_sync (.clk(div_clk), .rst_n, .d(gate), .q(gate_back));

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      gate_last <= 1'b0;
      count     <= '0;
    end else begin
      gate_last <= gate_back;
      if (gate_back && !gate_last) count <= 9'd1;
      else if (gate_back && count != '1) count <= count + 9'd1;
    end
  end

endmodule
