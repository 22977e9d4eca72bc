`timescale 1ps/1fs

// BEHAVIOURAL COMPARATORS
// Comparator k sits at tap (k+1) LSB. A higher trim code lowers its threshold
// by one step. It samples on the falling edge of clk and drives dout 300 ps
// after the next rising edge, so a stopped clk freezes dout.
module comparator_bank (
  input  logic        clk,
  input  logic        cal,
  input  logic [74:0] trim,
  output logic [14:0] dout
);
  localparam int LSB_UV = 18750;

  int          offset_uv [15];
  int          step_uv  = 1500;
  int          noise_uv = 300;
  int          vin_uv   = 0;              // above vrefn
  int          seed     = 11;
  logic [14:0] stuck_high = '0;
  logic [14:0] stuck_low  = '0;
  logic [14:0] sampled    = '0;

  initial begin
    dout = 15'h5a5a;                      // power-up state
    foreach (offset_uv[k]) offset_uv[k] = 0;
  end

  function automatic int threshold_uv(int k);
    int trim_code = trim[5*k +: 5];
    return (k + 1) * LSB_UV + offset_uv[k] - ((2 * trim_code - 31) * step_uv) / 2;
  endfunction

  always @(negedge clk)
    for (int k = 0; k < 15; k++)
      sampled[k] <= (cal ? (k + 1) * LSB_UV : vin_uv) + $dist_normal(seed, 0, noise_uv) > threshold_uv(k);

  always @(posedge clk)
    dout <= #300 (sampled | stuck_high) & ~stuck_low;
endmodule


// HARNESS
module cal_harness;
  logic        clk     = 1'b0;
  logic        clk_cal = 1'b0;
  logic        rst_n;
  logic [14:0] dout;
  logic        cal, cal_done, cal_fault;
  logic [74:0] trim;
  logic [14:0] therm;
  logic [3:0]  code;

  real clk_period = 1000.0;
  real cal_period = 10000.0;
  bit  clk_on     = 1'b0;
  bit  cal_on     = 1'b0;

  humtri_cal dut (.*);
  comparator_bank bank (.clk(clk), .cal(cal), .trim(trim), .dout(dout));

  // Driven from x at time 0, so the asynchronous reset sees a falling edge
  // as it would at power-up.
  initial rst_n = 1'b0;

  // CLOCKS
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

  // MONITORS
  realtime release_time, cal_fall_time, done_rise_time;
  int      losses;                        // clk declared lost, in any state
  int      restarts;                      // search abandoned for a lost clk
  int      early_therm;                   // therm nonzero before cal_done
  int      failures;

  always @(posedge rst_n) release_time = $realtime;
  always @(negedge cal) if (rst_n) cal_fall_time = $realtime;
  always @(posedge cal_done) done_rise_time = $realtime;

  always @(posedge clk_cal)
    if (rst_n) begin
      if (dut.clk_lost) losses++;
      if (dut.clk_lost && dut.state == dut.SEARCH) restarts++;
    end

  always @(therm) if (therm != '0 && !cal_done) early_therm++;

  // TASKS
  task automatic clear_monitors();
    losses = 0;
    restarts = 0;
    early_therm = 0;
    cal_fall_time = 0;
    done_rise_time = 0;
  endtask

  task automatic check(input string name, input bit ok, input string detail = "");
    if (ok) $display("PASS %s %s", name, detail);
    else begin
      $display("FAIL %s %s", name, detail);
      failures++;
    end
  endtask

  task automatic set_offsets(input int seed_value, input int spread_uv);
    int s = seed_value;
    for (int k = 0; k < 15; k++) bank.offset_uv[k] = $dist_uniform(s, -spread_uv, spread_uv);
  endtask

  // Applies reset for a few clk_cal cycles and releases it at a time unrelated to both clocks.
  task automatic reset_pulse(input real offset_ps = 1234.5);
    rst_n = 1'b0;
    #(5.0 * cal_period + offset_ps);
    rst_n = 1'b1;
    clear_monitors();
  endtask

  task automatic wait_done(input real limit_ps, output bit done);
    realtime start = $realtime;
    done = 1'b0;
    while (!done && $realtime - start < limit_ps) begin
      #(cal_period);
      done = cal_done;
    end
  endtask

  function automatic real ideal_code(int k);
    return 15.5 + real'(bank.offset_uv[k]) / real'(bank.step_uv);
  endfunction

  // The search keeps the highest code whose threshold stays above the tap, so
  // ideal minus code lies in [0, 1). Decision noise may widen that by three
  // sigma on either side.
  function automatic bit code_fits(int k);
    real margin = 3.0 * real'(bank.noise_uv) / real'(bank.step_uv);
    real error = ideal_code(k) - real'(trim[5*k +: 5]);
    return error >= -margin && error < 1.0 + margin;
  endfunction

  task automatic check_codes(input string name);
    string misses = "";
    string codes = "";
    for (int k = 0; k < 15; k++) begin
      codes = {codes, $sformatf(" %0d", trim[5*k +: 5])};
      if (!code_fits(k))
        misses = {misses, $sformatf(" k%0d:%0d/%.2f", k + 1, trim[5*k +: 5], ideal_code(k))};
    end
    if (misses == "") check(name, 1'b1, {"codes", codes});
    else              check(name, 1'b0, {"misses", misses});
  endtask
endmodule
