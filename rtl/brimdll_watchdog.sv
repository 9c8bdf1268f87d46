// Reference watchdog in the register clock domain. We bring the REFCLK/16 marker over with a
// two-flop synchroniser and count register clock cycles since its last change. After 16 quiet
// cycles ref_lost rises, and it falls again as soon as the marker moves.
module brimdll_watchdog (
  input  logic reg_clk,
  input  logic rst_n,
  input  logic mark,
  output logic ref_lost
);

  localparam int QUIET_LIMIT = 16;

  logic       mark_sync;
  logic       mark_last;
  logic [3:0] quiet;
  logic       moved;

  brimdll_sync u_mark_sync (.clk(reg_clk), .rst_n, .d(mark), .q(mark_sync));

  assign moved = mark_sync != mark_last;

  // ref_lost rises on the edge at which the synchronised marker has held for QUIET_LIMIT samples
  always_ff @(posedge reg_clk or negedge rst_n) begin
    if (!rst_n) begin
      mark_last <= 1'b0;
      quiet     <= '0;
      ref_lost  <= 1'b0;
    end else begin
      mark_last <= mark_sync;
      if (moved) begin
        quiet    <= '0;
        ref_lost <= 1'b0;
      end else if (quiet != 4'(QUIET_LIMIT - 1)) begin
        quiet <= quiet + 4'd1;
        if (quiet == 4'(QUIET_LIMIT - 2)) ref_lost <= 1'b1;
      end
    end
  end

endmodule
