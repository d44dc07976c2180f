// Reset testbench of gt_cal: no output may be unknown once EN has been low.
`timescale 1ps / 1ps

module gt_cal_reset_tb;

  localparam time PERIOD = 10000;
  localparam int EXPECTED_SAMPLES = 40;

  logic       clk;
  logic       en;
  logic       cmp;
  logic [4:0] code;
  logic       done;

  int unknown = 0;
  int samples = 0;

  gt_cal dut (
      .clk (clk),
      .en  (en),
      .cmp (cmp),
      .code(code),
      .done(done)
  );

  task automatic sample(input string what);
    logic [5:0] outputs;
    outputs = {done, code};
    samples++;
    for (int bit_index = 0; bit_index < 6; bit_index++) begin
      if ($isunknown(outputs[bit_index])) begin
        unknown++;
        $display("UNKNOWN %s at %0t ps: done=%b code=%b", what, $time, done, code);
      end
    end
  endtask

  initial begin
    // inputs unknown at power-up
    clk = 1'bx;
    en  = 1'bx;
    cmp = 1'bx;
    #(PERIOD);

    // EN low with no clock
    en = 1'b0;
    #(PERIOD / 10);
    sample("EN low, no clock");

    // clock running, comparator still unknown
    clk = 1'b0;
    repeat (10) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 4) sample("EN low, clocked");
      #(PERIOD / 4) clk = 1'b0;
    end

    // a whole search with a toggling comparator
    #(PERIOD / 5) en = 1'b1;
    repeat (29) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 4) sample("search");
      #(PERIOD / 4) clk = 1'b0;
      cmp = $urandom_range(0, 1);
    end

    if (samples != EXPECTED_SAMPLES) begin
      $display("FAIL %0d samples taken, not %0d", samples, EXPECTED_SAMPLES);
      unknown++;
    end
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
