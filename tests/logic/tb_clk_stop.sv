`timescale 1ps/1fs

module tb_clk_stop;
  cal_harness h ();

  int bad;

  initial begin
    bit done;
    h.failures = 0;
    h.set_offsets(47, 19000);
    h.cal_on = 1'b1;
    h.clk_on = 1'b1;

    // STOP FOR 500 NS, THEN RESUME
    h.reset_pulse();
    #300.0e3;
    h.clk_on = 1'b0;
    #500.0e3;
    h.check("clk_stop.cal_held", h.cal && !h.cal_done);
    h.check("clk_stop.restart", h.restarts == 1 && h.trim == {15{5'd16}},
            $sformatf("%0d restarts, codes back at 16: %0d", h.restarts, h.trim == {15{5'd16}}));
    h.clk_on = 1'b1;
    h.wait_done(2.0e6, done);
    h.check("clk_stop.done_after_resume", done);
    h.check_codes("clk_stop.trim");
    h.check("clk_stop.fault_flags_loss", done && h.cal_fault);

    // STOP FOR GOOD
    h.reset_pulse();
    #400.0e3;
    h.clk_on = 1'b0;
    bad = 0;
    repeat (500) begin
      @(posedge h.clk_cal);
      if (h.cal_done || !h.cal) bad++;
    end
    h.check("clk_stop.never_done_without_clk", bad == 0 && h.trim == {15{5'd16}},
            $sformatf("%0d cycles with cal_done or cal low, codes at 16: %0d", bad, h.trim == {15{5'd16}}));

    $display("END tb_clk_stop %0d failures", h.failures);
    $finish;
  end

  initial begin
    #20.0e6;
    $display("FAIL tb_clk_stop watchdog");
    $finish;
  end
endmodule
