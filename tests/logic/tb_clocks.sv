`timescale 1ps/1fs

module tb_clocks;
  cal_harness h ();

  real clk_periods [3] = '{1000.0, 997.0, 1013.0};
  real cal_periods [3] = '{10000.0, 9870.0, 2100.0};
  real phases [4] = '{0.0, 0.13, 0.5, 0.81};

  initial begin
    bit done;
    string misses;
    int runs;
    realtime longest;
    h.failures = 0;
    h.set_offsets(21, 19000);

    foreach (clk_periods[i])
      foreach (cal_periods[j]) begin
        misses = "";
        runs = 0;
        longest = 0;
        foreach (phases[p]) begin
          h.clk_on = 1'b0;
          h.cal_on = 1'b0;
          #50000.0;
          h.clk_period = clk_periods[i];
          h.cal_period = cal_periods[j];
          h.cal_on = 1'b1;
          #(phases[p] * h.clk_period + 2.0 * h.cal_period);
          h.clk_on = 1'b1;
          h.reset_pulse(777.7 * p);
          h.wait_done(1.0e6, done);
          repeat (400) @(posedge h.clk_cal);
          runs++;
          if (h.done_rise_time - h.release_time > longest) longest = h.done_rise_time - h.release_time;
          if (!done) misses = {misses, $sformatf(" phase%.2f:no_done", phases[p])};
          if (h.restarts != 0) misses = {misses, $sformatf(" phase%.2f:restarts=%0d", phases[p], h.restarts)};
          if (h.losses != 0) misses = {misses, $sformatf(" phase%.2f:losses=%0d", phases[p], h.losses)};
          if (h.cal_fault) misses = {misses, $sformatf(" phase%.2f:fault", phases[p])};
          for (int k = 0; k < 15; k++) begin
            if (!h.code_fits(k)) misses = {misses, $sformatf(" phase%.2f:k%0d", phases[p], k + 1)};
          end
        end
        if (misses == "")
          h.check($sformatf("clocks.clk%.3fns_cal%.2fns", clk_periods[i] / 1000.0, cal_periods[j] / 1000.0),
                  1'b1, $sformatf("%0d phases, no loss, codes fit, cal_done after %.1f ns (%.1f clk_cal cycles) at most",
                                  runs, longest / 1000.0, longest / cal_periods[j]));
        else
          h.check($sformatf("clocks.clk%.3fns_cal%.2fns", clk_periods[i] / 1000.0, cal_periods[j] / 1000.0),
                  1'b0, misses);
      end

    $display("END tb_clocks %0d failures", h.failures);
    $finish;
  end

  initial begin
    #200.0e6;
    $display("FAIL tb_clocks watchdog");
    $finish;
  end
endmodule
