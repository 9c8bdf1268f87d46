// Register block, status and start requests in the register clock domain. A start (written,
// queued behind one still in flight, or automatic after a loss of lock) copies N, TRIM and the band
// override into held registers and toggles req, and the sequencer returns the toggle as ack once it
// has taken them. Until then BUSY is set and LOCK cleared here, without waiting on the REFCLK
// domain. Status comes back bit by bit through synchronisers, the chosen band as held data.
module brimdll_registers (
  input  logic       reg_clk,
  input  logic       rst_n,
  input  logic       reg_we,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  // start request and its held settings
  output logic       req,
  output logic [1:0] cfg_nsel,
  output logic [1:0] cfg_trim,
  output logic       cfg_override,
  output logic [3:0] cfg_band,
  input  logic       ack,

  // sequencer status
  input  logic       seq_busy,
  input  logic       seq_lock,
  input  logic       seq_fail,
  input  logic       seq_lol,
  input  logic [3:0] band_held,
  input  logic       band_toggle,

  input  logic       ref_lost,
  output logic       lock,
  output logic       lol
);

  localparam logic [1:0] ADDR_CTRL = 2'd0;
  localparam logic [1:0] ADDR_N = 2'd1;
  localparam logic [1:0] ADDR_BAND = 2'd2;
  localparam logic [1:0] ADDR_STATUS = 2'd3;

  // TRIM codes that a write may set, bit k for code k. Only the nominal code keeps every row
  // today: codes 2 and 3 put the integral bandwidth at ff over its limit, and code 0 the lock
  // time at ss. The reset code must stay in the set.
  localparam logic [3:0] TRIM_ACCEPTED = 4'b0010;

  // register fields
  logic       override;
  logic       auto_relock;
  logic [1:0] n_code;
  logic [3:0] band_code;
  logic [1:0] trim_code;
  logic       bad_write;

  // status and requests
  logic       ack_sync;
  logic       busy_sync;
  logic       lock_sync;
  logic       fail_sync;
  logic       lol_sync;
  logic       band_toggle_sync;
  logic       band_toggle_last;
  logic [3:0] band_now;
  logic       pending;
  logic       queued;
  logic       relock_due;
  logic       lol_sticky;
  logic       seq_loss;
  logic       seq_loss_last;
  logic       ref_lost_last;
  logic       busy;
  logic       write_start;
  logic       want_start;
  logic       issue;
  logic       next_override;

  brimdll_sync u_ack_sync (.clk(reg_clk), .rst_n, .d(ack), .q(ack_sync));
  brimdll_sync u_busy_sync (.clk(reg_clk), .rst_n, .d(seq_busy), .q(busy_sync));
  brimdll_sync u_lock_sync (.clk(reg_clk), .rst_n, .d(seq_lock), .q(lock_sync));
  brimdll_sync u_fail_sync (.clk(reg_clk), .rst_n, .d(seq_fail), .q(fail_sync));
  brimdll_sync u_lol_sync (.clk(reg_clk), .rst_n, .d(seq_lol), .q(lol_sync));
  brimdll_sync u_band_sync (.clk(reg_clk), .rst_n, .d(band_toggle), .q(band_toggle_sync));

  assign pending = req != ack_sync;

  // The sequencer holds busy for a few cycles after it sets lock or fail, so that with
  // unequal synchroniser delays BUSY never falls before LOCK or FAIL rise.
  assign busy = pending || (busy_sync && !lock_sync && !fail_sync);

  // LOCK falls with the watchdog or a start at once, both in this domain
  assign lock = lock_sync && !pending && !ref_lost;

  // the watchdog sets LOL as it drops the controls, a cycle before the sticky bit follows
  assign lol = lol_sticky || ref_lost;

  // a loss reported by the sequencer stands until it takes the next start
  assign seq_loss = lol_sync && !pending;

  assign write_start   = reg_we && reg_addr == ADDR_CTRL && reg_wdata[0];
  assign want_start    = write_start || queued || (relock_due && auto_relock && !ref_lost);
  assign issue         = want_start && !pending;
  assign next_override = (reg_we && reg_addr == ADDR_CTRL) ? reg_wdata[1] : override;

  // register writes
  always_ff @(posedge reg_clk or negedge rst_n) begin
    if (!rst_n) begin
      override    <= 1'b0;
      auto_relock <= 1'b0;
      n_code      <= 2'd0;
      band_code   <= 4'd0;
      trim_code   <= 2'd1;
      bad_write   <= 1'b0;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CTRL: begin
          override    <= reg_wdata[1];
          auto_relock <= reg_wdata[2];
        end
        ADDR_N: begin
          if (reg_wdata >= 8'd16 && reg_wdata <= 8'd19) begin
            n_code    <= reg_wdata[1:0];
            bad_write <= 1'b0;
          end else begin
            bad_write <= 1'b1;
          end
        end
        // A refused TRIM refuses the whole write, override band included, as for N.
        ADDR_BAND: begin
          if (TRIM_ACCEPTED[reg_wdata[5:4]]) begin
            band_code <= reg_wdata[3:0];
            trim_code <= reg_wdata[5:4];
            bad_write <= 1'b0;
          end else begin
            bad_write <= 1'b1;
          end
        end
        default: ;
      endcase
    end
  end

  // start requests with their held settings
  always_ff @(posedge reg_clk or negedge rst_n) begin
    if (!rst_n) begin
      req          <= 1'b0;
      cfg_nsel     <= 2'd0;
      cfg_trim     <= 2'd1;
      cfg_override <= 1'b0;
      cfg_band     <= 4'd0;
      queued       <= 1'b0;
    end else if (issue) begin
      req          <= ~req;
      cfg_nsel     <= n_code;
      cfg_trim     <= trim_code;
      cfg_override <= next_override;
      cfg_band     <= band_code;
      queued       <= 1'b0;
    end else if (write_start) begin
      queued <= 1'b1;
    end
  end

  // Loss of lock, sticky until a written start, and the automatic relock it may call for. A
  // stopped reference keeps LOL set even through a start, since nothing can lock without it.
  always_ff @(posedge reg_clk or negedge rst_n) begin
    if (!rst_n) begin
      lol_sticky    <= 1'b0;
      seq_loss_last <= 1'b0;
      ref_lost_last <= 1'b0;
      relock_due    <= 1'b0;
    end else begin
      seq_loss_last <= seq_loss;
      ref_lost_last <= ref_lost;

      if (ref_lost)         lol_sticky <= 1'b1;
      else if (write_start) lol_sticky <= 1'b0;
      else if (seq_loss)    lol_sticky <= 1'b1;

      if ((seq_loss && !seq_loss_last) || (ref_lost && !ref_lost_last && (lock_sync || busy)))
        relock_due <= 1'b1;
      else if (issue)
        relock_due <= 1'b0;
    end
  end

  // band chosen by the last search
  always_ff @(posedge reg_clk or negedge rst_n) begin
    if (!rst_n) begin
      band_toggle_last <= 1'b0;
      band_now         <= 4'd8;
    end else begin
      band_toggle_last <= band_toggle_sync;
      if (band_toggle_sync != band_toggle_last) band_now <= band_held;
    end
  end

  // reads, held at zero while the block is in reset
  always_comb begin
    reg_rdata = 8'd0;
    if (rst_n) begin
      case (reg_addr)
        ADDR_CTRL:   reg_rdata = {5'd0, auto_relock, override, 1'b0};
        ADDR_N:      reg_rdata = {6'b000100, n_code};
        ADDR_BAND:   reg_rdata = {2'd0, trim_code, override ? band_code : band_now};
        ADDR_STATUS: reg_rdata = {3'd0, bad_write, busy, fail_sync && !pending, lol, lock};
        default:     reg_rdata = 8'd0;
      endcase
    end
  end

endmodule
