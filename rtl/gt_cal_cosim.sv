// Single-vector shell of gt_cal for the ngspice d_cosim bridge.
`timescale 1ps / 1ps

// The bridge lists a vector's bits from the most significant down, so the SPICE instance reads
// [clk en por_n cmp bandcal div] and [done hold band1 band0 code4 code3 code2 code1 code0].
module gt_cal_cosim (
    input  logic [5:0] d_in,   // {clk, en, por_n, cmp, bandcal, div}
    output logic [8:0] d_out   // {done, hold, band[1:0], code[4:0]}
);

  gt_cal calibration (
      .clk    (d_in[5]),
      .en     (d_in[4]),
      .por_n  (d_in[3]),
      .cmp    (d_in[2]),
      .bandcal(d_in[1]),
      .div    (d_in[0]),
      .code   (d_out[4:0]),
      .band   (d_out[6:5]),
      .hold   (d_out[7]),
      .done   (d_out[8])
  );

endmodule
