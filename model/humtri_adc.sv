// Real-number model of the Humtri flash macro, set by a parameter file from its transistor benches.
`timescale 1ps/1fs

// vdd, vss and ibias are there for a drop-in with the macro's ports and are not read: the model
// runs at the supply, temperature and bias of the corner that its parameter file was made at.
module humtri_adc #(
  parameter real STEP_PS      = 5.0,      // integration step of the front-end poles
  parameter real MAX_REGEN_PS = 1000.0    // longest extra regeneration time, one clk period
) (
  input  real         vdd,
  input  real         vss,
  input  real         ibias,
  input  real         vin,
  input  real         vrefp,
  input  real         vrefn,
  input  logic        clk,
  input  logic        cal,
  input  logic [74:0] trim,
  output logic [14:0] dout,
  output logic        clkout
);

  localparam real         PI       = 3.14159265358979;
  localparam logic [14:0] POWER_UP = 15'b100_1101_1001_0110;

  // PARAMETERS FROM THE FILE
  string corner;
  real   file_vrefp, file_vrefn;          // references at which the taps were simulated
  real   slice_ps, clkout_ps;
  real   spread_mv;
  real   tap_fraction  [1:15];
  real   offset_mv     [1:15];
  real   shift_mv      [1:15][0:31];
  real   noise_mv      [1:15];            // rms, input-referred
  real   delay_ps      [1:15];
  real   tau_ps        [1:15];
  real   overdrive_mv  [1:15];
  real   bandwidth_ghz [1:15];
  real   drawn_mv      [1:15];
  bit    loaded = 1'b0;

  // ngspice devices are silent in transient, so noise_mv is the input-referred estimate
  // that the slice bench takes from .noise, and the decision noise below is drawn from it.
  bit    noise_on;
  int    noise_seed = 1;
  int    draw_seed;

  // PARSER
  // Icarus mishandles arrays of strings and case on strings, so each line is kept in one
  // string that take_word consumes, and keys are compared with ==.
  string path;
  string remaining;                       // unread part of the current line
  string key;
  int    line_number;
  int    seen [6][1:15];                  // tap offset shift noise delay bandwidth
  int    global_seen [5];                 // corner vrefp vrefn clock spread

  function automatic bit is_space(input byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;  // space, tab, LF, CR
  endfunction

  function automatic string take_word();
    int    first = 0;
    int    last;
    string word = "";
    while (first < remaining.len() && is_space(remaining[first])) first++;
    last = first;
    while (last < remaining.len() && !is_space(remaining[last])) last++;
    if (last > first) word = remaining.substr(first, last - 1);
    remaining = remaining.substr(last, remaining.len() - 1);
    return word;
  endfunction

  function automatic real take_number();
    string word = take_word();
    string rest;
    real   value;
    if ($sscanf(word, "%f%s", value, rest) != 1)
      $fatal(1, "%s:%0d: '%s' needs a number, found '%s'", path, line_number, key, word);
    return value;
  endfunction

  function automatic int take_comparator();
    string word = take_word();
    string rest;
    int    k;
    if ($sscanf(word, "%d%s", k, rest) != 1 || k < 1 || k > 15)
      $fatal(1, "%s:%0d: '%s' needs a comparator from 1 to 15, found '%s'", path, line_number, key, word);
    return k;
  endfunction

  task automatic expect_end();
    string word = take_word();
    if (word.len() > 0) $fatal(1, "%s:%0d: '%s' has too many fields", path, line_number, key);
  endtask

  task automatic note_global(input int index);
    if (global_seen[index] > 0) $fatal(1, "%s:%0d: '%s' given twice", path, line_number, key);
    global_seen[index] = 1;
  endtask

  task automatic note_key(input int index, input int k);
    if (seen[index][k] > 0) $fatal(1, "%s:%0d: '%s %0d' given twice", path, line_number, key, k);
    seen[index][k] = 1;
  endtask

  function automatic string global_name(input int index);
    if (index == 0) return "corner";
    if (index == 1) return "vrefp";
    if (index == 2) return "vrefn";
    if (index == 3) return "clock";
    return "spread";
  endfunction

  function automatic string key_name(input int index);
    if (index == 0) return "tap";
    if (index == 1) return "offset";
    if (index == 2) return "shift";
    if (index == 3) return "noise";
    if (index == 4) return "delay";
    return "bandwidth";
  endfunction

  task automatic load(input string file);
    int    fd;
    string line;
    int    cut;
    int    k;

    path = file;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open the parameter file '%s'", path);

    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      cut = 0;
      while (cut < line.len() && line[cut] != "#") cut++;
      remaining = line.substr(0, cut - 1);
      key = take_word();
      if (key.len() == 0) continue;

      if (key == "corner") begin
        note_global(0);
        corner = take_word();
        if (corner.len() == 0) $fatal(1, "%s:%0d: corner needs a name", path, line_number);
      end else if (key == "vrefp") begin
        note_global(1);
        file_vrefp = take_number();
      end else if (key == "vrefn") begin
        note_global(2);
        file_vrefn = take_number();
      end else if (key == "clock") begin
        note_global(3);
        slice_ps = take_number();
        clkout_ps = take_number();
      end else if (key == "spread") begin
        note_global(4);
        spread_mv = take_number();
      end else if (key == "tap") begin
        k = take_comparator();
        note_key(0, k);
        tap_fraction[k] = take_number();
        if (tap_fraction[k] <= 0.0 || tap_fraction[k] >= 1.0)
          $fatal(1, "%s:%0d: tap fraction outside 0 to 1", path, line_number);
      end else if (key == "offset") begin
        k = take_comparator();
        note_key(1, k);
        offset_mv[k] = take_number();
      end else if (key == "shift") begin
        k = take_comparator();
        note_key(2, k);
        for (int c = 0; c < 32; c++) shift_mv[k][c] = take_number();
      end else if (key == "noise") begin
        k = take_comparator();
        note_key(3, k);
        noise_mv[k] = take_number();
        if (noise_mv[k] < 0.0) $fatal(1, "%s:%0d: negative noise", path, line_number);
      end else if (key == "delay") begin
        k = take_comparator();
        note_key(4, k);
        delay_ps[k] = take_number();
        tau_ps[k] = take_number();
        overdrive_mv[k] = take_number();
        if (tau_ps[k] < 0.0 || overdrive_mv[k] <= 0.0)
          $fatal(1, "%s:%0d: delay needs TAU_PS >= 0 and OVERDRIVE_MV > 0", path, line_number);
      end else if (key == "bandwidth") begin
        k = take_comparator();
        note_key(5, k);
        bandwidth_ghz[k] = take_number();
        if (bandwidth_ghz[k] <= 0.0) $fatal(1, "%s:%0d: bandwidth must be positive", path, line_number);
      end else begin
        $fatal(1, "%s:%0d: unknown key '%s'", path, line_number, key);
      end
      expect_end();
    end
    $fclose(fd);

    // COMPLETENESS
    for (int index = 0; index < 5; index++)
      if (global_seen[index] == 0) $fatal(1, "%s: '%s' is missing", path, global_name(index));
    for (int index = 0; index < 6; index++)
      for (k = 1; k <= 15; k++)
        if (seen[index][k] == 0) $fatal(1, "%s: '%s %0d' is missing", path, key_name(index), k);

    // A shift that rises with the code would send the search to an end, so it is
    // taken as a sign error in the file.
    for (k = 1; k <= 15; k++) begin
      if (shift_mv[k][16] != 0.0) $fatal(1, "%s: shift %0d is not 0 at code 16", path, k);
      if (shift_mv[k][31] >= shift_mv[k][0]) $fatal(1, "%s: shift %0d does not fall as the code rises", path, k);
      for (int c = 1; c < 32; c++)
        if (shift_mv[k][c] > shift_mv[k][c - 1])
          $warning("%s: shift %0d rises from code %0d to %0d", path, k, c - 1, c);
    end
    if (slice_ps < 0.0 || clkout_ps < 0.0) $fatal(1, "%s: negative clock delay", path);
  endtask

  // OPTIONS AND DRAWS
  int comparator_seed [1:15];

  initial begin
    string file;
    if (!$value$plusargs("params=%s", file)) $fatal(1, "no parameter file, give +params=PATH");
    load(file);

    void'($value$plusargs("seed=%d", noise_seed));
    noise_on = !$test$plusargs("no_noise");
    for (int k = 1; k <= 15; k++) comparator_seed[k] = $random(noise_seed);

    for (int k = 1; k <= 15; k++) drawn_mv[k] = 0.0;
    if ($value$plusargs("draw_seed=%d", draw_seed))
      for (int k = 1; k <= 15; k++) drawn_mv[k] = 1.0e-6 * spread_mv * $dist_normal(draw_seed, 0, 1000000);

    loaded = 1'b1;
  end

  // THRESHOLDS
  function automatic int trim_code(input int k);
    logic [4:0] code = trim[5*k-1 -: 5];
    // An undriven trim bus reads as midscale, so dout never turns unknown.
    return $isunknown(code) ? 16 : int'(code);
  endfunction

  function automatic real tap_v(input int k);
    return vrefn + tap_fraction[k] * (vrefp - vrefn);
  endfunction

  function automatic real threshold_v(input int k);
    return tap_v(k) + 1.0e-3 * (offset_mv[k] + shift_mv[k][trim_code(k)] + drawn_mv[k]);
  endfunction

  function automatic real front_end_input(input int k);
    return (cal === 1'b1) ? tap_v(k) : vin;
  endfunction

  // INPUT GRID
  // The inputs are read every STEP_PS and held until the next read. A read that finds
  // nothing changed is skipped, since the exponential update over two held steps is the
  // same as over one step of twice the length.
  event input_changed;
  real  grid_vin, grid_vrefp, grid_vrefn;
  logic grid_cal;

  initial begin
    wait (loaded);
    forever begin
      #(STEP_PS);
      if (vin != grid_vin || vrefp != grid_vrefp || vrefn != grid_vrefn || cal !== grid_cal) begin
        grid_vin = vin;
        grid_vrefp = vrefp;
        grid_vrefn = vrefn;
        grid_cal = cal;
        -> input_changed;
      end
    end
  end

  // CLOCK TREE
  logic clk_slice = 1'b0;
  initial clkout = 1'b0;

  always @(clk) clk_slice <= #(slice_ps) clk;
  always @(clk) clkout <= #(clkout_ps) clk;

  // COMPARATORS
  logic [14:0] decision = POWER_UP;

  initial dout = POWER_UP;

  for (genvar k = 1; k <= 15; k++) begin : slice
    real     v;                           // input after the front end's pole, at last_update
    real     held;                        // front end's input since last_update
    realtime last_update;
    real     rate;                        // 2 pi bw, per ps
    real     step_decay;                  // exp(-rate STEP_PS)
    real     margin_v;
    real     regen_ps = 0.0;
    int      seed;

    initial begin
      wait (loaded);
      rate = 2.0e-3 * PI * bandwidth_ghz[k];
      step_decay = $exp(-rate * STEP_PS);
      held = front_end_input(k);
      v = held;
      last_update = $realtime;
      seed = comparator_seed[k];
    end

    // dv/dt = rate (held - v), solved exactly since the last update. Written out in
    // place because Icarus calls are slow and this runs at every step of a tone.
    always @(input_changed) begin
      v = held + (v - held) * ($realtime - last_update == STEP_PS ? step_decay : $exp(-rate * ($realtime - last_update)));
      last_update = $realtime;
      held = (cal === 1'b1) ? vrefn + tap_fraction[k] * (vrefp - vrefn) : vin;
    end

    always @(negedge clk_slice) if (loaded) begin
      v = held + (v - held) * $exp(-rate * ($realtime - last_update));
      last_update = $realtime;
      margin_v = v - threshold_v(k);
      if (noise_on) margin_v += 1.0e-9 * noise_mv[k] * $dist_normal(seed, 0, 1000000);
      decision[k-1] = margin_v > 0.0;
      regen_ps = delay_ps[k] + regeneration_ps(k, 1.0e3 * margin_v);
    end

    always @(posedge clk_slice) dout[k-1] <= #(regen_ps) decision[k-1];
  end

  // delay = PS + TAU_PS ln(OVERDRIVE_MV / |v - threshold|), the log clipped for a near-zero margin
  function automatic real regeneration_ps(input int k, input real margin_mv);
    real extra_ps;
    if (margin_mv < 0.0) margin_mv = -margin_mv;
    if (margin_mv >= overdrive_mv[k]) return 0.0;
    if (margin_mv == 0.0) return MAX_REGEN_PS;
    extra_ps = tau_ps[k] * $ln(overdrive_mv[k] / margin_mv);
    return extra_ps > MAX_REGEN_PS ? MAX_REGEN_PS : extra_ps;
  endfunction

endmodule
