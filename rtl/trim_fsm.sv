//------------------------------------------------------------------------------
// trim_fsm.sv  Successive-approximation threshold trim with test pulses
//------------------------------------------------------------------------------

// RECOVER_CYCLES outlasts the shaper's undershoot after the negative step
// at tp's fall, which decays with the core's 4.5 to 5 us time constant. With
// 6 us the next pulse started about 1 mV (0.8 LSB) high at typical; 20 us
// brings the slow corners under 0.1 LSB.
module trim_fsm #(
  parameter int unsigned SETTLE_CYCLES  = 20,  // DAC and shaper settle, 2 us
  parameter int unsigned WATCH_CYCLES   = 20,  // tp high, comparator window, 2 us
  parameter int unsigned RECOVER_CYCLES = 200  // tp low, channel recovery, 20 us
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [2:0] n_inj,
  input  logic       comp,
  output logic       tp,
  output logic [4:0] trim,
  output logic       busy,
  output logic       done
);

  // Timer sizing
  localparam int unsigned LongestWait =
      (SETTLE_CYCLES > WATCH_CYCLES)
          ? ((SETTLE_CYCLES > RECOVER_CYCLES) ? SETTLE_CYCLES : RECOVER_CYCLES)
          : ((WATCH_CYCLES > RECOVER_CYCLES) ? WATCH_CYCLES : RECOVER_CYCLES);
  localparam int unsigned TimerWidth = (LongestWait > 1) ? $clog2(LongestWait) : 1;

  localparam logic [TimerWidth-1:0] SettleLoad  = TimerWidth'(SETTLE_CYCLES - 1);
  localparam logic [TimerWidth-1:0] WatchLoad   = TimerWidth'(WATCH_CYCLES - 1);
  localparam logic [TimerWidth-1:0] RecoverLoad = TimerWidth'(RECOVER_CYCLES - 1);
  localparam logic [4:0]            MidCode     = 5'b10000;

  typedef enum logic [2:0] {
    Idle,
    Settle,
    Arm,
    Watch,
    Recover,
    Finished
  } state_t;

  // Reset synchroniser: asynchronous assertion, synchronous release
  logic reset_meta_n;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta_n <= 1'b0;
      reset_n      <= 1'b0;
    end else begin
      reset_meta_n <= 1'b1;
      reset_n      <= reset_meta_n;
    end
  end

  // Start synchroniser and rising-edge detect
  logic start_meta;
  logic start_sync;
  logic start_last;
  logic start_rise;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      start_meta <= 1'b0;
      start_sync <= 1'b0;
      start_last <= 1'b0;
    end else begin
      start_meta <= start;
      start_sync <= start_meta;
      start_last <= start_sync;
    end
  end

  assign start_rise = start_sync & ~start_last;

  // Comparator edge capture
  // The comparator's pulse near the 50% point can be shorter than a clock
  // period, so comp clocks the flag itself. capture_clear is a register of
  // the clk domain and is released one cycle before tp rises.
  logic capture_clear;
  logic capture_flag;

  always_ff @(posedge comp or posedge capture_clear) begin
    if (capture_clear) capture_flag <= 1'b0;
    else               capture_flag <= 1'b1;
  end

  // Capture and level synchronisers
  logic capture_meta;
  logic capture_sync;
  logic comp_meta;
  logic comp_sync;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      capture_meta <= 1'b0;
      capture_sync <= 1'b0;
      comp_meta    <= 1'b0;
      comp_sync    <= 1'b0;
    end else begin
      capture_meta <= capture_flag;
      capture_sync <= capture_meta;
      comp_meta    <= comp;
      comp_sync    <= comp_meta;
    end
  end

  // Search state
  state_t                state;
  logic [TimerWidth-1:0] timer;
  logic [2:0]            injections;     // n_inj at start, 0 taken as 1
  logic [2:0]            remaining;      // injections left at this bit
  logic [2:0]            fires;          // injections that fired at this bit
  logic [2:0]            bit_index;
  logic                  level_seen;     // comp already high in the window
  logic                  fired;
  logic                  keep;

  // A comparator already high when the flag is armed gives no edge; its
  // synchronised level counts as a fire as well.
  assign fired = capture_sync | level_seen | comp_sync;
  assign keep  = ({fires, 1'b0} > {1'b0, injections});

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state         <= Idle;
      timer         <= '0;
      injections    <= 3'd1;
      remaining     <= 3'd0;
      fires         <= 3'd0;
      bit_index     <= 3'd4;
      level_seen    <= 1'b0;
      capture_clear <= 1'b1;
      tp            <= 1'b0;
      trim          <= MidCode;
      busy          <= 1'b0;
      done          <= 1'b0;
    end else begin
      case (state)

        Idle, Finished: begin
          if (start_rise) begin
            state      <= Settle;
            timer      <= SettleLoad;
            injections <= (n_inj == 3'd0) ? 3'd1 : n_inj;
            remaining  <= (n_inj == 3'd0) ? 3'd1 : n_inj;
            fires      <= 3'd0;
            bit_index  <= 3'd4;
            trim       <= MidCode;
            busy       <= 1'b1;
            done       <= 1'b0;
          end
        end

        Settle: begin
          if (timer == '0) begin
            state         <= Arm;
            capture_clear <= 1'b0;
          end else begin
            timer <= timer - 1'b1;
          end
        end

        Arm: begin
          state      <= Watch;
          timer      <= WatchLoad;
          level_seen <= 1'b0;
          tp         <= 1'b1;
        end

        // The decision reads the flag two cycles late (synchroniser), so the
        // window that counts ends two cycles before tp falls.
        Watch: begin
          if (timer == '0) begin
            state         <= Recover;
            timer         <= RecoverLoad;
            tp            <= 1'b0;
            capture_clear <= 1'b1;
            remaining     <= remaining - 1'b1;
            if (fired) fires <= fires + 1'b1;
          end else begin
            timer      <= timer - 1'b1;
            level_seen <= level_seen | comp_sync;
          end
        end

        Recover: begin
          if (timer != '0) begin
            timer <= timer - 1'b1;
          end else if (remaining != 3'd0) begin
            state         <= Arm;
            capture_clear <= 1'b0;
          end else begin
            trim[bit_index] <= keep;
            fires           <= 3'd0;
            remaining       <= injections;
            if (bit_index == 3'd0) begin
              state <= Finished;
              busy  <= 1'b0;
              done  <= 1'b1;
            end else begin
              state               <= Settle;
              timer               <= SettleLoad;
              bit_index           <= bit_index - 1'b1;
              trim[bit_index - 1] <= 1'b1;
            end
          end
        end

        default: begin
          state <= Idle;
        end

      endcase
    end
  end

endmodule
