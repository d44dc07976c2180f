// Single-vector shell of gt_cal for the ngspice d_cosim bridge.
`timescale 1ps / 1ps

// The bridge lists a vector's bits from the most significant down, so the
// SPICE instance reads [clk en por_n cmp] and [done code4 code3 code2 code1 code0].
module gt_cal_cosim (
    input  logic [3:0] d_in,   // {clk, en, por_n, cmp}
    output logic [5:0] d_out   // {done, code[4:0]}
);

  gt_cal calibration (
      .clk  (d_in[3]),
      .en   (d_in[2]),
      .por_n(d_in[1]),
      .cmp  (d_in[0]),
      .code (d_out[4:0]),
      .done (d_out[5])
  );

endmodule
