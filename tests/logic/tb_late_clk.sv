`timescale 1ps/1fs

module tb_late_clk;
  cal_harness h ();

  int early_changes;

  initial begin
    bit done;
    h.failures = 0;
    h.set_offsets(33, 19000);
    h.cal_on = 1'b1;
    h.reset_pulse();

    // NO CLK FOR 1 US
    early_changes = 0;
    repeat (100) begin
      @(posedge h.clk_cal);
      #1000.0;
      if (h.trim != {15{5'd16}} || !h.cal || h.cal_done || h.dut.state != h.dut.WAIT_CLK) early_changes++;
    end
    h.check("late_clk.no_search_without_clk", early_changes == 0,
            $sformatf("%0d clk_cal cycles with trim moved or state left", early_changes));

    // CLK STARTS
    h.clear_monitors();
    h.release_time = $realtime;
    h.clk_on = 1'b1;
    h.wait_done(2.0e6, done);
    h.check("late_clk.done", done, $sformatf("%.1f ns after clk started", (h.done_rise_time - h.release_time) / 1000.0));
    h.check_codes("late_clk.trim");
    h.check("late_clk.no_fault", done && !h.cal_fault);
    h.check("late_clk.no_restart", h.restarts == 0, $sformatf("%0d restarts", h.restarts));

    $display("END tb_late_clk %0d failures", h.failures);
    $finish;
  end

  initial begin
    #20.0e6;
    $display("FAIL tb_late_clk watchdog");
    $finish;
  end
endmodule
