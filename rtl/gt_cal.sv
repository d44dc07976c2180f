// Successive-approximation search of the tail DAC code against the swing comparator.
`timescale 1ps / 1ps

module gt_cal (
    input  logic       clk,
    input  logic       en,     // asynchronous, active high
    input  logic       por_n,  // power-on reset from VDDD, asynchronous, active low
    input  logic       cmp,    // 1 while the swing is above target
    output logic [4:0] code,
    output logic       done
);

  localparam logic [4:0] RESET_CODE = 5'b10000;

  logic       reset_n;
  logic [1:0] enable_sync;
  logic [4:0] trial;  // one-hot bit under test

  // EN low or the power-on reset holds every flop.
  assign reset_n = en & por_n;

  // Only enable_sync[0] samples a 1 as the reset is released, so only that flop can go
  // metastable, and the second flop catches it.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      enable_sync <= 2'b00;
      code        <= RESET_CODE;
      trial       <= RESET_CODE;
      done        <= 1'b0;
    end else begin
      enable_sync <= {enable_sync[0], 1'b1};

      // SEARCH
      if (enable_sync[1] && !done) begin
        code  <= (cmp ? code & ~trial : code) | (trial >> 1);
        trial <= trial >> 1;
        done  <= trial[0];
      end
    end
  end

endmodule
