// =============================================================================
// model_params.sv : parameter file reader for the block models
// =============================================================================

`timescale 1ps/1fs

package model_params;

  real   table_value [string];
  string table_file;
  bit    loaded = 0;

  // ---------------------------------------------------------------------------
  // File
  // ---------------------------------------------------------------------------

  function automatic void load();
    int    handle;
    int    line_number;
    int    fields;
    string line;
    string name;
    string word;
    string trailing;
    real   value;

    if (loaded) return;
    if (!$value$plusargs("params=%s", table_file))
      $fatal(1, "model_params: no +params=FILE given");
    handle = $fopen(table_file, "r");
    if (handle == 0)
      $fatal(1, "model_params: cannot open %s", table_file);

    line_number = 0;
    while ($fgets(line, handle) > 0) begin
      line_number++;
      name     = "";
      word     = "";
      trailing = "";
      fields   = $sscanf(line, "%s", name);
      if (fields <= 0 || name.len() == 0 || name.getc(0) == "#") continue;

      // The simulator's $sscanf gives -1, not a short count, when a line runs out early
      fields = $sscanf(line, "%s %f", name, value);
      if ($sscanf(line, "%s %s %s", name, word, trailing) == 3) fields = 3;
      if (fields != 2)
        $fatal(1, "model_params: %s line %0d is not one name and one value", table_file, line_number);
      if (table_value.exists(name))
        $fatal(1, "model_params: %s line %0d repeats %s", table_file, line_number, name);
      table_value[name] = value;
    end
    $fclose(handle);
    loaded = 1;
  endfunction

  // ---------------------------------------------------------------------------
  // Look-ups
  // ---------------------------------------------------------------------------

  function automatic real get(string name);
    load();
    if (!table_value.exists(name))
      $fatal(1, "model_params: %s holds no %s", table_file, name);
    return table_value[name];
  endfunction

  function automatic real indexed(string stem, int index);
    return get($sformatf("%s_%0d", stem, index));
  endfunction

  function automatic int grid_points();
    real points;
    points = get("nv");
    if (points != $floor(points) || points < 5 || points > 16)
      $fatal(1, "model_params: nv = %g, expected an integer from 5 to 16", points);
    return int'(points);
  endfunction

  // ---------------------------------------------------------------------------
  // VCTRL grid
  // ---------------------------------------------------------------------------

  real vctrl_grid [16];
  int  grid_size = 0;

  function automatic void load_grid();
    if (grid_size > 0) return;
    grid_size = grid_points();
    for (int k = 0; k < grid_size; k++) begin
      vctrl_grid[k] = indexed("vctrl", k);
      if (k > 0 && vctrl_grid[k] <= vctrl_grid[k-1])
        $fatal(1, "model_params: vctrl_%0d = %g does not rise", k, vctrl_grid[k]);
    end
    if (vctrl_grid[0] > 0.45 || vctrl_grid[grid_size-1] < 1.35)
      $fatal(1, "model_params: VCTRL grid %g to %g V does not cover 0.45 to 1.35 V",
             vctrl_grid[0], vctrl_grid[grid_size-1]);
  endfunction

  function automatic bit on_grid(real volts);
    load_grid();
    return volts >= vctrl_grid[0] && volts <= vctrl_grid[grid_size-1];
  endfunction

  // Piecewise linear in VCTRL, extended off the grid along the end segments
  function automatic real along_grid(real volts, real values [16]);
    int k;
    load_grid();
    k = 0;
    while (k < grid_size - 2 && volts > vctrl_grid[k+1]) k++;
    return values[k] + (values[k+1] - values[k]) * (volts - vctrl_grid[k]) / (vctrl_grid[k+1] - vctrl_grid[k]);
  endfunction

  function automatic real clamped_to_grid(real volts);
    load_grid();
    if (volts < vctrl_grid[0])           return vctrl_grid[0];
    if (volts > vctrl_grid[grid_size-1]) return vctrl_grid[grid_size-1];
    return volts;
  endfunction

  function automatic real slope_along_grid(real volts, real values [16]);
    int k;
    load_grid();
    k = 0;
    while (k < grid_size - 2 && volts > vctrl_grid[k+1]) k++;
    return (values[k+1] - values[k]) / (vctrl_grid[k+1] - vctrl_grid[k]);
  endfunction

endpackage
