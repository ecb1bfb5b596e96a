// ============================================================================
// integrator_model.sv
// Real-number model of the current-mode integrator tile
// ============================================================================

`timescale 1ns/1ps

// Law of the tile, for the half of the output that y lies in (h = pos for
// y >= 0, neg below):
//
//   dy/dt = (x + e - g*y - q_h*y*|y|/FS) / (m_h * tau(word))
//   tau(word) = k_tau / (i_lsb * sum_k word[k] * 2^k * (1 + bit_error[k]) + i_zero)
//
// y is clamped at +-y_sat. In reset y sits at y0 + reset_gain*x. After the
// release y holds for lag_h and then follows the law. Each flag rises
// flag_delay_h + flag_slope_h/(m_h*tau) after y crosses its static threshold;
// a negative delay raises it ahead of the crossing.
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

  localparam real FULL_SCALE = 1e-6;     // A
  localparam real STEP       = 5.0;      // ns
  localparam real SECOND     = 1e9;      // time units per second

  // ---------------------------------------------------------------------------
  // Settings
  // ---------------------------------------------------------------------------

  // A testbench may overwrite these by hierarchical assignment before a run.
  real k_tau           = K_TAU;
  real i_lsb           = I_LSB;
  real bit_error [10];
  real i_zero          = I_ZERO;
  real offset          = OFFSET;
  real loss            = LOSS;
  real bend_pos        = 0.0;
  real bend_neg        = 0.0;
  real scale_pos       = 1.0;
  real scale_neg       = 1.0;
  real lag_pos         = 0.0;
  real lag_neg         = 0.0;
  real th_pos          = TH_POS;
  real th_neg          = TH_NEG;
  real hyst_pos        = 0.0;
  real hyst_neg        = 0.0;
  real flag_delay_pos  = FLAG_DELAY;
  real flag_delay_neg  = FLAG_DELAY;
  real flag_slope_pos  = 0.0;
  real flag_slope_neg  = 0.0;
  real y_sat           = Y_SAT;
  real y0              = Y0;
  real reset_gain      = 0.0;

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------

  real        x_held;
  logic       rst_held;
  logic [9:0] word_held;
  realtime    t_last;
  realtime    t_release;
  logic       armed_pos;
  logic       armed_neg;
  int         pos_ticket;
  int         neg_ticket;

  initial begin
    for (int k = 0; k < 10; k++)
      bit_error[k] = 0.0;
    y          = 0.0;
    x_held     = 0.0;
    rst_held   = 1'b1;
    word_held  = '0;
    t_last     = 0.0;
    t_release  = 0.0;
    armed_pos  = 1'b0;
    armed_neg  = 1'b0;
    pos_ticket = 0;
    neg_ticket = 0;
    ovf_pos    = 1'b0;
    ovf_neg    = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Tuning law
  // ---------------------------------------------------------------------------

  function automatic real tuning_current(input logic [9:0] code);
    real current;
    current = i_zero;
    for (int k = 0; k < 10; k++)
      if (code[k])
        current += i_lsb * (2.0 ** k) * (1.0 + bit_error[k]);
    return current;
  endfunction

  // 1/tau in 1/s
  function automatic real rate(input logic [9:0] code);
    return tuning_current(code) / k_tau;
  endfunction

  // ---------------------------------------------------------------------------
  // Rate law of each half
  // ---------------------------------------------------------------------------

  function automatic real slope(input real y_now, input real u, input real r);
    if (y_now >= 0.0)
      return (u - loss * y_now - bend_pos * y_now * y_now / FULL_SCALE) * r / scale_pos;
    else
      return (u - loss * y_now + bend_neg * y_now * y_now / FULL_SCALE) * r / scale_neg;
  endfunction

  function automatic real clamp(input real value);
    if (value >  y_sat) return  y_sat;
    if (value < -y_sat) return -y_sat;
    return value;
  endfunction

  // Fourth-order Runge-Kutta over dt seconds, in steps of at most 1 ns
  function automatic real integrate(input real y_start, input real u, input real r,
                                    input real dt);
    real y_now;
    real h;
    real k1, k2, k3, k4;
    int  steps;
    y_now = y_start;
    steps = $rtoi($ceil(dt * SECOND / STEP - 1e-9));
    if (steps < 1)
      steps = 1;
    h = dt / steps;
    repeat (steps) begin
      k1    = slope(y_now, u, r);
      k2    = slope(y_now + 0.5 * h * k1, u, r);
      k3    = slope(y_now + 0.5 * h * k2, u, r);
      k4    = slope(y_now + h * k3, u, r);
      y_now = clamp(y_now + h / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4));
    end
    return y_now;
  endfunction

  function automatic real flag_delay(input bit negative, input real r);
    if (negative)
      return flag_delay_neg + flag_slope_neg * r / scale_neg;
    return flag_delay_pos + flag_slope_pos * r / scale_pos;
  endfunction

  // ---------------------------------------------------------------------------
  // Delayed flag rise
  // ---------------------------------------------------------------------------

  // Each arming schedules its own rise at an absolute time. Disarming bumps
  // the ticket, which voids every rise still pending.
  task automatic raise_pos_at(input realtime when);
    int ticket;
    ticket = pos_ticket;
    fork
      begin
        #(when > $realtime ? when - $realtime : 0.0);
        if (pos_ticket == ticket && armed_pos)
          ovf_pos = 1'b1;
      end
    join_none
  endtask

  task automatic raise_neg_at(input realtime when);
    int ticket;
    ticket = neg_ticket;
    fork
      begin
        #(when > $realtime ? when - $realtime : 0.0);
        if (neg_ticket == ticket && armed_neg)
          ovf_neg = 1'b1;
      end
    join_none
  endtask

  // Crossing time of a level inside the last step, or ahead of it on the
  // present slope, in time units
  function automatic realtime crossing(input real y_before, input real y_after,
                                       input real level, input realtime t_before,
                                       input realtime t_after, input real rise);
    if (y_before != y_after && (y_after - level) * (y_before - level) <= 0.0)
      return t_before + (t_after - t_before) * (level - y_before) / (y_after - y_before);
    if (rise == 0.0)
      return t_after;
    return t_after + (level - y_after) / rise * SECOND;
  endfunction

  // Arm a flag once its rise time, the crossing plus the delay, falls
  // within the next step
  task automatic check_flags(input real y_before, input realtime t_before,
                             input real u, input real r);
    realtime now;
    real     rise;
    real     delay;
    realtime when;
    now  = $realtime;
    rise = rst_held ? 0.0 : slope(y, u, r);

    if (!armed_pos && (y >= th_pos || rise > 0.0)) begin
      delay = flag_delay(1'b0, r);
      when  = crossing(y_before, y, th_pos, t_before, now, rise) + delay * SECOND;
      if (y >= th_pos || when <= now + STEP) begin
        armed_pos  = 1'b1;
        pos_ticket = pos_ticket + 1;
        raise_pos_at(when);
      end
    end

    if (!armed_neg && (y <= -th_neg || rise < 0.0)) begin
      delay = flag_delay(1'b1, r);
      when  = crossing(y_before, y, -th_neg, t_before, now, rise) + delay * SECOND;
      if (y <= -th_neg || when <= now + STEP) begin
        armed_neg  = 1'b1;
        neg_ticket = neg_ticket + 1;
        raise_neg_at(when);
      end
    end
  endtask

  // A flag falls at once when y is back inside its release level, the
  // threshold less the hysteresis, and not on its way out through the
  // threshold within the flag's lead
  function automatic bit heading_out(input real level, input real rise, input real delay);
    if (rise == 0.0 || (level - y) / rise < 0.0)
      return 1'b0;
    return (level - y) / rise * SECOND < -delay * SECOND + 2.0 * STEP;
  endfunction

  task automatic release_flags(input real u, input real r);
    real rise;
    rise = rst_held ? 0.0 : slope(y, u, r);
    if (armed_pos && y < th_pos - hyst_pos && !heading_out(th_pos, rise, flag_delay(1'b0, r))) begin
      armed_pos  = 1'b0;
      pos_ticket = pos_ticket + 1;
      ovf_pos    = 1'b0;
    end
    if (armed_neg && y > -(th_neg - hyst_neg) && !heading_out(-th_neg, rise, flag_delay(1'b1, r))) begin
      armed_neg  = 1'b0;
      neg_ticket = neg_ticket + 1;
      ovf_neg    = 1'b0;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Advance to the present under the inputs held since the last update
  // ---------------------------------------------------------------------------

  function automatic real drive();
    return x_held + offset;
  endfunction

  function automatic real lag_of(input real y_now);
    return y_now >= 0.0 ? lag_pos : lag_neg;
  endfunction

  task automatic advance();
    realtime now;
    realtime from;
    real     y_before;
    real     r;

    now = $realtime;
    if (now <= t_last)
      return;
    y_before = y;
    r        = rate(word_held);

    // Reset holds y; after the release y waits out the start lag
    if (rst_held) begin
      y = clamp(y0 + reset_gain * x_held);
    end else if (r > 0.0) begin
      from = t_release + lag_of(drive()) * SECOND;
      if (from < t_last)
        from = t_last;
      if (now > from)
        y = integrate(y, drive(), r, (now - from) / SECOND);
    end

    check_flags(y_before, t_last, drive(), r);
    t_last = now;
  endtask

  // ---------------------------------------------------------------------------
  // Input changes and the fixed step
  // ---------------------------------------------------------------------------

  always @(x, rst, word) begin
    advance();
    if (rst_held && rst === 1'b0) begin
      t_release = $realtime;

      // A negative lag starts the ramp ahead of the release
      if (lag_of(x + offset) < 0.0 && rate(word) > 0.0)
        y = integrate(y, x + offset, rate(word), -lag_of(x + offset));
    end
    x_held    = x;
    rst_held  = (rst !== 1'b0);
    word_held = word;
    if (rst_held)
      y = clamp(y0 + reset_gain * x_held);
    release_flags(drive(), rate(word_held));
  end

  always begin
    #(STEP);
    advance();
    release_flags(drive(), rate(word_held));
  end

endmodule
