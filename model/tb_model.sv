// Testbench of the macro's model with the calibration engine, for thresholds, tone and ramp records.
`timescale 1ps/1fs

module tb_model;
  localparam real STEP_PS     = 5.0;      // model integration step
  localparam real CLK_PS      = 1000.0;
  localparam real CAL_PS      = 10000.0;
  localparam real CAL_PHASE   = 3370.0;   // first clk_cal rising edge
  localparam real RELEASE_PS  = 211733.0; // reset release, off both clock grids
  localparam int  CAL_LIMIT   = 300;      // clk_cal cycles allowed for the calibration
  localparam real SPAN_V      = 0.045;    // threshold search around each tap
  localparam int  HALVINGS    = 12;       // 90 mV / 2^12 = 0.022 mV
  localparam int  SETTLE_CYCLES = 100;    // clk cycles between applying a source and the first sample
  localparam real TONE_SCALE  = 0.99;     // tone amplitude against half the reference span

  // SIGNALS
  real         vin, vrefp, vrefn;
  logic        clk = 1'b0;
  logic        clk_cal = 1'b0;
  logic        rst_n;
  logic        cal, cal_done, cal_fault, clkout;
  logic [74:0] trim;
  logic [14:0] dout, therm;
  logic [3:0]  code;

  humtri_adc #(.STEP_PS(STEP_PS)) adc (.vdd(1.2), .vss(0.0), .ibias(20.0e-6), .vin, .vrefp, .vrefn, .clk, .cal, .trim,
                                      .dout, .clkout);

  humtri_cal engine (.clk_cal, .rst_n, .clk(clkout), .dout, .cal, .trim, .cal_done, .cal_fault, .therm, .code);

  // CLOCKS
  always #(CLK_PS / 2.0) clk = !clk;

  initial begin
    #(CAL_PHASE);
    forever begin
      clk_cal = !clk_cal;
      #(CAL_PS / 2.0);
    end
  end

  // INPUT SOURCE
  // A tone is updated half a model step before the model reads it, with the value at the read.
  // A ramp of 2^16 samples moves about 5 uV a sample, so it steps once a cycle at the rising edge,
  // to its value at the next sampling edge, which spares the model an update at every step.
  typedef enum {HELD, TONE, RAMP} source_t;
  source_t source = HELD;
  realtime source_start;
  real     center_v, amplitude_v, tone_per_ps, ramp_start_v, ramp_per_ps;

  function automatic real source_v(input realtime t);
    case (source)
      TONE:    return center_v + amplitude_v * $sin(2.0 * 3.14159265358979 * tone_per_ps * (t - source_start));
      RAMP:    return ramp_start_v + ramp_per_ps * (t - source_start);
      default: return vin;
    endcase
  endfunction

  initial begin
    #(STEP_PS / 2.0);
    forever begin
      if (source == TONE) vin = source_v($realtime + STEP_PS / 2.0);
      #(STEP_PS);
    end
  end

  always @(posedge clk) if (source == RAMP) vin = source_v($realtime + CLK_PS / 2.0 + adc.slice_ps);

  // RECORDER
  // code is read a quarter period after each falling edge of clkout, away from the edges on
  // which the logic updates it. The sample taken at the slices' falling edge n is paired with
  // the code read after clkout's falling edge n + latency, the latency measured by a step.
  int  edge_count = 0;                    // clk falling edges at the pin
  int  first_edge, record_length;
  bit  recording = 1'b0;
  real sampled_v [];
  int  printed;
  int  latency;
  realtime done_time;

  always @(negedge clk) edge_count++;

  always @(negedge adc.clk_slice)
    if (recording && edge_count >= first_edge && edge_count < first_edge + record_length) begin
      sampled_v[edge_count - first_edge] = source == RAMP ? vin : source_v($realtime);
      if (edge_count == first_edge) $display("record %.3f", ($realtime - done_time) / 1000.0);
    end

  int read_index;

  always @(negedge clkout) begin
    read_index = edge_count - latency - first_edge;
    #(CLK_PS / 4.0);
    if (recording && read_index >= 0 && read_index < record_length) begin
      $display("sample %0d %.7f %0d", read_index, sampled_v[read_index], code);
      printed++;
    end
  end

  task automatic record(input int length);
    sampled_v = new[length];
    record_length = length;
    printed = 0;
    repeat (SETTLE_CYCLES) @(negedge clk);
    first_edge = edge_count + 1;
    recording = 1'b1;
    wait (printed == length);
    recording = 1'b0;
  endtask

  // A held step from mid-code 3 to mid-code 12 at a rising edge of clk is first sampled at the
  // next falling edge, m; the latency is the count of falling edges from m to the first read of 12.
  task automatic measure_latency();
    real lsb = (vrefp - vrefn) / 16.0;
    int  step_edge;
    vin = vrefn + 3.5 * lsb;
    repeat (8) @(negedge clk);
    @(posedge clk);
    vin = vrefn + 12.5 * lsb;
    step_edge = edge_count + 1;
    latency = -1;
    repeat (8) begin
      int read_edge;
      @(negedge clkout);
      read_edge = edge_count;
      #(CLK_PS / 4.0);
      if (latency < 0 && code == 4'd12) latency = read_edge - step_edge;
    end
    if (latency < 0) $fatal(1, "code did not follow a step from 3 to 12 within 8 cycles");
    $display("latency %0d", latency);
  endtask

  // THRESHOLD SEARCH
  // vin changes just after a clk falling edge; the decision read is the one sampled three cycles
  // later, and it is read just before the slices' next rising edge, before its successor arrives.
  task automatic decide(input int k, input real level, output bit decision);
    @(negedge clk);
    vin = level;
    repeat (4) @(negedge clk);
    @(posedge clk);
    #(adc.slice_ps - 1.0);
    decision = dout[k-1];
  endtask

  task automatic find_thresholds(input string label);
    for (int k = 1; k <= 15; k++) begin
      real tap = adc.tap_v(k);
      real low = tap - SPAN_V;
      real high = tap + SPAN_V;
      bit  low_decision, high_decision, decision;
      decide(k, low, low_decision);
      decide(k, high, high_decision);
      if (low_decision !== 1'b0 || high_decision !== 1'b1) begin
        $display("%s %0d %0d none %.7f", label, k, adc.trim_code(k), tap);
        continue;
      end
      repeat (HALVINGS) begin
        real middle = 0.5 * (low + high);
        decide(k, middle, decision);
        if (decision) high = middle;
        else          low = middle;
      end
      $display("%s %0d %0d %.7f %.7f %.7f", label, k, adc.trim_code(k), 0.5 * (low + high), tap, adc.threshold_v(k));
    end
  endtask

  // SEQUENCE
  string run;
  int    samples;
  int    cycles;

  initial begin
    rst_n = 1'b0;
    vin = 0.0;
    wait (adc.loaded);
    vrefp = adc.file_vrefp;
    vrefn = adc.file_vrefn;
    vin = 0.5 * (vrefp + vrefn);
    if (adc.slice_ps <= 0.0 || adc.slice_ps >= CLK_PS || adc.clkout_ps <= 0.0 || adc.clkout_ps >= CLK_PS)
      $fatal(1, "the recorder needs clock delays between 0 and one clk period");
    if (!$value$plusargs("run=%s", run)) $fatal(1, "no run given, use +run=nominal, drawn, tone, ramp or spectrum");
    if (!$value$plusargs("samples=%d", samples)) samples = 4096;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 2007;
    fork watchdog(); join_none
    $display("corner %s", adc.corner);
    $display("references %.7f %.7f", vrefp, vrefn);

    // CALIBRATION
    #(RELEASE_PS - $realtime);
    rst_n = 1'b1;
    fork
      wait (cal_done === 1'b1);
      begin
        repeat (CAL_LIMIT) @(posedge clk_cal);
        $fatal(1, "cal_done did not rise within %0d clk_cal cycles", CAL_LIMIT);
      end
    join_any
    disable fork;
    done_time = $realtime;
    $display("calibration %.3f %0b", ($realtime - RELEASE_PS) / 1000.0, cal_fault);

    // RUNS
    if (run == "nominal") begin
      adc.noise_on = 1'b0;
      find_thresholds("trimmed");
    end else if (run == "drawn") begin
      adc.noise_on = 1'b0;
      find_thresholds("trimmed");
      adc.noise_on = !$test$plusargs("no_noise");
      measure_latency();
      apply_tone(samples, cycles);
      record(samples);
      source = HELD;
      adc.noise_on = 1'b0;
      force trim = {15{5'd16}};
      force cal = 1'b0;
      find_thresholds("untrimmed");
    end else if (run == "tone" || run == "spectrum") begin
      measure_latency();
      apply_tone(samples, cycles);
      record(samples);
    end else if (run == "ramp") begin
      measure_latency();
      apply_ramp(samples);
      record(samples);
    end else begin
      $fatal(1, "unknown run '%s'", run);
    end

    $display("END");
    $finish(0);
  end

  // The model steps forever, so a run that stalls is ended by the length it may take.
  task automatic watchdog();
    realtime limit = RELEASE_PS + CAL_LIMIT * CAL_PS + 3 * 15 * (HALVINGS + 2) * 6.0 * CLK_PS
                     + (samples + SETTLE_CYCLES + 30) * CLK_PS;
    #(limit);
    $fatal(1, "run '%s' did not end within %.0f ns", run, limit / 1000.0);
  endtask

  // SOURCES
  task automatic apply_tone(input int length, input int tone_cycles);
    center_v = 0.5 * (vrefp + vrefn);
    amplitude_v = TONE_SCALE * 0.5 * (vrefp - vrefn);
    tone_per_ps = real'(tone_cycles) / (length * CLK_PS);
    $display("tone %0d %0d %.7f %.7f %0d", tone_cycles, length, center_v, amplitude_v, SETTLE_CYCLES);
    @(negedge clk);
    source_start = $realtime;
    source = TONE;
  endtask

  // The ramp runs from one LSB below vrefn to one LSB above vrefp over the record, and starts
  // that much lower for the settling cycles before it.
  task automatic apply_ramp(input int length);
    real lsb = (vrefp - vrefn) / 16.0;
    ramp_per_ps = (vrefp - vrefn + 2.0 * lsb) / (length * CLK_PS);
    ramp_start_v = vrefn - lsb - ramp_per_ps * (SETTLE_CYCLES + 1) * CLK_PS;
    $display("ramp %.7f %.7f %0d", vrefn - lsb, vrefp + lsb, length);
    @(negedge clk);
    source_start = $realtime;
    source = RAMP;
  endtask

endmodule
