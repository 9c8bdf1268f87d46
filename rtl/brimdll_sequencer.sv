// Start-up sequencer in the REFCLK domain. On a start request we turn injection and pump off,
// hold VCTRL with PRESET, apply N and TRIM, and search the band by counting DIVCLK cycles over M
// reference cycles in four binary steps and a fifth count that compares bands b and b + 1. When
// the kept band is 0 or 15 a sixth, longer count decides whether the reference lies beyond its
// reach. We then release PRESET, turn injection and pump on, and watch ERR for lock and loss of
// lock. The watchdog's hold (run_n) drops the controls at once, while the analog settings sit on
// rst_n alone and keep their value.
module brimdll_sequencer (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       run_n,

  // start request and its held settings
  input  logic       req,
  input  logic [1:0] cfg_nsel,
  input  logic [1:0] cfg_trim,
  input  logic       cfg_override,
  input  logic [3:0] cfg_band,
  output logic       ack,

  // window counter in the DIVCLK domain
  output logic       gate,
  input  logic       gate_back,
  input  logic [8:0] count,

  input  logic       err,

  // analog controls
  output logic [1:0] nsel,
  output logic [3:0] band,
  output logic [1:0] trim,
  output logic       injen,
  output logic       cpen,
  output logic       preset,

  // status, each bit synchronised on its own by the register block
  output logic       busy,
  output logic       lock,
  output logic       fail,
  output logic       lol,
  output logic [3:0] band_held,
  output logic       band_toggle
);

  localparam int SETTLE_CYCLES = 16;
  localparam int COARSE_CYCLES = 32;
  localparam int FINE_CYCLES = 64;
  localparam int CONFIRM_CYCLES = 128;
  localparam int CLOSE_LIMIT = 32;
  localparam int ACQUIRE_LIMIT = 4096;
  localparam int BUSY_TAIL = 8;
  localparam logic [3:0] FIRST_TRIAL = 4'd8;

  typedef enum logic [3:0] {
    IDLE,
    STOP,
    APPLY,
    SETTLE,
    COUNT,
    CLOSE,
    JUDGE,
    RELEASE,
    ACQUIRE,
    LOCKED
  } state_t;

  state_t      state;
  logic        req_sync;
  logic        req_taken;
  logic        start;
  logic        published;
  logic        use_override;
  logic [12:0] timer;
  logic [2:0]  step;
  logic [3:0]  counted_band;
  logic [8:0]  counted;
  logic [8:0]  measured;
  logic        gate_seen;
  logic        gate_back_sync;
  logic [3:0]  tail;
  logic        clean;
  logic        lost;

  // comparison of bands b and b + 1 in the last step
  logic [3:0]  pair_low;
  logic [8:0]  count_low;
  logic [8:0]  count_high;
  logic [9:0]  distance_low;
  logic [9:0]  distance_high;
  logic [9:0]  reach;
  logic [3:0]  kept_band;
  logic [9:0]  kept_distance;
  logic        uncovered;

  // longer count of an end band against the step of its pair
  logic        end_band;
  logic        confirm;
  logic [9:0]  step_held;
  logic        beyond;

  // loads of the registers on rst_n
  logic        slow;
  logic [3:0]  next_band;
  logic        settle_done;
  logic        load_settings;
  logic        load_band;
  logic        publish_ack;
  logic        publish_band;

  brimdll_sync u_req_sync (.clk(ref_clk), .rst_n, .d(req), .q(req_sync));
  brimdll_sync u_gate_back_sync (.clk(ref_clk), .rst_n(run_n), .d(gate_back), .q(gate_back_sync));

  brimdll_lock_detect u_lock_detect (
    .ref_clk,
    .rst_n(run_n),
    .err,
    .acquire(state == ACQUIRE),
    .locked(state == LOCKED),
    .clean,
    .lost
  );

  // While idle a request is judged against ack, because a hold may have cut a start short
  // before it was acknowledged. While running it is judged against the one being served.
  assign start = (state == IDLE) ? (req_sync != ack) : (req_sync != req_taken);

  function automatic logic [9:0] distance(input logic [8:0] value, input logic [8:0] target);
    return (value > target) ? 10'(value - target) : 10'(target - value);
  endfunction

  function automatic logic [8:0] cycles_of(input logic [2:0] index);
    if (index < 3'd3) return 9'(COARSE_CYCLES);
    if (index == 3'd5) return 9'(CONFIRM_CYCLES);
    return 9'(FINE_CYCLES);
  endfunction

  always_comb begin
    pair_low      = (counted_band < band) ? counted_band : band;
    count_low     = (counted_band < band) ? counted : measured;
    count_high    = (counted_band < band) ? measured : counted;
    distance_low  = distance(count_low, 9'(FINE_CYCLES));
    distance_high = distance(count_high, 9'(FINE_CYCLES));
    reach         = (count_high > count_low) ? 10'(count_high - count_low) : '0;
    kept_band     = (distance_low <= distance_high) ? pair_low : pair_low + 4'd1;
    kept_distance = (distance_low <= distance_high) ? distance_low : distance_high;

    // half the reach of a band is taken as one band step, since its fine range spans two
    uncovered = kept_distance > reach;

    // A count of M = 64 is good to one cycle, about half a band step, so a reference two steps
    // beyond band 15 could pass for one within reach. An end band is therefore counted once more
    // over 2M cycles and judged against twice the step that its pair gave.
    end_band = kept_band == 4'd0 || kept_band == 4'd15;
    beyond   = 11'(distance(measured, 9'(CONFIRM_CYCLES))) > {step_held, 1'b0};
  end

  // A band that counted no more than M cycles keeps its bit: the ring is slow or on target.
  assign slow = measured <= cycles_of(step);

  // next band to count, or the kept one after the fifth count
  always_comb begin
    next_band = band;
    case (step)
      3'd0: next_band = (slow ? 4'b1000 : 4'b0000) | 4'b0100;
      3'd1: next_band = (band & 4'b1000) | (slow ? 4'b0100 : 4'b0000) | 4'b0010;
      3'd2: next_band = (band & 4'b1100) | (slow ? 4'b0010 : 4'b0000) | 4'b0001;
      3'd3: begin
        if (!slow)              next_band = band - 4'd1;
        else if (band == 4'd15) next_band = 4'd14;
        else                    next_band = band + 4'd1;
      end
      3'd4:    next_band = kept_band;
      default: next_band = band;
    endcase
  end

  assign settle_done   = state == SETTLE && timer == '0;
  assign load_settings = state == APPLY;
  assign load_band     = state == JUDGE && !start;
  assign publish_ack   = settle_done && !published && !start;
  assign publish_band  = !start && ((settle_done && (use_override || step == 3'd5))
                                    || (load_band && step == 3'd4 && uncovered && !end_band));

  // sequence and status
  always_ff @(posedge ref_clk or negedge run_n) begin
    if (!run_n) begin
      state        <= IDLE;
      req_taken    <= 1'b0;
      published    <= 1'b0;
      use_override <= 1'b0;
      timer        <= '0;
      step         <= '0;
      confirm      <= 1'b0;
      step_held    <= '0;
      counted_band <= '0;
      counted      <= '0;
      measured     <= '0;
      gate         <= 1'b0;
      gate_seen    <= 1'b0;
      injen        <= 1'b0;
      cpen         <= 1'b0;
      preset       <= 1'b1;
      busy         <= 1'b0;
      lock         <= 1'b0;
      fail         <= 1'b0;
      lol          <= 1'b0;
      tail         <= '0;
    end else begin
      if (tail != '0) begin
        tail <= tail - 4'd1;
        if (tail == 4'd1) busy <= 1'b0;
      end

      if (start) begin
        state     <= STOP;
        req_taken <= req_sync;
        published <= 1'b0;
        gate      <= 1'b0;
        injen     <= 1'b0;
        cpen      <= 1'b0;
        preset    <= 1'b1;
        busy      <= 1'b1;
        lock      <= 1'b0;
        fail      <= 1'b0;
        lol       <= 1'b0;
        tail      <= '0;
      end else begin
        case (state)
          IDLE: ;

          STOP: state <= APPLY;

          APPLY: begin
            use_override <= cfg_override;
            step         <= '0;
            confirm      <= 1'b0;
            timer        <= 13'(SETTLE_CYCLES - 1);
            state        <= SETTLE;
          end

          SETTLE: begin
            if (timer != '0) begin
              timer <= timer - 13'd1;
            end else begin
              published <= 1'b1;
              if (use_override || (step == 3'd5 && !confirm)) begin
                state <= RELEASE;
              end else begin
                gate      <= 1'b1;
                gate_seen <= 1'b0;
                timer     <= 13'(cycles_of(step) - 9'd1);
                state     <= COUNT;
              end
            end
          end

          COUNT: begin
            if (gate_back_sync) gate_seen <= 1'b1;
            if (timer != '0) begin
              timer <= timer - 13'd1;
            end else begin
              gate  <= 1'b0;
              timer <= 13'(CLOSE_LIMIT - 1);
              state <= CLOSE;
            end
          end

          // a DIVCLK that never answered, or stopped with the gate open, counts as zero
          CLOSE: begin
            if (gate_back_sync) gate_seen <= 1'b1;
            if (gate_seen && !gate_back_sync) begin
              measured <= count;
              state    <= JUDGE;
            end else if (timer == '0) begin
              measured <= '0;
              state    <= JUDGE;
            end else begin
              timer <= timer - 13'd1;
            end
          end

          JUDGE: begin
            step  <= step + 3'd1;
            timer <= 13'(SETTLE_CYCLES - 1);
            state <= SETTLE;
            if (step == 3'd3) begin
              counted_band <= band;
              counted      <= measured;
            end
            if (step == 3'd4) begin
              confirm   <= end_band;
              step_held <= reach;
            end
            // the band is already settled after a confirming count
            if (step == 3'd5) state <= RELEASE;
            if ((step == 3'd4 && uncovered && !end_band) || (step == 3'd5 && beyond)) begin
              fail  <= 1'b1;
              tail  <= 4'(BUSY_TAIL);
              state <= IDLE;
            end
          end

          RELEASE: begin
            preset <= 1'b0;
            injen  <= 1'b1;
            cpen   <= 1'b1;
            timer  <= 13'(ACQUIRE_LIMIT - 1);
            state  <= ACQUIRE;
          end

          ACQUIRE: begin
            if (clean) begin
              lock  <= 1'b1;
              tail  <= 4'(BUSY_TAIL);
              state <= LOCKED;
            end else if (timer == '0) begin
              injen  <= 1'b0;
              cpen   <= 1'b0;
              preset <= 1'b1;
              fail   <= 1'b1;
              tail   <= 4'(BUSY_TAIL);
              state  <= IDLE;
            end else begin
              timer <= timer - 13'd1;
            end
          end

          LOCKED: begin
            if (lost) begin
              injen  <= 1'b0;
              cpen   <= 1'b0;
              preset <= 1'b1;
              lock   <= 1'b0;
              lol    <= 1'b1;
              busy   <= 1'b0;
              tail   <= '0;
              state  <= IDLE;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

  // Analog settings and handshake answers sit on rst_n alone, so a hold leaves them as they were.
  // They move only in APPLY and JUDGE, where injection and pump have been off since STOP.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      nsel        <= 2'd0;
      trim        <= 2'd1;
      band        <= FIRST_TRIAL;
      ack         <= 1'b0;
      band_held   <= FIRST_TRIAL;
      band_toggle <= 1'b0;
    end else begin
      if (load_settings) begin
        nsel <= cfg_nsel;
        trim <= cfg_trim;
        band <= cfg_override ? cfg_band : FIRST_TRIAL;
      end
      if (load_band) band <= next_band;
      if (publish_ack) ack <= req_taken;
      if (publish_band) begin
        band_held   <= load_band ? next_band : band;
        band_toggle <= ~band_toggle;
      end
    end
  end

endmodule
