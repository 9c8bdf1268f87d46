// Reset test: every output of brimdll_logic known after reset, with the other inputs at x
`timescale 1ns / 1ps

module reset_tb;

  logic       reg_clk;
  logic       reg_rst_n;
  logic       reg_we;
  logic [1:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [7:0] reg_rdata;
  logic       ref_clk;
  logic       div_clk;
  logic       err;
  logic       lock;
  logic       lol;
  logic [1:0] nsel;
  logic [3:0] band;
  logic [1:0] trim;
  logic       injen;
  logic       cpen;
  logic       preset;

  logic [20:0] outputs;
  logic [20:0] unknown;
  int          samples;
  bit          ref_running;
  bit          reg_running;

  brimdll_logic dut (.*);

  assign outputs = {reg_rdata, lock, lol, nsel, band, trim, injen, cpen, preset};

  always #5 if (reg_running) reg_clk = ~reg_clk;
  always #2 if (ref_running) ref_clk = ~ref_clk;

  task automatic sample(input string where);
    logic [20:0] now;
    now = outputs ^ outputs;
    samples++;
    for (int i = 0; i < 21; i++) begin
      if (now[i] !== 1'b0 && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("unknown output bit %0d at %s (outputs = %b)", i, where, outputs);
      end
    end
  endtask

  initial begin
    unknown = '0;
    samples = 0;

    // reset asserted, clocks and every other input unknown
    reg_running = 0;
    ref_running = 0;
    reg_clk = 1'bx;
    ref_clk = 1'bx;
    div_clk = 1'bx;
    reg_we = 1'bx;
    reg_addr = 2'bxx;
    reg_wdata = 8'hxx;
    err = 1'bx;
    reg_rst_n = 1'b1;
    #1 reg_rst_n = 1'b0;
    #20 sample("reset with unknown clocks");
    reg_clk = 1'b0;
    ref_clk = 1'b0;
    reg_running = 1;
    ref_running = 1;
    repeat (4) begin
      #10 sample("reset with running clocks");
    end

    // released: the host idle and reading, DIVCLK, ERR and write data unknown
    @(negedge reg_clk);
    reg_we = 1'b0;
    reg_addr = 2'd0;
    reg_rst_n = 1'b1;
    for (int cycle = 0; cycle < 400; cycle++) begin
      @(negedge reg_clk);
      reg_addr = 2'(cycle);
      #1 sample("after release");
    end

    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", $countones(unknown));
    $display("RUN_DONE");
    $finish;
  end

endmodule
