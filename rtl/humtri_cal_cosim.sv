// Single-vector wrapper of humtri_cal for ngspice d_cosim.
`timescale 1ps/1ps

module humtri_cal_cosim (
  input  logic [17:0] din,                // {dout[14:0], rst_n, clk_cal, clk}
  output logic [96:0] dq                  // {code[3:0], therm[14:0], cal_fault, cal_done, trim[74:0], cal}
);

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
