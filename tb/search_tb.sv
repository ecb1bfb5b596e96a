// ============================================================================
// search_tb.sv
// One calibration search with tile settings from plusargs
// ============================================================================

`timescale 1ns/1ps

// The controller keeps its own parameters, as on the chip.
module search_tb;

  localparam real STEP_DRIVE = 0.5e-6;

  // ---------------------------------------------------------------------------
  // Controller, tile model and step driver
  // ---------------------------------------------------------------------------

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic [9:0] word;
  logic       tile_reset;
  logic       step_pos;
  logic       step_neg;
  logic       busy;
  logic       done;
  logic       error;
  logic       ovf_pos;
  logic       ovf_neg;
  real        x;
  real        y;

  always #5 clk = ~clk;

  calibration_controller dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (start),
    .run        (1'b0),
    .ovf_pos    (ovf_pos),
    .ovf_neg    (ovf_neg),
    .word       (word),
    .tile_reset (tile_reset),
    .step_pos   (step_pos),
    .step_neg   (step_neg),
    .busy       (busy),
    .done       (done),
    .error      (error)
  );

  assign x = STEP_DRIVE * (real'(step_pos) - real'(step_neg));

  integrator_model tile (
    .x       (x),
    .rst     (tile_reset),
    .word    (word),
    .y       (y),
    .ovf_pos (ovf_pos),
    .ovf_neg (ovf_neg)
  );

  // ---------------------------------------------------------------------------
  // Plusarg settings
  // ---------------------------------------------------------------------------

  `include "model_settings.svh"

  // ---------------------------------------------------------------------------
  // Search
  // ---------------------------------------------------------------------------

  int cycles;
  int search_limit;

  // The start falls inside the hold-off, so the search begins when the
  // hold-off ends. The limit covers ten bits and one retried first trial.
  initial begin
    search_limit = dut.HOLDOFF_CYCLES + 11 * 2 * (dut.RESET_CYCLES + dut.TIMEOUT + 32) + 16;
    rst_n = 1'b0;
    start = 1'b0;
    read_settings();
    $display("k_tau = %g  i_lsb = %g  i_zero = %g  offset = %g  loss = %g",
             tile.k_tau, tile.i_lsb, tile.i_zero, tile.offset, tile.loss);
    $display("th_pos = %g  th_neg = %g  flag_delay = %g %g  y_sat = %g  y0 = %g",
             tile.th_pos, tile.th_neg, tile.flag_delay_pos, tile.flag_delay_neg, tile.y_sat, tile.y0);
    $display("count_offset = %0d  target = %0d", dut.COUNT_OFFSET, dut.TARGET);

    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;

    cycles = 0;
    while (cycles < search_limit && done !== 1'b1) begin
      @(negedge clk);
      cycles++;
    end
    if (done !== 1'b1)
      $fatal(1, "search did not finish within %0d cycles", search_limit);

    $display("word = %0d", word);
    $display("error = %0d", error);
    $display("count_pos = %0d", dut.count_pos);
    $display("count_neg = %0d", dut.count_neg);
    $finish(0);
  end

endmodule
