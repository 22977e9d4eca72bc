`timescale 1ps/1fs

module tb_stuck;
  cal_harness h ();

  initial begin
    bit done;
    h.failures = 0;
    h.set_offsets(59, 15000);
    h.cal_on = 1'b1;
    h.clk_on = 1'b1;

    // STUCK AT ONE
    h.bank.stuck_high = 15'b000_0000_0100_0000;
    h.reset_pulse();
    h.wait_done(2.0e6, done);
    h.check("stuck.high_code", done && h.trim[30 +: 5] == 5'd0, $sformatf("k7 code %0d", h.trim[30 +: 5]));
    h.check("stuck.high_fault", done && h.cal_fault);

    // STUCK AT ZERO
    h.bank.stuck_high = '0;
    h.bank.stuck_low = 15'b000_0000_0000_0100;
    h.reset_pulse();
    h.wait_done(2.0e6, done);
    h.check("stuck.low_code", done && h.trim[10 +: 5] == 5'd31, $sformatf("k3 code %0d", h.trim[10 +: 5]));
    h.check("stuck.low_fault", done && h.cal_fault);

    // HEALTHY AGAIN
    h.bank.stuck_low = '0;
    h.reset_pulse();
    h.wait_done(2.0e6, done);
    h.check("stuck.cleared_no_fault", done && !h.cal_fault);

    $display("END tb_stuck %0d failures", h.failures);
    $finish;
  end

  initial begin
    #20.0e6;
    $display("FAIL tb_stuck watchdog");
    $finish;
  end
endmodule
