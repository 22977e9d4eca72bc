// Wrapper of humtri_cal with flat vectors for ngspice d_cosim.
`timescale 10ps/10ps

// The Icarus shim reports an error whenever ngspice rolls its analog step back by more than one
// tick behind an event it has already passed on, and the rollbacks seen reach about 4 ps. A 10 ps
// tick keeps them inside one tick. The logic has no delays of its own, and its inputs change at
// least 100 ps apart from the clock edges that sample them, so the coarser tick loses nothing.

// Icarus under d_cosim hangs on a port wider than 32 bits, so the 97-bit
// output vector leaves in slices. The slices are declared from the top down,
// and the node list of the d_cosim instance reads dq[96] down to dq[0].
module humtri_cal_cosim (
  input  logic [17:0] din,                // {dout[14:0], rst_n, clk_cal, clk}
  output logic        dq_96,
  output logic [31:0] dq_95_64,
  output logic [31:0] dq_63_32,
  output logic [31:0] dq_31_0
);

  logic [96:0] dq;                        // {code[3:0], therm[14:0], cal_fault, cal_done, trim[74:0], cal}

  assign {dq_96, dq_95_64, dq_63_32, dq_31_0} = dq;

  humtri_cal engine (
    .clk       (din[0]),
    .clk_cal   (din[1]),
    .rst_n     (din[2]),
    .dout      (din[17:3]),
    .cal       (dq[0]),
    .trim      (dq[75:1]),
    .cal_done  (dq[76]),
    .cal_fault (dq[77]),
    .therm     (dq[92:78]),
    .code      (dq[96:93])
  );

endmodule
