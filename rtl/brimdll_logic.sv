// brimdll logic: registers and watchdog on reg_clk, sequencer on ref_clk, counter on div_clk
module brimdll_logic (
  input  logic       reg_clk,
  input  logic       reg_rst_n,
  input  logic       reg_we,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  input  logic       ref_clk,
  input  logic       div_clk,
  input  logic       err,
  output logic       lock,
  output logic       lol,
  output logic [1:0] nsel,
  output logic [3:0] band,
  output logic [1:0] trim,
  output logic       injen,
  output logic       cpen,
  output logic       preset
);

  logic       reg_rst_sync_n;
  logic       ref_rst_n;
  logic       run_n;
  logic       div_rst_n;
  logic       run_arst_n;

  logic       ref_lost;
  logic       mark;

  logic       req;
  logic       ack;
  logic [1:0] cfg_nsel;
  logic [1:0] cfg_trim;
  logic       cfg_override;
  logic [3:0] cfg_band;

  logic       seq_busy;
  logic       seq_lock;
  logic       seq_fail;
  logic       seq_lol;
  logic [3:0] band_held;
  logic       band_toggle;

  logic       gate;
  logic       gate_back;
  logic [8:0] count;

  // resets
  // The sequencer's hold is asserted by the watchdog straight through the reset synchroniser,
  // because REFCLK may have stopped; only its release waits for REFCLK edges.
  assign run_arst_n = reg_rst_n && !ref_lost;

  brimdll_reset_sync u_reg_reset (.clk(reg_clk), .arst_n(reg_rst_n), .rst_n(reg_rst_sync_n));
  brimdll_reset_sync u_ref_reset (.clk(ref_clk), .arst_n(reg_rst_n), .rst_n(ref_rst_n));
  brimdll_reset_sync u_run_reset (.clk(ref_clk), .arst_n(run_arst_n), .rst_n(run_n));
  brimdll_reset_sync u_div_reset (.clk(div_clk), .arst_n(reg_rst_n), .rst_n(div_rst_n));

  // reg_clk domain
  brimdll_registers u_registers (
    .reg_clk,
    .rst_n(reg_rst_sync_n),
    .reg_we,
    .reg_addr,
    .reg_wdata,
    .reg_rdata,
    .req,
    .cfg_nsel,
    .cfg_trim,
    .cfg_override,
    .cfg_band,
    .ack,
    .seq_busy,
    .seq_lock,
    .seq_fail,
    .seq_lol,
    .band_held,
    .band_toggle,
    .ref_lost,
    .lock,
    .lol
  );

  brimdll_watchdog u_watchdog (
    .reg_clk,
    .rst_n(reg_rst_sync_n),
    .mark,
    .ref_lost
  );

  // ref_clk domain
  brimdll_ref_marker u_ref_marker (
    .ref_clk,
    .rst_n(ref_rst_n),
    .mark
  );

  brimdll_sequencer u_sequencer (
    .ref_clk,
    .rst_n(ref_rst_n),
    .run_n,
    .req,
    .cfg_nsel,
    .cfg_trim,
    .cfg_override,
    .cfg_band,
    .ack,
    .gate,
    .gate_back,
    .count,
    .err,
    .nsel,
    .band,
    .trim,
    .injen,
    .cpen,
    .preset,
    .busy(seq_busy),
    .lock(seq_lock),
    .fail(seq_fail),
    .lol(seq_lol),
    .band_held,
    .band_toggle
  );

  // div_clk domain
  brimdll_window_counter u_window_counter (
    .div_clk,
    .rst_n(div_rst_n),
    .gate,
    .gate_back,
    .count
  );

endmodule
