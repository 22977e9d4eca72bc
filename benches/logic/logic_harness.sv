`timescale 1ps/1fs

module logic_harness;
  real         vin   = 0.9;
  real         vrefp = 1.05;
  real         vrefn = 0.75;
  logic        clk     = 1'b0;            // at the macro's clock pin
  logic        clk_cal = 1'b0;
  logic        rst_n;
  logic        clkout;
  logic        cal, cal_done, cal_fault;
  logic [74:0] trim;
  logic [14:0] dout;
  logic [14:0] therm;
  logic [3:0]  code;

  // The model's front end is stepped every 25 ps instead of 5 ps, which keeps the
  // bench within its minute. Its poles stay exact, and an input change is seen
  // at most 25 ps late, against the 850 ps or more that a held level has to settle.
  humtri_adc #(.STEP_PS(25.0)) adc (.vdd(1.2), .vss(0.0), .ibias(20.0e-6), .vin(vin), .vrefp(vrefp), .vrefn(vrefn),
                                    .clk(clk), .cal(cal), .trim(trim), .dout(dout), .clkout(clkout));
  humtri_cal dut (.clk_cal(clk_cal), .rst_n(rst_n), .clk(clkout), .dout(dout), .cal(cal), .trim(trim),
                  .cal_done(cal_done), .cal_fault(cal_fault), .therm(therm), .code(code));

  // Driven from x at time 0, so the asynchronous reset sees a falling edge
  // as it would at power-up. Unknown outputs are counted from then on.
  bit reset_seen = 1'b0;

  initial begin
    rst_n = 1'b0;
    reset_seen <= 1'b1;
  end

  // MODEL PARAMETERS
  // The same file the model reads, so the expected codes follow its thresholds.
  real fraction  [15];
  real offset_mv [15];
  real shift_mv  [15][32];
  real noise_mv  [15];
  real slice_ps  = -1.0;
  real clkout_ps = -1.0;
  int  loaded    = 0;                     // tap, offset, shift and noise lines read

  function automatic int read_params();
    string path, line, word, field;
    int    file, k, fields, problems;
    real   value, first, second;
    problems = 0;
    if (!$value$plusargs("params=%s", path)) return 1;
    file = $fopen(path, "r");
    if (file == 0) return 1;
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      word = "";
      if (line.len() == 0 || line[0] == "#" || $sscanf(line, "%s", word) != 1) continue;
      // Icarus compares strings in a case statement as vectors, so words are matched by if.
      if (word == "vrefp") begin
        if ($sscanf(line, "%s %f", word, value) == 2) vrefp = value;
        else problems++;
      end else if (word == "vrefn") begin
        if ($sscanf(line, "%s %f", word, value) == 2) vrefn = value;
        else problems++;
      end else if (word == "clock") begin
        if ($sscanf(line, "%s %f %f", word, first, second) == 3) begin
          slice_ps = first;
          clkout_ps = second;
        end else problems++;
      end else if (word == "tap" || word == "offset" || word == "noise") begin
        if ($sscanf(line, "%s %d %f", word, k, value) == 3 && k >= 1 && k <= 15) begin
          if (word == "tap")         fraction[k - 1] = value;
          else if (word == "offset") offset_mv[k - 1] = value;
          else                       noise_mv[k - 1] = value;
          loaded++;
        end else problems++;
      end else if (word == "shift") begin
        if ($sscanf(line, "%s %d", word, k) == 2 && k >= 1 && k <= 15) begin
          // Fields are split by hand because $sscanf takes a fixed list.
          fields = 0;
          field = "";
          for (int i = 0; i <= line.len(); i++)
            if (i == line.len() || line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == "\r") begin
              if (field.len() > 0) begin
                if (fields >= 2 && fields < 34) shift_mv[k - 1][fields - 2] = field.atoreal();
                fields++;
              end
              field = "";
            end else field = {field, line.substr(i, i)};
          if (fields == 34) loaded++;
          else problems++;
        end else problems++;
      end
    end
    $fclose(file);
    if (loaded != 60 || slice_ps < 0.0 || clkout_ps < 0.0) problems++;
    return problems;
  endfunction

  // THRESHOLDS
  function automatic real tap_v(int k);
    return vrefn + fraction[k] * (vrefp - vrefn);
  endfunction

  // threshold minus tap at a trim code, in mV
  function automatic real margin_mv(int k, int trim_code);
    return offset_mv[k] + shift_mv[k][trim_code];
  endfunction

  function automatic int trim_of(int k);
    return trim[5*k +: 5];
  endfunction

  function automatic real trimmed_threshold_v(int k);
    return tap_v(k) + 1.0e-3 * margin_mv(k, trim_of(k));
  endfunction

  // The search keeps a bit while the comparator decides below its tap, so it
  // ends on the highest code whose threshold is not below the tap. Decision
  // noise may move that boundary by three sigma either way.
  function automatic bit code_fits(int k, int trim_code);
    real allowance = 3.0 * noise_mv[k];
    return (trim_code == 0 || margin_mv(k, trim_code) > -allowance)
        && (trim_code == 31 || margin_mv(k, trim_code + 1) < allowance);
  endfunction

  function automatic int target_code(int k);
    int best = 0;
    for (int c = 0; c < 32; c++) if (margin_mv(k, c) >= 0.0) best = c;
    return best;
  endfunction

  function automatic real lsb_v();
    return (vrefp - vrefn) / 16.0;
  endfunction

  function automatic int ideal_code(real level);
    int result = $rtoi($floor((level - vrefn) / lsb_v()));
    return result < 0 ? 0 : result > 15 ? 15 : result;
  endfunction

  function automatic real level_v(int index);
    return vrefn + (index + 0.5) * lsb_v();
  endfunction

  function automatic logic [14:0] thermometer(int ones);
    return 15'h7fff >> (15 - ones);
  endfunction

  // CLOCKS
  real clk_period = 1000.0;
  real cal_period = 10000.0;
  bit  clk_on     = 1'b0;
  bit  cal_on     = 1'b0;

  always begin
    wait (clk_on);
    clk = 1'b1;
    #(clk_period / 2.0);
    clk = 1'b0;
    #(clk_period / 2.0);
  end

  always begin
    wait (cal_on);
    clk_cal = 1'b1;
    #(cal_period / 2.0);
    clk_cal = 1'b0;
    #(cal_period / 2.0);
  end

  // FORCED COMPARATORS
  // A tie comparator alternates on every clk_cal cycle, so each 8 decisions
  // that the search counts hold exactly 4 ones.
  logic [14:0] stuck_high = '0;
  logic [14:0] stuck_low  = '0;
  logic [14:0] tie        = '0;
  logic        tie_level  = 1'b0;

  always @(negedge clk_cal) tie_level <= !tie_level;

  // Icarus forces a bit select to constants only, so the tie is forced anew on each toggle.
  for (genvar k = 0; k < 15; k++) begin : forced_bits
    bit held = 1'b0;

    always @(stuck_high[k] or stuck_low[k] or tie[k] or tie_level)
      if (stuck_high[k] || (tie[k] && tie_level)) begin
        force adc.dout[k] = 1'b1;
        held = 1'b1;
      end else if (stuck_low[k] || tie[k]) begin
        force adc.dout[k] = 1'b0;
        held = 1'b1;
      end else if (held) begin
        release adc.dout[k];
        held = 1'b0;
      end
  end

  // MONITORS
  realtime release_time, cal_fall_time, done_rise_time;
  int      early_therm;                   // therm words nonzero before cal_done
  int      failures;
  int      checks;

  always @(posedge rst_n) release_time = $realtime;
  always @(negedge cal) if (rst_n) cal_fall_time = $realtime;
  always @(posedge cal_done) done_rise_time = $realtime;
  always @(therm) if (therm != '0 && !cal_done) early_therm++;

  // RELEASE OF THERM
  int falls_after_done;                   // clkout falling edges since cal_done rose
  int release_falls;                      // of those, up to therm turning nonzero

  always @(posedge cal_done) begin
    falls_after_done = 0;
    release_falls = -1;
  end

  always @(negedge clkout) if (cal_done) falls_after_done++;

  always @(therm) if (cal_done && release_falls < 0 && therm != '0) release_falls = falls_after_done;

  // UNKNOWN OUTPUTS
  // Outputs are sampled on every edge of both clocks and of clkout, and every
  // 5 ns besides, so stretches with no clock running are covered too. The
  // reduction stands in for $isunknown, which in Icarus 13 reports a wide
  // concatenation of known bits as unknown at times.
  bit tick       = 1'b0;
  int samples    = 0;
  int unknown    = 0;

  always #5000 tick = !tick;

  always @(clk or clk_cal or clkout or tick)
    if (reset_seen) begin
      samples++;
      if ((^{cal, trim, cal_done, cal_fault, therm, code}) === 1'bx) unknown++;
    end

  // TASKS
  task automatic clear_monitors();
    early_therm = 0;
    cal_fall_time = 0;
    done_rise_time = 0;
  endtask

  task automatic check(input string name, input bit ok, input string detail = "");
    checks++;
    if (ok) $display("PASS %s %s", name, detail);
    else begin
      $display("FAIL %s %s", name, detail);
      failures++;
    end
  endtask

  // Holds reset for five clk_cal periods and releases it at a time unrelated to both clocks.
  task automatic reset_pulse(input real offset_ps = 1234.5);
    rst_n = 1'b0;
    #(5.0 * cal_period + offset_ps);
    rst_n = 1'b1;
    clear_monitors();
  endtask

  task automatic wait_done(input real limit_ps, output bit done);
    realtime start = $realtime;
    while (!cal_done && $realtime - start < limit_ps) #1000.0;
    done = cal_done;
  endtask

  function automatic bit outputs_at_reset();
    return cal === 1'b1 && trim === {15{5'd16}} && cal_done === 1'b0 && cal_fault === 1'b0
        && therm === '0 && code === '0;
  endfunction

  function automatic string code_list();
    string text = "";
    for (int k = 0; k < 15; k++) text = {text, $sformatf(" %0d", trim_of(k))};
    return text;
  endfunction

  function automatic string code_misses(input logic [14:0] skip = '0);
    string text = "";
    for (int k = 0; k < 15; k++)
      if (!skip[k] && !code_fits(k, trim_of(k)))
        text = {text, $sformatf(" k%0d:%0d/%0d", k + 1, trim_of(k), target_code(k))};
    return text;
  endfunction

  task automatic check_codes(input string name);
    string misses = code_misses();
    if (misses == "") check(name, 1'b1, {"codes", code_list()});
    else              check(name, 1'b0, {"code/target", misses});
  endtask
endmodule
