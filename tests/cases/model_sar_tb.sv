// Drives gt_cal with a fixed comparator pattern and prints the code after every clock edge.
`timescale 1ps / 1ps

module model_sar_tb;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic cmp = 1'b0;
  logic [4:0] code;
  logic done;
  logic [7:0] pattern;
  integer edge_number;

  gt_cal dut (.clk(clk), .en(en), .por_n(1'b1), .cmp(cmp), .bandcal(1'b0), .div(1'b0), .code(code), .done(done),
             .band(), .hold());

  always #5000 clk = ~clk;

  initial begin
    if (!$value$plusargs("pattern=%b", pattern)) $fatal(1, "no pattern given");
    #12000 en = 1'b1;
    // decision k is taken at the (k + 3)rd edge after enable, behind the two-flop synchroniser
    for (edge_number = 1; edge_number <= 10; edge_number = edge_number + 1) begin
      cmp = (edge_number >= 3) ? pattern[edge_number - 3] : 1'b0;
      @(posedge clk);
      #1;
      $display("edge %0d code %0d done %0d", edge_number, code, done);
    end
    $finish;
  end

endmodule
