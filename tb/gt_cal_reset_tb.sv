// Reset testbench of gt_cal: no output may be unknown once EN or the power-on reset has been low.
`timescale 1ps / 1ps

module gt_cal_reset_tb;

  localparam time PERIOD = 10000;
  localparam int EXPECTED_SAMPLES = 82;

  logic       clk;
  logic       cmp;

  // enable_dut sees EN low before its first search, the power-on reset idle
  logic       enable_en;
  logic       enable_por_n;
  logic [4:0] enable_code;
  logic       enable_done;

  // power_dut has EN high from time zero, so only the power-on reset clears it
  logic       power_en;
  logic       power_por_n;
  logic [4:0] power_code;
  logic       power_done;

  int unknown = 0;
  int samples = 0;

  gt_cal enable_dut (
      .clk  (clk),
      .en   (enable_en),
      .por_n(enable_por_n),
      .cmp  (cmp),
      .code (enable_code),
      .done (enable_done)
  );

  gt_cal power_dut (
      .clk  (clk),
      .en   (power_en),
      .por_n(power_por_n),
      .cmp  (cmp),
      .code (power_code),
      .done (power_done)
  );

  task automatic sample(input string what, input logic [5:0] outputs);
    samples++;
    for (int bit_index = 0; bit_index < 6; bit_index++) begin
      if ($isunknown(outputs[bit_index])) begin
        unknown++;
        $display("UNKNOWN %s at %0t ps: done, code = %b", what, $time, outputs);
        break;
      end
    end
  endtask

  task automatic sample_both(input string what);
    sample({"EN low first, ", what}, {enable_done, enable_code});
    sample({"EN high from power-up, ", what}, {power_done, power_code});
  endtask

  task automatic clock_cycles(input int count, input string what);
    repeat (count) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 4) sample_both(what);
      #(PERIOD / 4) clk = 1'b0;
      cmp = $urandom_range(0, 1);
    end
  endtask

  initial begin
    // power-up: clock and comparator unknown, EN unknown on one copy and high on the other
    clk          = 1'bx;
    cmp          = 1'bx;
    enable_en    = 1'bx;
    enable_por_n = 1'bx;
    power_en     = 1'b1;
    power_por_n  = 1'b0;
    #(PERIOD);

    // EN low on one copy, the power-on reset on the other, no clock
    enable_en    = 1'b0;
    enable_por_n = 1'b1;
    #(PERIOD / 10);
    sample_both("held, no clock");

    // clock running, comparator still unknown
    clk = 1'b0;
    clock_cycles(10, "held, clocked");

    // both released between edges: EN on one copy, the power-on reset on the other
    #(PERIOD / 5);
    enable_en   = 1'b1;
    power_por_n = 1'b1;
    clock_cycles(30, "search");

    if (samples != EXPECTED_SAMPLES) begin
      $display("FAIL %0d samples taken, not %0d", samples, EXPECTED_SAMPLES);
      unknown++;
    end
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
