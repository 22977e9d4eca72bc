`timescale 1ps/1fs

module logic_bench;
  logic_harness h ();

  int level_seed = 19;
  int expected [$];                       // ideal code of each sample, oldest first

  // POWER-UP WITHOUT CLOCKS
  task automatic power_up();
    #200.0e3;
    h.check("reset.no_clocks", h.outputs_at_reset(),
            $sformatf("cal %b cal_done %b cal_fault %b therm %h code %h, codes%s",
                      h.cal, h.cal_done, h.cal_fault, h.therm, h.code, h.code_list()));
  endtask

  // CALIBRATION AT 100 MHZ
  task automatic normal();
    bit    done;
    string time_text;
    h.vin = h.level_v(7);
    h.cal_on = 1'b1;
    #3300.0 h.clk_on = 1'b1;
    h.reset_pulse();
    h.wait_done(2.0e6, done);

    if (done) time_text = $sformatf("%.1f ns, %.1f clk_cal cycles", (h.done_rise_time - h.release_time) / 1000.0,
                                    (h.done_rise_time - h.release_time) / h.cal_period);
    else      time_text = "no cal_done within 2 us";
    h.check("normal.done", done, time_text);
    h.check("normal.cal_time", done && h.done_rise_time - h.release_time < 1.0e6, time_text);
    h.check("normal.cal_before_done", done && $abs(h.done_rise_time - h.cal_fall_time - h.cal_period) < 1.0,
            $sformatf("cal falls %.3f ns before cal_done", (h.done_rise_time - h.cal_fall_time) / 1000.0));
    h.check_codes("normal.trim");
    h.check("normal.no_fault", done && !h.cal_fault);
  endtask

  // RELEASE OF THERM
  // cal_done crosses two flops on falling edges of clkout, which release
  // therm's reset, and therm loads at the falling edge after that.
  task automatic therm_release();
    repeat (10) @(negedge h.clkout);
    h.check("normal.therm_zero_until_release", h.early_therm == 0, $sformatf("%0d early words", h.early_therm));
    h.check("normal.therm_release", h.release_falls == 3,
            $sformatf("therm %h released at falling edge %0d of clkout after cal_done", h.therm, h.release_falls));
  endtask

  // CONVERSION OF HELD LEVELS
  // A level is set shortly after the sample before it was taken, so it has
  // nearly a whole period to settle through the comparators' input pole.
  task automatic conversion(input int count);
    int  therm_misses, code_misses, wrong_levels;
    real closest, change_delay;
    therm_misses = 0;
    code_misses = 0;
    wrong_levels = 0;
    closest = 1.0;
    change_delay = (h.slice_ps > h.clkout_ps ? h.slice_ps - h.clkout_ps : 0.0) + 100.0;

    for (int i = 0; i < 16; i++) begin
      int below = 0;
      for (int k = 0; k < 15; k++) begin
        below += h.level_v(i) > h.trimmed_threshold_v(k);
        if ($abs(h.level_v(i) - h.trimmed_threshold_v(k)) < closest)
          closest = $abs(h.level_v(i) - h.trimmed_threshold_v(k));
      end
      if (below != h.ideal_code(h.level_v(i))) wrong_levels++;
    end
    h.check("conversion.levels_clear", wrong_levels == 0 && closest > 4.0e-3,
            $sformatf("closest trimmed threshold %.2f mV from a level, %0d levels off their code",
                      closest * 1000.0, wrong_levels));
    h.check("conversion.placement", $abs(h.slice_ps - h.clkout_ps) < 200.0,
            $sformatf("sampling %.0f ps from clkout's falling edge", h.slice_ps - h.clkout_ps));

    expected.delete();
    @(negedge h.clkout);
    repeat (count + 4) begin
      @(negedge h.clkout);
      expected.push_back(h.ideal_code(h.vin));
      #1.0;
      if (expected.size() >= 2 && h.therm !== h.thermometer(expected[expected.size() - 2])) therm_misses++;
      if (expected.size() >= 5 && h.code !== expected[expected.size() - 5]) code_misses++;
      #(change_delay - 1.0);
      h.vin = h.level_v($urandom(level_seed) % 16);
    end
    h.check("conversion.therm_latency", therm_misses == 0,
            $sformatf("sample n in therm at falling edge n+1 of clkout, %0d misses in %0d", therm_misses, count));
    h.check("conversion.code_latency", code_misses == 0,
            $sformatf("sample n in code at falling edge n+4 of clkout, %0d misses in %0d", code_misses, count));
  endtask

  // INPUTS BEYOND THE REFERENCES
  task automatic beyond(input string name, input real level, input int want);
    int misses = 0;
    h.vin = level;
    repeat (7) @(posedge h.clkout);
    repeat (8) begin
      @(posedge h.clkout);
      #1.0;
      if (h.code !== want || h.therm !== h.thermometer(want)) misses++;
    end
    h.check(name, misses == 0, $sformatf("vin %.3f V, code %0d therm %h, %0d misses in 8", level, h.code, h.therm, misses));
  endtask

  // RESET DURING THE SEARCH
  task automatic reset_in_search();
    bit done;
    bit moved;
    h.vin = h.level_v(7);
    h.reset_pulse();
    #400.0e3;
    @(posedge h.clk_cal);
    #2345.0;
    moved = h.trim != {15{5'd16}};
    h.rst_n = 1'b0;
    #1.0;
    h.check("reset_search.asynchronous", moved && h.outputs_at_reset(),
            $sformatf("search had moved the codes %b, codes%s", moved, h.code_list()));
    #20.0e3;
    h.rst_n = 1'b1;
    h.clear_monitors();
    h.wait_done(2.0e6, done);
    h.check("reset_search.done", done && !h.cal_fault && h.done_rise_time - h.release_time < 1.0e6,
            $sformatf("%.1f ns after release, cal_fault %b", (h.done_rise_time - h.release_time) / 1000.0, h.cal_fault));
    h.check_codes("reset_search.trim");
    h.check("reset_search.therm_zero_until_release", h.early_therm == 0, $sformatf("%0d early words", h.early_therm));
  endtask

  // RESET WITH THE CLOCKS STOPPED IN THE SEARCH
  task automatic reset_without_clocks();
    bit done;
    h.reset_pulse();
    #350.0e3;
    h.clk_on = 1'b0;
    h.cal_on = 1'b0;
    #100.0e3;
    h.rst_n = 1'b0;
    #1.0;
    h.check("reset_stopped.asynchronous", h.outputs_at_reset(), {"codes", h.code_list()});
    #300.0e3;
    h.check("reset_stopped.held", h.outputs_at_reset(), {"codes", h.code_list()});
    h.cal_on = 1'b1;
    #4567.0 h.clk_on = 1'b1;
    #50.0e3;
    h.rst_n = 1'b1;
    h.clear_monitors();
    h.wait_done(2.0e6, done);
    h.check("reset_stopped.done", done && !h.cal_fault, $sformatf("cal_fault %b", h.cal_fault));
    h.check_codes("reset_stopped.trim");
  endtask

  // CLK STARTED LATE
  task automatic late_clk();
    bit done;
    int moved = 0;
    h.clk_on = 1'b0;
    #20.0e3;
    h.reset_pulse();
    repeat (100) begin
      @(posedge h.clk_cal);
      #1000.0;
      if (h.trim != {15{5'd16}} || !h.cal || h.cal_done || h.cal_fault) moved++;
    end
    h.check("late_clk.waits", moved == 0,
            $sformatf("%0d clk_cal cycles with trim moved or cal dropped in 1 us without clk", moved));
    h.clk_on = 1'b1;
    h.wait_done(2.0e6, done);
    h.check("late_clk.done", done, $sformatf("%.1f ns after release", (h.done_rise_time - h.release_time) / 1000.0));
    h.check_codes("late_clk.trim");
    h.check("late_clk.no_fault", done && !h.cal_fault);
  endtask

  // CLK LOST IN THE SEARCH
  task automatic clk_lost();
    bit done;
    bit moved;
    h.reset_pulse();
    #300.0e3;
    moved = h.trim != {15{5'd16}};
    h.clk_on = 1'b0;
    #500.0e3;
    h.check("clk_lost.search_stopped", moved && h.cal && !h.cal_done && h.trim == {15{5'd16}},
            $sformatf("search had moved the codes %b, cal %b cal_done %b, codes%s",
                      moved, h.cal, h.cal_done, h.code_list()));
    h.clk_on = 1'b1;
    h.wait_done(2.0e6, done);
    h.check("clk_lost.fault", done && h.cal_fault, $sformatf("cal_done %b cal_fault %b", done, h.cal_fault));
    h.check_codes("clk_lost.trim");
  endtask

  // FORCED COMPARATORS
  // A comparator stuck at 1 clears every bit and one stuck at 0 keeps every
  // bit, and so does a tie of 4 in 8 decisions.
  task automatic forced(input string name, input int k, input logic [14:0] high, low, tie);
    bit    done;
    string misses;
    int    want;
    want = high[k] ? 0 : 31;
    h.stuck_high = high;
    h.stuck_low = low;
    h.tie = tie;
    h.reset_pulse();
    h.wait_done(2.0e6, done);
    misses = h.code_misses(high | low | tie);
    h.check({name, ".code"}, done && h.trim_of(k) == want, $sformatf("k%0d code %0d", k + 1, h.trim_of(k)));
    h.check({name, ".fault"}, done && h.cal_fault, $sformatf("cal_done %b cal_fault %b", done, h.cal_fault));
    if (misses == "") h.check({name, ".others"}, done, {"codes", h.code_list()});
    else              h.check({name, ".others"}, 1'b0, {"code/target", misses});
    h.stuck_high = '0;
    h.stuck_low = '0;
    h.tie = '0;
  endtask

  task automatic cleared();
    bit done;
    h.reset_pulse();
    h.wait_done(2.0e6, done);
    h.check("released.done", done && !h.cal_fault, $sformatf("cal_fault %b", h.cal_fault));
    h.check_codes("released.trim");
  endtask

  // CLOCK RATIOS
  task automatic ratios();
    real clk_periods [3] = '{1000.0, 937.0, 1130.0};
    real cal_periods [2] = '{10000.0, 3310.0};
    real phases [2]      = '{0.0, 0.41};
    foreach (clk_periods[i])
      foreach (cal_periods[j]) begin
        bit    done, failed;
        string misses;
        real   longest;
        failed = 1'b0;
        misses = "";
        longest = 0.0;
        foreach (phases[p]) begin
          h.clk_on = 1'b0;
          h.cal_on = 1'b0;
          #50.0e3;
          h.clk_period = clk_periods[i];
          h.cal_period = cal_periods[j];
          h.cal_on = 1'b1;
          #(phases[p] * h.clk_period + 2.0 * h.cal_period);
          h.clk_on = 1'b1;
          h.reset_pulse(777.7 * (p + 1));
          h.wait_done(200.0 * h.cal_period, done);
          if ((h.done_rise_time - h.release_time) / h.cal_period > longest)
            longest = (h.done_rise_time - h.release_time) / h.cal_period;
          if (!done) misses = {misses, $sformatf(" phase%.2f:no_done", phases[p])};
          else begin
            if (h.cal_fault) misses = {misses, $sformatf(" phase%.2f:fault", phases[p])};
            if (h.done_rise_time - h.release_time > 100.0 * h.cal_period)
              misses = {misses, $sformatf(" phase%.2f:slow", phases[p])};
            if (h.code_misses() != "") misses = {misses, $sformatf(" phase%.2f:%s", phases[p], h.code_misses())};
          end
        end
        if (misses == "") misses = $sformatf("%0d phases, codes fit, no fault, cal_done within %.1f clk_cal cycles",
                                             $size(phases), longest);
        else failed = 1'b1;
        h.check($sformatf("ratio.clk%.3fns_cal%.2fns", clk_periods[i] / 1000.0, cal_periods[j] / 1000.0), !failed, misses);
      end
  endtask

  initial begin
    h.failures = 0;
    h.checks = 0;
    if (h.read_params() != 0) $fatal(1, "no readable +params file with clock, tap, offset, shift and noise lines");

    power_up();
    normal();
    therm_release();
    conversion(300);
    beyond("range.below_vrefn", h.vrefn - 0.03, 0);
    beyond("range.above_vrefp", h.vrefp + 0.03, 15);
    reset_in_search();
    reset_without_clocks();
    late_clk();
    clk_lost();
    forced("stuck_high", 6, 15'h0040, '0, '0);
    forced("stuck_low", 2, '0, 15'h0004, '0);
    forced("tie", 11, '0, '0, 15'h0800);
    cleared();
    ratios();

    $display("RESET unknown_outputs %0d samples %0d", h.unknown, h.samples);
    $display("END logic_bench checks %0d failures %0d", h.checks, h.failures);
    $finish;
  end

  // The sequence ends near 17.3 us.
  initial begin
    #40.0e6;
    $display("WATCHDOG at %.1f us", $realtime / 1.0e6);
    $finish;
  end
endmodule
