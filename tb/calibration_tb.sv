// ============================================================================
// calibration_tb.sv
// Self-checking testbench of the calibration controller
// ============================================================================

`timescale 1ns/1ps

`ifndef RESET_TEST

module calibration_tb;

  // ---------------------------------------------------------------------------
  // Bench constants
  // ---------------------------------------------------------------------------

  localparam int  HOLDOFF_CYCLES = 4096;
  localparam int  RESET_CYCLES   = 600;
  localparam int  TARGET         = 573;
  localparam int  TIMEOUT        = 2047;
  localparam int  COUNT_OFFSET   = 3;
  localparam real PERIOD         = 10e-9;
  localparam real STEP_DRIVE     = 0.5e-6;
  localparam real K_NOMINAL      = 1.68e-13;
  localparam real FULL_SCALE     = 1e-6;
  localparam int  SUPPLY_LAG     = 2400;

  // Ten bits and one retried first trial
  localparam int  SEARCH_LIMIT   = 11 * 2 * (RESET_CYCLES + TIMEOUT + COUNT_OFFSET + 8) + 16;

  // ---------------------------------------------------------------------------
  // Controller, tile model and step driver
  // ---------------------------------------------------------------------------

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic       run;
  logic       swap_flags;
  logic [9:0] word;
  logic       tile_reset;
  logic       step_pos;
  logic       step_neg;
  logic       busy;
  logic       done;
  logic       error;
  logic       tile_pos;
  logic       tile_neg;
  real        x;
  real        y;

  always #5 clk = ~clk;

  calibration_controller #(
    .HOLDOFF_CYCLES (HOLDOFF_CYCLES),
    .RESET_CYCLES   (RESET_CYCLES),
    .TARGET         (TARGET),
    .TIMEOUT        (TIMEOUT),
    .COUNT_OFFSET   (COUNT_OFFSET)
  ) dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (start),
    .run        (run),
    .ovf_pos    (swap_flags ? tile_neg : tile_pos),
    .ovf_neg    (swap_flags ? tile_pos : tile_neg),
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
    .ovf_pos (tile_pos),
    .ovf_neg (tile_neg)
  );

  // ---------------------------------------------------------------------------
  // Check bookkeeping
  // ---------------------------------------------------------------------------

  int failures = 0;

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL  %0.1f ns  %s", $realtime, what);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Case settings, written to the model and kept for the prediction
  // ---------------------------------------------------------------------------

  real k_tau;
  real i_lsb;
  real i_zero;
  real offset;
  real loss;
  real th_pos;
  real th_neg;
  real flag_delay;
  real y0;

  task automatic configure(input real k, input real e, input real g,
                           input real pos, input real neg, input real delay);
    k_tau      = k;
    i_lsb      = 200e-9 / 1024;
    i_zero     = 0.0;
    offset     = e;
    loss       = g;
    th_pos     = pos;
    th_neg     = neg;
    flag_delay = delay;
    y0         = 0.0;
    load_model();
  endtask

  task automatic load_model();
    tile.k_tau          = k_tau;
    tile.i_lsb          = i_lsb;
    tile.i_zero         = i_zero;
    tile.offset         = offset;
    tile.loss           = loss;
    tile.th_pos         = th_pos;
    tile.th_neg         = th_neg;
    tile.flag_delay_pos = flag_delay;
    tile.flag_delay_neg = flag_delay;
    tile.y0             = y0;
  endtask

  // Tuning current held at zero until a number of cycles after the release
  // of rst_n. The monitor restores it, and every lag used here ends while
  // the tile is in reset, where the model's rate has no effect.
  real saved_lsb;
  real saved_zero;
  int  restore_at = -1;

  task automatic tuning_current_late(input int lag);
    saved_lsb  = i_lsb;
    saved_zero = i_zero;
    i_lsb      = 0.0;
    i_zero     = 0.0;
    restore_at = lag;
    load_model();
  endtask

  // ---------------------------------------------------------------------------
  // Closed-form prediction of the counts
  // ---------------------------------------------------------------------------

  // Time from release to threshold for a constant drive, or -1 when the
  // threshold is never reached
  function automatic real threshold_time(input int code, input bit negative);
    real r;
    real u;
    real level;
    real y_inf;
    r     = (i_lsb * code + i_zero) / k_tau;
    u     = (negative ? -STEP_DRIVE : STEP_DRIVE) + offset;
    level = negative ? -th_neg : th_pos;
    if (r <= 0.0)
      return -1.0;
    if (loss == 0.0) begin
      if ((level - y0) / u <= 0.0)
        return -1.0;
      return (level - y0) / (u * r);
    end
    y_inf = u / loss;
    if ((y0 - y_inf) / (level - y_inf) <= 1.0)
      return -1.0;
    return $ln((y0 - y_inf) / (level - y_inf)) / (loss * r);
  endfunction

  // Flag sampled on the first edge after it rises, two synchroniser stages,
  // then COUNT_OFFSET removed
  function automatic int predicted_count(input int code, input bit negative);
    real t;
    int  count;
    t = threshold_time(code, negative);
    if (t < 0.0)
      return TIMEOUT + 1;
    count = $floor((t + flag_delay) / PERIOD) + 3 - COUNT_OFFSET;
    if (count < 0)
      count = 0;
    return count > TIMEOUT ? TIMEOUT + 1 : count;
  endfunction

  // A flag that rises within a picosecond of a clock edge may be sampled on
  // either side of it, so its count is allowed to differ by one.
  function automatic int count_margin(input int code, input bit negative);
    real cycles;
    cycles = (threshold_time(code, negative) + flag_delay) / PERIOD;
    return (cycles - $floor(cycles) < 1e-4 || $ceil(cycles) - cycles < 1e-4) ? 1 : 0;
  endfunction

  task automatic check_count(input int count, input int code, input bit negative);
    int expected;
    int margin;
    expected = predicted_count(code, negative);
    margin   = count_margin(code, negative);
    check(count >= expected - margin && count <= expected + margin,
          $sformatf("word %0d %s count %0d, closed form %0d", code,
                    negative ? "negative" : "positive", count, expected));
  endtask

  function automatic int predicted_sum(input int code);
    return predicted_count(code, 1'b0) + predicted_count(code, 1'b1);
  endfunction

  // The predicted sum falls in steps of one or two counts, so several words
  // can share the smallest error. The best word is taken at the step through
  // the target, on the side nearer to it, and ties go to the lower word.
  function automatic int best_word();
    int code;
    code = 1;
    while (code < 1023 && predicted_sum(code + 1) > TARGET)
      code++;
    if (predicted_sum(code) - TARGET > TARGET - predicted_sum(code + 1))
      code++;
    return code;
  endfunction

  // ---------------------------------------------------------------------------
  // Sequence invariants and half-trial outcomes
  // ---------------------------------------------------------------------------

  logic       last_step_pos = 1'b0;
  logic       last_step_neg = 1'b0;
  logic       last_reset    = 1'b1;
  logic       last_busy     = 1'b0;
  int         held_cycles   = 0;
  int         half_cycles   = 0;
  int         since_reset   = 0;
  int         began_at      = 0;
  bit         retried       = 1'b0;
  logic [9:0] trial_word    = '0;

  // The bit under test is the lowest set bit of the trial word
  task automatic check_decision();
    logic [9:0] probe;
    logic [9:0] expected;
    probe    = trial_word & -trial_word;
    expected = (dut.count_pos + dut.count_neg > TARGET) ? trial_word : trial_word & ~probe;
    expected = expected | (probe >> 1);
    check(word === expected,
          $sformatf("trial %0d with counts %0d + %0d went on to word %0d", trial_word,
                    dut.count_pos, dut.count_neg, word));
  endtask

  // A half ends on its own flag, the other flag or the time-out, and the
  // closed form says which. Only the first time-out of the trial at 512 is
  // retried.
  task automatic check_half_end(input bit negative);
    int    expected;
    int    margin;
    string half;
    expected = predicted_count(trial_word, negative);
    margin   = count_margin(trial_word, negative);
    half     = $sformatf("word %0d %s half", trial_word, negative ? "negative" : "positive");
    if (swap_flags) begin
      check(error === 1'b1 && done === 1'b1 && busy === 1'b0,
            {half, ": wrong flag raised error"});
      check(half_cycles >= expected + COUNT_OFFSET - margin &&
            half_cycles <= expected + COUNT_OFFSET + margin,
            $sformatf("%s: wrong flag after %0d cycles, closed form %0d", half,
                      half_cycles, expected + COUNT_OFFSET));
    end else if (expected > TIMEOUT) begin
      check(half_cycles == TIMEOUT + COUNT_OFFSET,
            $sformatf("%s: timed out after %0d cycles", half, half_cycles));
      if (trial_word == 10'd512 && !retried) begin
        check(busy === 1'b1 && error === 1'b0 && tile_reset === 1'b1 &&
              step_pos === 1'b1 && step_neg === 1'b0 && word === 10'd512,
              {half, ": first time-out retried at 512"});
        retried = 1'b1;
      end else begin
        check(error === 1'b1 && done === 1'b1 && busy === 1'b0 && word === trial_word,
              {half, ": time-out raised error"});
      end
    end else begin
      check(error === 1'b0, {half, ": error without a time-out or wrong flag"});
      check_count(negative ? dut.count_neg : dut.count_pos, trial_word, negative);
      if (negative)
        check_decision();
    end
  endtask

  always @(negedge clk) begin
    if (rst_n === 1'b1) begin
      since_reset++;

      // Step and reset order
      check(!(step_pos && step_neg), "both steps asserted");
      if ((step_pos && !last_step_pos) || (step_neg && !last_step_neg))
        check(tile_reset === 1'b1, "step raised without tile reset");
      if (!busy)
        check(!step_pos && !step_neg, "step asserted outside a search");

      // Hold-off after rst_n
      if (busy && !last_busy) begin
        began_at = since_reset;
        retried  = 1'b0;
        check(since_reset > HOLDOFF_CYCLES,
              $sformatf("search began %0d cycles after rst_n", since_reset));
      end

      // Reset hold length
      if (busy && tile_reset && (step_pos || step_neg))
        held_cycles++;
      if (busy && !tile_reset && last_reset) begin
        check(held_cycles == RESET_CYCLES,
              $sformatf("tile held in reset %0d cycles", held_cycles));
        held_cycles = 0;
        half_cycles = 0;
      end

      // Every completed half against the closed form, before the next
      // trial word is taken
      if (last_busy && !last_reset && (last_step_pos || last_step_neg)) begin
        half_cycles++;
        if (tile_reset || !busy)
          check_half_end(last_step_neg);
      end
      if (step_pos && !last_step_pos)
        trial_word = word;

      // Late tuning current comes up
      if (since_reset == restore_at) begin
        check(tile_reset === 1'b1, "tuning current restored outside reset");
        i_lsb      = saved_lsb;
        i_zero     = saved_zero;
        restore_at = -1;
        load_model();
      end
    end else begin
      since_reset = 0;
      held_cycles = 0;
    end
    last_step_pos = step_pos;
    last_step_neg = step_neg;
    last_reset    = tile_reset;
    last_busy     = busy;
  end

  // ---------------------------------------------------------------------------
  // Search runner
  // ---------------------------------------------------------------------------

  // rst_n is released between edges to keep it clear of the monitor
  task automatic power_up();
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    check(tile_reset === 1'b1, "tile reset during rst_n");
    check(word === 10'd512, "word 512 during rst_n");
    check(busy === 1'b0 && done === 1'b0 && error === 1'b0,
          "busy, done and error low during rst_n");
    #2 rst_n = 1'b1;
  endtask

  task automatic wait_done(output bit finished);
    int cycles;
    cycles   = 0;
    finished = 1'b0;
    while (cycles < HOLDOFF_CYCLES + SEARCH_LIMIT && !finished) begin
      @(negedge clk);
      cycles++;
      finished = (done === 1'b1);
    end
    check(finished, "search finished within its limit");
  endtask

  // Cycles are counted from the edge that takes the start, two cycles of
  // synchroniser after the pulse
  task automatic search(output bit finished, output int cycles);
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (2) @(negedge clk);
    check(busy === 1'b1 && done === 1'b0 && error === 1'b0,
          "busy, done and error after start");
    cycles   = 0;
    finished = 1'b0;
    while (cycles < SEARCH_LIMIT && !finished) begin
      @(negedge clk);
      cycles++;
      finished = (done === 1'b1);
    end
    check(finished, $sformatf("search finished within %0d cycles", SEARCH_LIMIT));
  endtask

  task automatic check_idle(input string name);
    check(busy === 1'b0, {name, ": busy low"});
    check(step_pos === 1'b0 && step_neg === 1'b0, {name, ": steps low"});
    check(tile_reset === !run, {name, ": tile reset follows run"});
  endtask

  // The best word is taken after the search, once a late tuning current
  // has come up
  task automatic check_result(input string name, input bit finished, input bit expect_retry);
    int    best;
    string note;
    best = best_word();
    note = retried ? "  retried" : "";
    $display("%-12s word %4d  best %4d  final counts %4d %4d  predicted %4d %4d%s",
             name, word, best, dut.count_pos, dut.count_neg,
             predicted_count(word | 10'd1, 1'b0), predicted_count(word | 10'd1, 1'b1), note);
    check(finished && error === 1'b0, {name, ": search without error"});
    check(retried == expect_retry,
          $sformatf("%s: first trial retried %0d, expected %0d", name, retried, expect_retry));
    check(word >= best - 1 && word <= best + 1,
          $sformatf("%s: word %0d against best %0d", name, word, best));
    @(negedge clk);
    check_idle(name);
  endtask

  task automatic run_case(input string name);
    bit finished;
    int cycles;
    search(finished, cycles);
    check_result(name, finished, 1'b0);
  endtask

  task automatic run_failing_case(input string name, input int expected_cycles,
                                  input logic [9:0] expected_word);
    bit    finished;
    int    cycles;
    string note;
    search(finished, cycles);
    note = retried ? "  retried" : "";
    $display("%-12s word %4d  error %b  after %0d cycles%s", name, word, error, cycles, note);
    check(finished && error === 1'b1, {name, ": error raised"});
    check(cycles >= expected_cycles - 1 && cycles <= expected_cycles + 1,
          $sformatf("%s: stopped after %0d cycles, expected %0d", name, cycles,
                    expected_cycles));
    check(word === expected_word,
          $sformatf("%s: word %0d left, failed trial %0d", name, word, expected_word));
    @(negedge clk);
    check_idle(name);
    repeat (RESET_CYCLES + 10) @(negedge clk);
    check(word === expected_word && done === 1'b1 && error === 1'b1,
          {name, ": search stays stopped"});
    check_idle(name);
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    bit finished;
    int first_trial;
    int retry_lag;

    start      = 1'b0;
    run        = 1'b0;
    swap_flags = 1'b0;

    // Power-up with the tuning current late by 24 us, as after the supply
    // ramp, and a start inside the hold-off
    configure(K_NOMINAL, 0.0, 0.0, 0.9e-6, 0.9e-6, 20e-9);
    tuning_current_late(SUPPLY_LAG);
    power_up();
    repeat (3) @(negedge clk);
    check(word === 10'd512, "power-up: word 512");
    check(tile_reset === 1'b1, "power-up: tile reset while run is low");
    check(step_pos === 1'b0 && step_neg === 1'b0, "power-up: steps low");
    check(busy === 1'b0 && done === 1'b0 && error === 1'b0,
          "power-up: busy, done and error low");
    run = 1'b1;
    repeat (2) @(negedge clk);
    check(tile_reset === 1'b0, "power-up: tile released by run");
    run = 1'b0;
    repeat (2) @(negedge clk);
    check(tile_reset === 1'b1, "power-up: tile reset by run low");

    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    wait_done(finished);
    check(began_at == HOLDOFF_CYCLES + 1,
          $sformatf("hold-off: held start began %0d cycles after rst_n, expected %0d",
                    began_at, HOLDOFF_CYCLES + 1));
    check_result("first run", finished, 1'b0);

    // Done held, tile follows run
    run = 1'b1;
    repeat (2) @(negedge clk);
    check_idle("run high after done");
    check(done === 1'b1, "done held after the search");
    run = 1'b0;
    repeat (2) @(negedge clk);
    check_idle("run low after done");

    // Parameter sets
    configure(K_NOMINAL, 0.0, 0.0, 0.9e-6, 0.9e-6, 20e-9);
    run_case("nominal");
    configure(0.8 * K_NOMINAL, 0.0, 0.0, 0.9e-6, 0.9e-6, 20e-9);
    run_case("tau 0.8x");
    configure(1.4 * K_NOMINAL, 0.0, 0.0, 0.9e-6, 0.9e-6, 20e-9);
    run_case("tau 1.4x");
    configure(K_NOMINAL, 0.05 * FULL_SCALE, 0.0, 0.9e-6, 0.9e-6, 20e-9);
    run_case("offset +5%");
    configure(1.2 * K_NOMINAL, -0.05 * FULL_SCALE, 0.0, 0.9e-6, 0.9e-6, 20e-9);
    run_case("offset -5%");
    configure(K_NOMINAL, 0.0, 0.0, 0.909e-6, 0.891e-6, 20e-9);
    run_case("thresholds");
    configure(0.9 * K_NOMINAL, 0.0, 0.01, 0.9e-6, 0.9e-6, 20e-9);
    run_case("loss 0.01");
    configure(K_NOMINAL, 0.0, 0.0, 0.9e-6, 0.9e-6, 60e-9);
    run_case("delay 60 ns");

    run = 1'b1;
    configure(1.1 * K_NOMINAL, -0.05 * FULL_SCALE, 0.01, 0.891e-6, 0.909e-6, 40e-9);
    i_zero = 2e-9;
    y0     = 0.02e-6;
    load_model();
    run_case("combined");
    run = 1'b0;

    // Tuning current later than the hold-off, so the first half times out,
    // with start held high through the release of rst_n. The current comes
    // up in the middle of the retry's reset hold.
    configure(K_NOMINAL, 0.0, 0.0, 0.9e-6, 0.9e-6, 20e-9);
    retry_lag = HOLDOFF_CYCLES + 1 + RESET_CYCLES + TIMEOUT + COUNT_OFFSET + RESET_CYCLES / 2;
    tuning_current_late(retry_lag);
    start = 1'b1;
    power_up();
    repeat (20) @(negedge clk);
    start = 1'b0;
    wait_done(finished);
    check(began_at == HOLDOFF_CYCLES + 1,
          $sformatf("late current: search began %0d cycles after rst_n", began_at));
    check_result("late current", finished, 1'b1);

    // Time-outs and a wrong flag
    configure(10.0 * K_NOMINAL, 0.0, 0.0, 0.9e-6, 0.9e-6, 20e-9);
    run_failing_case("slow tile", 2 * (RESET_CYCLES + TIMEOUT + COUNT_OFFSET), 10'd512);
    configure(K_NOMINAL, STEP_DRIVE, 0.0, 0.9e-6, 0.9e-6, 20e-9);
    run_failing_case("no negative", 2 * (2 * RESET_CYCLES + predicted_count(512, 1'b0)
                                         + TIMEOUT + 2 * COUNT_OFFSET), 10'd512);
    configure(K_NOMINAL, 0.0, 0.0, 0.9e-6, 0.9e-6, 20e-9);
    swap_flags = 1'b1;
    run_failing_case("wrong flag", RESET_CYCLES + predicted_count(512, 1'b0) + COUNT_OFFSET,
                     10'd512);
    swap_flags = 1'b0;

    // No tuning current below word 307, so the trial at 256 times out and
    // is not retried
    configure(0.3 * K_NOMINAL, 0.0, 0.0, 0.9e-6, 0.9e-6, 20e-9);
    i_zero = -60e-9;
    load_model();
    first_trial = 2 * RESET_CYCLES + predicted_sum(512) + 2 * COUNT_OFFSET;
    run_failing_case("low words", first_trial + RESET_CYCLES + TIMEOUT + COUNT_OFFSET, 10'd256);

    // Recovery after an error
    configure(K_NOMINAL, 0.0, 0.0, 0.9e-6, 0.9e-6, 20e-9);
    run_case("recovery");

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule

`else

module reset_tb;

  // ---------------------------------------------------------------------------
  // Controller with unknown inputs through reset
  // ---------------------------------------------------------------------------

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic       run;
  logic       ovf_pos;
  logic       ovf_neg;
  logic [9:0] word;
  logic       tile_reset;
  logic       step_pos;
  logic       step_neg;
  logic       busy;
  logic       done;
  logic       error;

  always #5 clk = ~clk;

  calibration_controller dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (start),
    .run        (run),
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

  // ---------------------------------------------------------------------------
  // Unknown output tally
  // ---------------------------------------------------------------------------

  logic [6:0] unknown = '0;

  task automatic sample();
    unknown |= {$isunknown(word), $isunknown(tile_reset), $isunknown(step_pos),
                $isunknown(step_neg), $isunknown(busy), $isunknown(done),
                $isunknown(error)};
  endtask

  int seed = 1;

  initial begin
    rst_n   = 1'b0;
    start   = 1'bx;
    run     = 1'bx;
    ovf_pos = 1'bx;
    ovf_neg = 1'bx;

    // Inside reset
    repeat (4) begin
      @(negedge clk);
      sample();
    end

    // Released with random inputs, past the hold-off and into the search
    rst_n = 1'b1;
    repeat (dut.HOLDOFF_CYCLES + 4 * dut.RESET_CYCLES) begin
      {start, run, ovf_pos, ovf_neg} = $random(seed);
      @(negedge clk);
      sample();
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

endmodule

`endif
