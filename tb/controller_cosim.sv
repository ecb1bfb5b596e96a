// ============================================================================
// controller_cosim.sv
// Calibration controller wrapper for ngspice d_cosim
// ============================================================================

`timescale 1ns/1ps

module controller_cosim (
  input  wire [5:0]  control,
  output wire [15:0] status
);

  // d_cosim maps the first node of a vector to its most significant bit.
  // control = {rst_n, start, run, ovf_pos, ovf_neg, clk}
  // status  = {word[9:0], tile_reset, step_pos, step_neg, busy, done, error}

  wire [9:0] word;
  wire       tile_reset;
  wire       step_pos;
  wire       step_neg;
  wire       busy;
  wire       done;
  wire       error;

  // The bench's supply is up from time zero and the tile sits in reset for
  // 10 us before the start, so the hold-off that covers the DAC's start
  // after a supply ramp is cut to 16 cycles here.
  calibration_controller #(
    .HOLDOFF_CYCLES (16)
  ) core (
    .clk        (control[0]),
    .rst_n      (control[5]),
    .start      (control[4]),
    .run        (control[3]),
    .ovf_pos    (control[2]),
    .ovf_neg    (control[1]),
    .word       (word),
    .tile_reset (tile_reset),
    .step_pos   (step_pos),
    .step_neg   (step_neg),
    .busy       (busy),
    .done       (done),
    .error      (error)
  );

  assign status = {word, tile_reset, step_pos, step_neg, busy, done, error};

endmodule
