// ============================================================================
// calibration_controller.sv
// SAR calibration of the integrator tile time constant
// ============================================================================

`timescale 1ns/1ps

// COUNT_OFFSET removes from each half the sampling edge and the two
// synchroniser stages (3 cycles), the flag delay against the static
// threshold (the flag leads by about 31 ns at tt and ss_cold and by about
// nothing at ff_hot, so -20 ns is taken) and the trial's excess over 1.8 tau at 100 kHz from its start
// lag and the fall of its rate toward full scale. The sum, 13 cycles, puts
// the ramp bench's trial count at 573 at 100 kHz at tt.
//
// The tuning current is zero for about 24 us after the supply ramp, so no
// search begins within HOLDOFF_CYCLES of the release of rst_n. The reset is
// held 6 us to let the reset level and the DAC settle before each half.
module calibration_controller #(
  parameter int HOLDOFF_CYCLES = 4096,
  parameter int RESET_CYCLES   = 600,
  parameter int TARGET         = 573,
  parameter int TIMEOUT        = 2047,
  parameter int FLAG_DELAY     = -2,
  parameter int TRIAL_EXCESS   = 12,
  parameter int COUNT_OFFSET   = 3 + FLAG_DELAY + TRIAL_EXCESS
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       run,
  input  logic       ovf_pos,
  input  logic       ovf_neg,
  output logic [9:0] word,
  output logic       tile_reset,
  output logic       step_pos,
  output logic       step_neg,
  output logic       busy,
  output logic       done,
  output logic       error
);

  // ---------------------------------------------------------------------------
  // Widths and state
  // ---------------------------------------------------------------------------

  localparam int HOLDOFF_BITS = $clog2(HOLDOFF_CYCLES + 1);
  localparam int HOLD_BITS    = $clog2(RESET_CYCLES + 1);
  localparam int CYCLE_BITS   = $clog2(TIMEOUT + COUNT_OFFSET + 1);
  localparam int COUNT_BITS   = $clog2(TIMEOUT + 1);

  localparam logic [9:0] MIDSCALE = 10'd512;

  typedef enum logic [1:0] {
    IDLE,
    HOLD,
    COUNT
  } state_t;

  state_t                  state;
  logic                    negative_half;
  logic                    retried;
  logic [9:0]              probe;
  logic [HOLD_BITS-1:0]    hold;
  logic [CYCLE_BITS-1:0]   cycles;
  logic [COUNT_BITS-1:0]   count_pos;
  logic [COUNT_BITS-1:0]   count_neg;
  logic [HOLDOFF_BITS-1:0] holdoff;
  logic                    start_pending;
  logic [1:0]              start_sync;
  logic                    start_q;
  logic [1:0]              pos_sync;
  logic [1:0]              neg_sync;

  // ---------------------------------------------------------------------------
  // Flag and start synchronisers, start edge
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pos_sync   <= 2'b00;
      neg_sync   <= 2'b00;
      start_sync <= 2'b00;
      start_q    <= 1'b0;
    end else begin
      pos_sync   <= {pos_sync[0], ovf_pos};
      neg_sync   <= {neg_sync[0], ovf_neg};
      start_sync <= {start_sync[0], start};
      start_q    <= start_sync[1];
    end
  end

  wire start_edge = start_sync[1] && !start_q;
  wire pos_seen   = pos_sync[1];
  wire neg_seen   = neg_sync[1];

  // ---------------------------------------------------------------------------
  // Start hold-off after rst_n
  // ---------------------------------------------------------------------------

  wire ready = holdoff == '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      holdoff <= HOLDOFF_BITS'(HOLDOFF_CYCLES);
    else if (!ready)
      holdoff <= holdoff - 1'b1;
  end

  // A start edge inside the hold-off is kept and served when it ends
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      start_pending <= 1'b0;
    else if (ready)
      start_pending <= 1'b0;
    else if (start_edge)
      start_pending <= 1'b1;
  end

  wire begin_search = ready && (start_edge || start_pending);

  // ---------------------------------------------------------------------------
  // Half-trial measurement
  // ---------------------------------------------------------------------------

  // The count of a half is the number of cycles from the release edge to the
  // edge that sees the synchronised flag, less COUNT_OFFSET (floored at zero).
  wire                  right_flag = negative_half ? neg_seen : pos_seen;
  wire                  wrong_flag = negative_half ? pos_seen : neg_seen;
  wire                  timed_out  = cycles == CYCLE_BITS'(TIMEOUT + COUNT_OFFSET);
  wire [CYCLE_BITS-1:0] excess     = cycles - CYCLE_BITS'(COUNT_OFFSET);
  wire [COUNT_BITS-1:0] measured   = (cycles > CYCLE_BITS'(COUNT_OFFSET))
                                     ? excess[COUNT_BITS-1:0] : '0;

  // Keep the bit under test when the pair of halves was too slow
  wire [COUNT_BITS:0] total     = count_pos + measured;
  wire                keep      = total > (COUNT_BITS + 1)'(TARGET);
  wire [9:0]          kept_word = keep ? word : (word & ~probe);

  // Only the first trial is retried, and only once in a search
  wire first_trial = probe == MIDSCALE;
  wire retry       = timed_out && !right_flag && first_trial && !retried;

  // ---------------------------------------------------------------------------
  // Search sequencer
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      negative_half <= 1'b0;
      retried       <= 1'b0;
      probe         <= MIDSCALE;
      hold          <= '0;
      cycles        <= '0;
      count_pos     <= '0;
      count_neg     <= '0;
      word          <= MIDSCALE;
      tile_reset    <= 1'b1;
      step_pos      <= 1'b0;
      step_neg      <= 1'b0;
      busy          <= 1'b0;
      done          <= 1'b0;
      error         <= 1'b0;
    end else begin
      case (state)

        // Tile follows run between searches
        IDLE: begin
          tile_reset <= !run;
          if (begin_search) begin
            word          <= MIDSCALE;
            probe         <= MIDSCALE;
            busy          <= 1'b1;
            done          <= 1'b0;
            error         <= 1'b0;
            negative_half <= 1'b0;
            retried       <= 1'b0;
            step_pos      <= 1'b1;
            tile_reset    <= 1'b1;
            hold          <= HOLD_BITS'(RESET_CYCLES - 1);
            state         <= HOLD;
          end
        end

        // Tile held in reset with the step already applied
        HOLD: begin
          if (hold == '0) begin
            tile_reset <= 1'b0;
            cycles     <= CYCLE_BITS'(1);
            state      <= COUNT;
          end else begin
            hold <= hold - 1'b1;
          end
        end

        // Tile integrating until its flag is seen
        COUNT: begin
          if (retry && !wrong_flag) begin
            // Repeat the whole trial at midscale from the positive half
            retried       <= 1'b1;
            negative_half <= 1'b0;
            step_pos      <= 1'b1;
            step_neg      <= 1'b0;
            tile_reset    <= 1'b1;
            hold          <= HOLD_BITS'(RESET_CYCLES - 1);
            state         <= HOLD;
          end else if (wrong_flag || (timed_out && !right_flag)) begin
            // Stop with the failed trial word on the DAC. It is the centre
            // of the interval still open, and midscale when the first trial
            // fails.
            error      <= 1'b1;
            done       <= 1'b1;
            busy       <= 1'b0;
            step_pos   <= 1'b0;
            step_neg   <= 1'b0;
            tile_reset <= !run;
            state      <= IDLE;
          end else if (right_flag && !negative_half) begin
            count_pos     <= measured;
            negative_half <= 1'b1;
            step_pos      <= 1'b0;
            step_neg      <= 1'b1;
            tile_reset    <= 1'b1;
            hold          <= HOLD_BITS'(RESET_CYCLES - 1);
            state         <= HOLD;
          end else if (right_flag) begin
            count_neg <= measured;
            step_neg  <= 1'b0;
            if (probe[0]) begin
              word       <= kept_word;
              done       <= 1'b1;
              busy       <= 1'b0;
              tile_reset <= !run;
              state      <= IDLE;
            end else begin
              word          <= kept_word | (probe >> 1);
              probe         <= probe >> 1;
              negative_half <= 1'b0;
              step_pos      <= 1'b1;
              tile_reset    <= 1'b1;
              hold          <= HOLD_BITS'(RESET_CYCLES - 1);
              state         <= HOLD;
            end
          end else begin
            cycles <= cycles + 1'b1;
          end
        end

        default: state <= IDLE;

      endcase
    end
  end

endmodule
