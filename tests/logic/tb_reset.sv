`timescale 1ps/1fs

module tb_reset;
  cal_harness h ();

  int unknown;

  function automatic bit outputs_known();
    return (^{h.cal, h.trim, h.cal_done, h.cal_fault, h.therm, h.code}) !== 1'bx;
  endfunction

  always @(h.clk or h.clk_cal)
    if ($realtime > 1000.0 && !outputs_known()) unknown++;

  initial begin
    bit done;
    h.failures = 0;
    unknown = 0;
    h.set_offsets(71, 19000);

    // RESET WITHOUT CLOCKS
    #1000.0;
    h.check("reset.known_without_clocks", outputs_known() && h.cal && h.trim == {15{5'd16}} && !h.cal_done
            && !h.cal_fault && h.therm == '0 && h.code == '0);

    // RELEASE AND CALIBRATE
    h.cal_on = 1'b1;
    h.clk_on = 1'b1;
    h.reset_pulse();
    h.wait_done(2.0e6, done);
    repeat (100) @(posedge h.clk);
    h.check("reset.known_after_release", done && unknown == 0, $sformatf("%0d unknown samples", unknown));

    // RESET IN THE MIDDLE OF A SEARCH
    h.reset_pulse();
    #400.0e3;
    @(posedge h.clk_cal);
    #2345.0;
    h.rst_n = 1'b0;
    #1.0;
    h.check("reset.asynchronous", h.cal && h.trim == {15{5'd16}} && !h.cal_done && !h.cal_fault
            && h.therm == '0 && h.code == '0);
    #20.0e3;
    h.rst_n = 1'b1;
    h.clear_monitors();
    h.wait_done(2.0e6, done);
    h.check("reset.search_restarts", done && !h.cal_fault, $sformatf("%.1f ns after release",
            (h.done_rise_time - h.release_time) / 1000.0));
    h.check_codes("reset.trim");
    h.check("reset.never_unknown", unknown == 0, $sformatf("%0d unknown samples", unknown));

    $display("END tb_reset %0d failures", h.failures);
    $finish;
  end

  initial begin
    #20.0e6;
    $display("FAIL tb_reset watchdog");
    $finish;
  end
endmodule
