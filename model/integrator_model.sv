// ============================================================================
// integrator_model.sv
// Real-number model of the current-mode integrator tile
// ============================================================================

`timescale 1ns/1ps

module integrator_model #(
  parameter real K_TAU      = 1.68e-13,
  parameter real I_LSB      = 200e-9 / 1024,
  parameter real I_ZERO     = 0.0,
  parameter real OFFSET     = 0.0,
  parameter real LOSS       = 0.0,
  parameter real TH_POS     = 0.9e-6,
  parameter real TH_NEG     = 0.9e-6,
  parameter real FLAG_DELAY = 20e-9,
  parameter real Y_SAT      = 1.1e-6,
  parameter real Y0         = 0.0
) (
  input  real        x,
  input  logic       rst,
  input  logic [9:0] word,
  output real        y,
  output logic       ovf_pos,
  output logic       ovf_neg
);

  // ---------------------------------------------------------------------------
  // Settings
  // ---------------------------------------------------------------------------

  // A testbench may overwrite these by hierarchical assignment before a run.
  real k_tau      = K_TAU;
  real i_lsb      = I_LSB;
  real i_zero     = I_ZERO;
  real offset     = OFFSET;
  real loss       = LOSS;
  real th_pos     = TH_POS;
  real th_neg     = TH_NEG;
  real flag_delay = FLAG_DELAY;
  real y_sat      = Y_SAT;
  real y0         = Y0;

  // The state is advanced every 1 ns and at every input change with the
  // exact solution for the held input, and threshold crossings are solved
  // inside the step. The 1 ns step therefore sets only the resolution of y,
  // not the accuracy of the time to overflow.
  localparam real STEP   = 1.0;      // ns
  localparam real SECOND = 1e9;      // time units per second

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------

  real        x_held;
  logic       rst_held;
  logic [9:0] word_held;
  realtime    t_last;
  logic       above_pos;
  logic       above_neg;
  int         pos_crossing;
  int         neg_crossing;

  initial begin
    y            = 0.0;
    x_held       = 0.0;
    rst_held     = 1'b1;
    word_held    = '0;
    t_last       = 0.0;
    above_pos    = 1'b0;
    above_neg    = 1'b0;
    pos_crossing = 0;
    neg_crossing = 0;
    ovf_pos      = 1'b0;
    ovf_neg      = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Tile law dy/dt = (u - g*y) / tau with u = x + e
  // ---------------------------------------------------------------------------

  // 1/tau(word) = (I_LSB*word + I_ZERO) / K_TAU
  function automatic real rate(input logic [9:0] code);
    return (i_lsb * code + i_zero) / k_tau;
  endfunction

  // Exact solution over dt seconds for a constant drive u
  function automatic real settle(input real y_start, input real u,
                                 input real r, input real dt);
    real y_inf;
    if (loss == 0.0)
      return y_start + u * r * dt;
    y_inf = u / loss;
    return y_inf + (y_start - y_inf) * $exp(-loss * r * dt);
  endfunction

  // Time in seconds for the same solution to go from y_start to level
  function automatic real time_to(input real y_start, input real level,
                                  input real u, input real r);
    real y_inf;
    if (loss == 0.0)
      return (level - y_start) / (u * r);
    y_inf = u / loss;
    return $ln((y_start - y_inf) / (level - y_inf)) / (loss * r);
  endfunction

  // ---------------------------------------------------------------------------
  // Delayed flag rise
  // ---------------------------------------------------------------------------

  // Each crossing schedules its own rise. A fall bumps the crossing number,
  // which voids every rise still pending.
  task automatic raise_pos_after(input real delay);
    int ticket;
    ticket = pos_crossing;
    fork
      begin
        #((delay > 0.0 ? delay : 0.0) * SECOND);
        if (pos_crossing == ticket && above_pos)
          ovf_pos = 1'b1;
      end
    join_none
  endtask

  task automatic raise_neg_after(input real delay);
    int ticket;
    ticket = neg_crossing;
    fork
      begin
        #((delay > 0.0 ? delay : 0.0) * SECOND);
        if (neg_crossing == ticket && above_neg)
          ovf_neg = 1'b1;
      end
    join_none
  endtask

  // ---------------------------------------------------------------------------
  // Advance to the present under the inputs held since the last update
  // ---------------------------------------------------------------------------

  task automatic advance();
    realtime now;
    real     dt;
    real     u;
    real     r;
    real     y_next;
    real     t_cross;

    now = $realtime;
    dt  = (now - t_last) / SECOND;
    if (dt <= 0.0)
      return;

    // Integrate or hold the reset residual
    u = x_held + offset;
    r = rate(word_held);
    if (rst_held)
      y_next = y0;
    else if (r > 0.0)
      y_next = settle(y, u, r, dt);
    else
      y_next = y;
    if (y_next >  y_sat) y_next =  y_sat;
    if (y_next < -y_sat) y_next = -y_sat;

    // Positive threshold, crossing time solved within the step
    if (!above_pos && y_next >= th_pos) begin
      above_pos    = 1'b1;
      pos_crossing = pos_crossing + 1;
      t_cross      = (y < th_pos && !rst_held) ? time_to(y, th_pos, u, r) : dt;
      raise_pos_after(t_cross - dt + flag_delay);
    end

    // Negative threshold
    if (!above_neg && y_next <= -th_neg) begin
      above_neg    = 1'b1;
      neg_crossing = neg_crossing + 1;
      t_cross      = (y > -th_neg && !rst_held) ? time_to(y, -th_neg, u, r) : dt;
      raise_neg_after(t_cross - dt + flag_delay);
    end

    y      = y_next;
    t_last = now;
  endtask

  // Flags fall at once when y returns inside the thresholds
  task automatic release_flags();
    if (above_pos && y < th_pos) begin
      above_pos    = 1'b0;
      pos_crossing = pos_crossing + 1;
      ovf_pos      = 1'b0;
    end
    if (above_neg && y > -th_neg) begin
      above_neg    = 1'b0;
      neg_crossing = neg_crossing + 1;
      ovf_neg      = 1'b0;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Input changes and the fixed step
  // ---------------------------------------------------------------------------

  always @(x, rst, word) begin
    advance();
    x_held    = x;
    rst_held  = (rst !== 1'b0);
    word_held = word;
    if (rst_held)
      y = y0;
    release_flags();
  end

  always begin
    #(STEP);
    advance();
    release_flags();
  end

endmodule
