// Calibration logic with the ports of the swing search alone.
`timescale 1ps / 1ps

module gt_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       por_n,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       done
);

  assign code = 5'b10000;
  assign done = 1'b0;

endmodule
