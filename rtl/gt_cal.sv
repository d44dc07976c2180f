// Successive-approximation search of the tail DAC code against the swing comparator.
`timescale 1ps / 1ps

module gt_cal (
    input  logic       clk,
    input  logic       en,    // asynchronous, active high
    input  logic       cmp,   // 1 while the swing is above target
    output logic [4:0] code,
    output logic       done
);

  localparam logic [4:0] RESET_CODE = 5'b10000;

  logic [1:0] enable_sync;
  logic [4:0] trial;  // one-hot bit under test

  // EN low resets every flop at once. Only enable_sync[0] samples a 1 as EN is released,
  // so only that flop can go metastable, and the second flop catches it.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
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
