`timescale 1ps/1fs

module tb_normal;
  cal_harness h ();

  int samples;
  int expected [$];
  int latency_misses;
  int therm_misses;
  int level_seed = 5;

  function automatic int count_above(int vin_uv);
    int ones = 0;
    for (int k = 0; k < 15; k++) ones += vin_uv > h.bank.threshold_uv(k);
    return ones;
  endfunction

  initial begin
    bit done;
    h.failures = 0;
    h.bank.offset_uv = '{-18200, -12900, -7400, -3100, -900, 0, 650, 2300,
                         4100, 6050, 8800, 11400, 14700, 17100, 19800};
    h.clk_period = 1000.0;
    h.cal_period = 10000.0;
    h.cal_on = 1'b1;
    #3300.0 h.clk_on = 1'b1;
    h.reset_pulse();
    h.wait_done(2.0e6, done);

    h.check("normal.done", done, $sformatf("cal_done at %.1f ns", (h.done_rise_time - h.release_time) / 1000.0));
    h.check("normal.cal_time", done && h.done_rise_time - h.release_time < 1.0e6,
            $sformatf("%.1f ns, %0d clk_cal cycles",
                      (h.done_rise_time - h.release_time) / 1000.0,
                      $rtoi((h.done_rise_time - h.release_time) / h.cal_period)));
    h.check("normal.cal_before_done", h.done_rise_time - h.cal_fall_time == h.cal_period,
            $sformatf("cal falls %.1f ns before cal_done", (h.done_rise_time - h.cal_fall_time) / 1000.0));
    h.check_codes("normal.trim");
    h.check("normal.no_fault", !h.cal_fault);
    h.check("normal.no_loss", h.losses == 0, $sformatf("%0d losses", h.losses));

    // Conversion after release. Each level sits mid-LSB, far from every trimmed threshold.
    repeat (40) @(negedge h.clk);
    h.check("normal.therm_zero_until_release", h.early_therm == 0,
            $sformatf("%0d early words", h.early_therm));
    samples = 0;
    latency_misses = 0;
    therm_misses = 0;
    repeat (200) begin
      @(negedge h.clk);
      expected.push_back(count_above(h.bank.vin_uv));
      #1.0;
      if (expected.size() >= 2 && h.therm != (15'h7fff >> (15 - expected[expected.size() - 2])))
        therm_misses++;
      if (expected.size() >= 5 && h.code != expected[expected.size() - 5])
        latency_misses++;
      samples++;
      h.bank.vin_uv = 9375 + 18750 * ($urandom(level_seed) % 16);
    end
    h.check("normal.therm_latency", therm_misses == 0,
            $sformatf("therm at falling edge n+1, %0d misses in %0d", therm_misses, samples));
    h.check("normal.code_latency", latency_misses == 0,
            $sformatf("code at falling edge n+4, %0d misses in %0d", latency_misses, samples));

    $display("END tb_normal %0d failures", h.failures);
    $finish;
  end

  initial begin
    #20.0e6;
    $display("FAIL tb_normal watchdog");
    $finish;
  end
endmodule
