// Start-up offset calibration of the Humtri comparators and release of their outputs.
`timescale 10ps/10ps

module humtri_cal (
  input  logic        clk_cal,
  input  logic        rst_n,
  input  logic        clk,
  input  logic [14:0] dout,
  output logic        cal,
  output logic [74:0] trim,
  output logic        cal_done,
  output logic        cal_fault,
  output logic [14:0] therm,
  output logic [3:0]  code
);

  localparam int unsigned SETTLE   = 3;   // DAC, comparator pipeline, synchroniser
  localparam int unsigned VOTES    = 8;
  localparam int unsigned TRIPS    = 4;   // round trips before clk counts as present
  localparam int unsigned TIMEOUT  = 8;   // clk_cal cycles an echo may take
  localparam logic [4:0]  MIDSCALE = 5'd16;

  // RESET SYNCHRONISERS
  logic [1:0] reset_cal_pipe, reset_clk_pipe;
  logic       reset_cal_n, reset_clk_n;

  always_ff @(posedge clk_cal or negedge rst_n)
    if (!rst_n) reset_cal_pipe <= '0;
    else        reset_cal_pipe <= {reset_cal_pipe[0], 1'b1};

  // Every register of the clk domain takes the falling edge, on which dout is captured, so that
  // each path in that domain has a whole period at 1 GHz.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) reset_clk_pipe <= '0;
    else        reset_clk_pipe <= {reset_clk_pipe[0], 1'b1};

  assign reset_cal_n = reset_cal_pipe[1];
  assign reset_clk_n = reset_clk_pipe[1];

  // CLOCK PRESENCE HANDSHAKE
  // A flop toggled by clk and sampled by clk_cal aliases, so clk is detected by a
  // request that clk has to echo back through its own synchroniser. The request
  // leaves reset at 1 against an echo of 0, so the first round trip is a real one.
  logic       request;
  logic [1:0] echo_pipe;                  // clk domain
  logic [1:0] return_pipe;                // clk_cal domain
  logic [2:0] trip_count;
  logic [3:0] wait_count;
  logic       clk_present;
  logic       clk_lost;
  logic       trip_done;

  always_ff @(negedge clk or negedge reset_clk_n)
    if (!reset_clk_n) echo_pipe <= '0;
    else              echo_pipe <= {echo_pipe[0], request};

  always_ff @(posedge clk_cal or negedge reset_cal_n)
    if (!reset_cal_n) return_pipe <= '0;
    else              return_pipe <= {return_pipe[0], echo_pipe[1]};

  assign trip_done = (return_pipe[1] == request);
  assign clk_lost  = !trip_done && (wait_count == TIMEOUT - 1);

  always_ff @(posedge clk_cal or negedge reset_cal_n)
    if (!reset_cal_n) begin
      request     <= 1'b1;
      trip_count  <= '0;
      wait_count  <= '0;
      clk_present <= 1'b0;
    end else if (trip_done) begin
      request    <= !request;
      wait_count <= '0;
      if (trip_count < TRIPS) trip_count <= trip_count + 1'b1;
      if (trip_count >= TRIPS - 1) clk_present <= 1'b1;
    end else if (clk_lost) begin
      trip_count  <= '0;
      clk_present <= 1'b0;
    end else begin
      wait_count <= wait_count + 1'b1;
    end

  // DOUT SYNCHRONISER
  logic [14:0] dout_meta, dout_sync;

  always_ff @(posedge clk_cal or negedge reset_cal_n)
    if (!reset_cal_n) begin
      dout_meta <= '0;
      dout_sync <= '0;
    end else begin
      dout_meta <= dout;
      dout_sync <= dout_meta;
    end

  // SEARCH ENGINE
  typedef enum logic [1:0] {WAIT_CLK, SEARCH, FLUSH, DONE} state_t;

  state_t      state;
  logic [2:0]  bit_index;                 // trim bit under test, 4 down to 0
  logic [3:0]  step;                      // 0..2 settle, 3..10 vote
  logic [3:0]  votes [15];
  logic [4:0]  trim_code [15];
  logic        lost_in_search;
  logic        code_at_end;

  always_comb begin
    code_at_end = 1'b0;
    for (int k = 0; k < 15; k++)
      if (trim_code[k] == 5'd0 || trim_code[k] == 5'd31) code_at_end = 1'b1;
  end

  // A loss of clk restarts the search from midscale and is remembered, so
  // cal_fault reports it even when the repeated search ends in range.
  always_ff @(posedge clk_cal or negedge reset_cal_n)
    if (!reset_cal_n) begin
      state          <= WAIT_CLK;
      bit_index      <= 3'd4;
      step           <= '0;
      lost_in_search <= 1'b0;
      cal            <= 1'b1;
      cal_done       <= 1'b0;
      cal_fault      <= 1'b0;
      for (int k = 0; k < 15; k++) begin
        votes[k]     <= '0;
        trim_code[k] <= MIDSCALE;
      end
    end else begin
      case (state)
        WAIT_CLK:
          if (clk_present) begin
            state     <= SEARCH;
            bit_index <= 3'd4;
            step      <= '0;
          end

        SEARCH:
          if (clk_lost) begin
            state          <= WAIT_CLK;
            lost_in_search <= 1'b1;
            for (int k = 0; k < 15; k++) begin
              votes[k]     <= '0;
              trim_code[k] <= MIDSCALE;
            end
          end else if (step < SETTLE) begin
            step <= step + 1'b1;
          end else if (step < SETTLE + VOTES - 1) begin
            step <= step + 1'b1;
            for (int k = 0; k < 15; k++)
              votes[k] <= votes[k] + dout_sync[k];
          end else begin
            step <= '0;
            for (int k = 0; k < 15; k++) begin
              votes[k] <= '0;
              if (votes[k] + dout_sync[k] > VOTES / 2)
                trim_code[k][bit_index] <= 1'b0;
              if (bit_index != 3'd0)
                trim_code[k][bit_index - 1'b1] <= 1'b1;
            end
            if (bit_index == 3'd0) begin
              state <= FLUSH;
              cal   <= 1'b0;
            end else begin
              bit_index <= bit_index - 1'b1;
            end
          end

        // cal_done waits one cycle after cal so the mux and the comparator
        // pipeline have dropped every calibration decision.
        FLUSH: begin
          state     <= DONE;
          cal_done  <= 1'b1;
          cal_fault <= code_at_end || lost_in_search;
        end

        default: ;
      endcase
    end

  always_comb
    for (int k = 0; k < 15; k++)
      trim[5*k +: 5] = trim_code[k];

  // OUTPUT RELEASE
  // A sample taken by the comparators at falling edge n of clk is in dout after
  // rising edge n+1, in therm at falling edge n+1 and in code at falling edge n+4.
  logic [1:0] done_pipe;
  logic       release_n;

  always_ff @(negedge clk or negedge reset_clk_n)
    if (!reset_clk_n) done_pipe <= '0;
    else              done_pipe <= {done_pipe[0], cal_done};

  // dout changes shortly after the rising edge of clk, so it is captured on the falling
  // edge, half a cycle away from that window. At the slow corner a small overdrive's
  // dout leaves little of that half cycle, so therm is held at zero through its reset
  // until cal_done has crossed, rather than through a gate in front of its D input,
  // and it drives its port straight from the register.
  assign release_n = reset_clk_n && done_pipe[1];

  always_ff @(negedge clk or negedge release_n)
    if (!release_n) therm <= '0;
    else            therm <= dout;

  // ENCODER
  // One-hot at the thermometer's top, then pairs of it, then the OR of each code bit,
  // a register between each, since the slow corner leaves room for about one gate in
  // a period after a register's clock-to-output and setup. A bubble in therm gives a
  // wrong code, as bubble-tolerant encoding is not part of this design.
  logic [15:0] level;
  logic [15:1] top;
  logic [3:0]  pairs [4];                 // for each code bit, up to four pairs of its counts

  assign level = {1'b0, therm};

  always_ff @(negedge clk or negedge reset_clk_n)
    if (!reset_clk_n) top <= '0;
    else              top <= level[14:0] & ~level[15:1];

  // Code bit b is set by the counts 1..15 that have bit b set, taken in pairs in
  // rising order.
  always_ff @(negedge clk or negedge reset_clk_n)
    if (!reset_clk_n)
      for (int b = 0; b < 4; b++) pairs[b] <= '0;
    else
      for (int b = 0; b < 4; b++) begin
        int member;
        pairs[b] <= '0;
        member = 0;
        for (int count = 1; count <= 15; count++)
          if (count[b]) begin
            if (top[count]) pairs[b][member / 2] <= 1'b1;
            member++;
          end
      end

  always_ff @(negedge clk or negedge reset_clk_n)
    if (!reset_clk_n) code <= '0;
    else
      for (int b = 0; b < 4; b++) code[b] <= |pairs[b];

endmodule
