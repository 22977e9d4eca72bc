// Timing checks of the macro's model against the figures of its parameter file.
`timescale 1ps/1fs

module tb_timing;
  real         vin = 0.9;
  real         vrefp = 1.05;
  real         vrefn = 0.75;
  logic        clk = 1'b0;
  logic        cal = 1'b0;
  logic [74:0] trim = {15{5'd16}};
  logic [14:0] dout;
  logic        clkout;

  humtri_adc adc (.vin, .vrefp, .vrefn, .clk, .cal, .trim, .dout, .clkout);

  realtime clk_rise, clkout_rise, slice_rise;
  real     dout_delay;
  int      changes = 0;

  always @(posedge clk) clk_rise = $realtime;
  always @(posedge clkout) clkout_rise = $realtime;
  always @(posedge adc.clk_slice) slice_rise = $realtime;
  always @(posedge dout[7]) dout_delay = $realtime - slice_rise;
  always @(dout) changes++;

  task automatic cycles(input int count);
    repeat (count) begin
      #500 clk = 1'b1;
      #500 clk = 1'b0;
    end
  endtask

  // Sets vin some margin above comparator 8's threshold after cycles below it, and returns the
  // time from the slices' rising edge to dout[7] rising. vin moves 910 ps before the sample, so
  // the pole has settled to far below a microvolt.
  task automatic regeneration(input real margin_v, output real delay_ps);
    vin = adc.threshold_v(8) - 0.1;
    cycles(3);
    #500 clk = 1'b1;
    vin = adc.threshold_v(8) + margin_v;
    #500 clk = 1'b0;
    cycles(3);
    delay_ps = dout_delay;
  endtask

  initial begin
    real     delay_ps;
    realtime pickup;

    #1;
    $display("powerup %b", dout);

    // CLOCK TREE
    cycles(2);
    $display("clkout_delay %.3f", clkout_rise - clk_rise);
    $display("slice_delay %.3f", slice_rise - clk_rise);

    // REGENERATION
    regeneration(0.1, delay_ps);
    $display("large_margin %.3f", delay_ps);
    regeneration(0.005, delay_ps);
    $display("small_margin %.3f", delay_ps);

    // FRONT END
    // A 20 mV step off the 5 ps grid, picked up at the next grid point and sampled about 100 ps
    // later by the slices' falling edge.
    vin = 0.9;
    cycles(3);
    #2000 clk = 1'b1;
    #500 clk = 1'b0;
    #307.5 vin = 0.92;
    pickup = 5.0 * $ceil($realtime / 5.0);
    #102.5;
    #0.001;
    $display("pole_sample %.3f %.6f", adc.slice[8].last_update - pickup, (adc.slice[8].v - 0.9) / 0.02);

    // STOPPED CLOCK
    changes = 0;
    vin = 0.76;
    #5000;
    vin = 1.04;
    #5000;
    $display("stopped_changes %0d", changes);

    $display("END");
    $finish(0);
  end
endmodule
