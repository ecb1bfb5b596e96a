// ============================================================================
// model_settings.svh
// Tile model settings read from plusargs
// ============================================================================

// Included inside a testbench module whose integrator_model instance is
// named tile.

// A setting that is given but does not parse as a number stops the run.
task automatic take(input string name, inout real value);
  string text;
  if ($value$plusargs({name, "=%s"}, text)) begin
    if ($sscanf(text, "%f", value) != 1)
      $fatal(1, "+%s=%s is not a number", name, text);
  end
endtask

task automatic read_settings();
  take("k_tau",      tile.k_tau);
  take("i_lsb",      tile.i_lsb);
  take("i_zero",     tile.i_zero);
  take("offset",     tile.offset);
  take("loss",       tile.loss);
  take("th_pos",     tile.th_pos);
  take("th_neg",     tile.th_neg);
  take("flag_delay", tile.flag_delay);
  take("y_sat",      tile.y_sat);
  take("y0",         tile.y0);
endtask
