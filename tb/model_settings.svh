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
  real value;
  take("k_tau",          tile.k_tau);
  take("i_lsb",          tile.i_lsb);
  take("i_zero",         tile.i_zero);
  take("offset",         tile.offset);
  take("loss",           tile.loss);
  take("bend_pos",       tile.bend_pos);
  take("bend_neg",       tile.bend_neg);
  take("scale_pos",      tile.scale_pos);
  take("scale_neg",      tile.scale_neg);
  take("lag_pos",        tile.lag_pos);
  take("lag_neg",        tile.lag_neg);
  take("th_pos",         tile.th_pos);
  take("th_neg",         tile.th_neg);
  take("hyst_pos",       tile.hyst_pos);
  take("hyst_neg",       tile.hyst_neg);
  take("flag_delay_pos", tile.flag_delay_pos);
  take("flag_delay_neg", tile.flag_delay_neg);
  take("flag_slope_pos", tile.flag_slope_pos);
  take("flag_slope_neg", tile.flag_slope_neg);
  take("y_sat",          tile.y_sat);
  take("y0",             tile.y0);
  take("reset_gain",     tile.reset_gain);

  // Icarus cannot pass an array element to an inout argument
  for (int k = 0; k < 10; k++) begin
    value = tile.bit_error[k];
    take($sformatf("bit_error%0d", k), value);
    tile.bit_error[k] = value;
  end
endtask
