`timescale 1ps / 1fs

// One select window a nanosecond, REF and FB apart by +error_ps; prints UP and DN widths and ERR,
// then ERR after a window with neither edge and after one that opens on a REF already high.
module detector_tb;
  logic ref_mux = 1'b0;
  logic fb = 1'b0;
  logic sel = 1'b0;
  real  freq_ghz = 4.0;
  logic up, dn, err;
  real  error_ps = 0.0;
  real  up_rise, dn_rise, up_ps, dn_ps;

  brimdll_detector detector (.ref_mux, .fb, .sel, .freq_ghz, .up, .dn, .err);

  always @(posedge up) up_rise = $realtime;
  always @(negedge up) up_ps = up_ps + $realtime - up_rise;
  always @(posedge dn) dn_rise = $realtime;
  always @(negedge dn) dn_ps = dn_ps + $realtime - dn_rise;

  initial begin
    if ($value$plusargs("freq_ghz=%f", freq_ghz)) begin end
    for (int k = -50; k <= 50; k = k + 5) begin
      error_ps = k * 1.0;
      up_ps = 0.0;
      dn_ps = 0.0;
      #100 sel = 1'b1;
      fork
        begin #(100.0 - (error_ps < 0.0 ? 0.0 : error_ps)) ref_mux = 1'b1; end
        begin #(100.0 + (error_ps < 0.0 ? error_ps : 0.0)) fb = 1'b1; end
      join
      #300 sel = 1'b0;
      #1;
      $display("window %0.1f %0.4f %0.4f %b", error_ps, up_ps, dn_ps, err);
      ref_mux = 1'b0;
      fb = 1'b0;
      #499;
    end
    sel = 1'b1;
    #300 sel = 1'b0;
    #1 $display("empty %b", err);
    #500 ref_mux = 1'b1;
    #20 sel = 1'b1;
    #5 fb = 1'b1;
    #300 sel = 1'b0;
    #1 $display("held %b", err);
    $display("RUN_DONE");
    $finish;
  end
endmodule
