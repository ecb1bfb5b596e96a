// ============================================================================
// trial_tb.sv
// One calibration trial on the tile model
// ============================================================================

`timescale 1ns/1ps

module trial_tb;

  localparam real    STEP_DRIVE  = 0.5e-6;
  localparam realtime RESET_HOLD = 2000.0;     // 200 cycles of 100 MHz
  localparam int     WAIT_LIMIT  = 40000;      // 1 ns polls, 40 us

  logic [9:0] word;
  logic       rst;
  logic       ovf_pos;
  logic       ovf_neg;
  real        x;
  real        y;

  integrator_model tile (
    .x       (x),
    .rst     (rst),
    .word    (word),
    .y       (y),
    .ovf_pos (ovf_pos),
    .ovf_neg (ovf_neg)
  );

  `include "model_settings.svh"

  realtime rise_pos;
  realtime rise_neg;

  always @(posedge ovf_pos) rise_pos = $realtime;
  always @(posedge ovf_neg) rise_neg = $realtime;

  // ---------------------------------------------------------------------------
  // One half: step raised in reset, time from release to the flag
  // ---------------------------------------------------------------------------

  task automatic half(input real drive, input bit positive, output realtime elapsed);
    realtime released;
    int      polls;
    rst = 1'b1;
    x   = drive;
    #(RESET_HOLD);
    rst      = 1'b0;
    released = $realtime;
    polls    = 0;
    while (polls < WAIT_LIMIT && (positive ? ovf_pos : ovf_neg) !== 1'b1) begin
      #1;
      polls++;
    end
    if ((positive ? ovf_pos : ovf_neg) !== 1'b1)
      $fatal(1, "no %s flag within %0d ns", positive ? "positive" : "negative", WAIT_LIMIT);
    if ((positive ? ovf_neg : ovf_pos) === 1'b1)
      $fatal(1, "the wrong flag rose");
    // Let the edge recorders run before the edge time is read
    #0.001;
    elapsed = (positive ? rise_pos : rise_neg) - released;
  endtask

  // ---------------------------------------------------------------------------
  // Trial
  // ---------------------------------------------------------------------------

  realtime time_pos;
  realtime time_neg;
  int      value;

  initial begin
    word = 10'd512;
    if ($value$plusargs("word=%d", value))
      word = value[9:0];
    rst = 1'b1;
    x   = 0.0;
    read_settings();

    half(STEP_DRIVE, 1'b1, time_pos);
    half(-STEP_DRIVE, 1'b0, time_neg);
    $display("word = %0d", word);
    $display("time_pos_ns = %.3f", time_pos);
    $display("time_neg_ns = %.3f", time_neg);
    $finish(0);
  end

endmodule
