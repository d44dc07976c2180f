// Reset testbench of gt_cal: no output may be unknown once EN or the power-on reset has been low.
`timescale 1ps / 1ps

module gt_cal_reset_tb;

  localparam time PERIOD = 10000;
  localparam int EXPECTED_SAMPLES = 222;

  logic       clk;
  logic       cmp;
  logic       div;

  // enable_dut sees EN low before its first search, the power-on reset idle, BANDCAL low
  logic       enable_en;
  logic       enable_por_n;
  logic       enable_bandcal;
  logic [4:0] enable_code;
  logic       enable_done;
  logic [1:0] enable_band;
  logic       enable_hold;

  // power_dut has EN and BANDCAL high from time zero, so only the power-on reset clears it
  logic       power_en;
  logic       power_por_n;
  logic       power_bandcal;
  logic [4:0] power_code;
  logic       power_done;
  logic [1:0] power_band;
  logic       power_hold;

  int unknown = 0;
  int samples = 0;

  gt_cal enable_dut (
      .clk    (clk),
      .en     (enable_en),
      .por_n  (enable_por_n),
      .cmp    (cmp),
      .bandcal(enable_bandcal),
      .div    (div),
      .code   (enable_code),
      .done   (enable_done),
      .band   (enable_band),
      .hold   (enable_hold)
  );

  gt_cal power_dut (
      .clk    (clk),
      .en     (power_en),
      .por_n  (power_por_n),
      .cmp    (cmp),
      .bandcal(power_bandcal),
      .div    (div),
      .code   (power_code),
      .done   (power_done),
      .band   (power_band),
      .hold   (power_hold)
  );

  task automatic sample(input string what, input logic [8:0] outputs);
    samples++;
    for (int bit_index = 0; bit_index < 9; bit_index++) begin
      if ($isunknown(outputs[bit_index])) begin
        unknown++;
        $display("UNKNOWN %s at %0t ps: done, hold, band, code = %b", what, $time, outputs);
        break;
      end
    end
  endtask

  task automatic sample_both(input string what);
    sample({"EN low first, ", what}, {enable_done, enable_hold, enable_band, enable_code});
    sample({"EN high from power-up, ", what}, {power_done, power_hold, power_band, power_code});
  endtask

  task automatic clock_cycles(input int count, input string what);
    repeat (count) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 4) sample_both(what);
      #(PERIOD / 4) clk = 1'b0;
      cmp = $urandom_range(0, 1);
    end
  endtask

  // DIVOUT at f3 = 126 GHz, out of phase with the clock
  initial begin
    div = 1'bx;
    #(PERIOD + 137);
    forever begin
      div = 1'b0;
      #762;
      div = 1'b1;
      #762;
    end
  end

  initial begin
    // power-up: clock, comparator and DIV unknown, EN unknown on one copy and high on the other
    clk            = 1'bx;
    cmp            = 1'bx;
    enable_en      = 1'bx;
    enable_por_n   = 1'bx;
    enable_bandcal = 1'bx;
    power_en       = 1'b1;
    power_por_n    = 1'b0;
    power_bandcal  = 1'b1;
    #(PERIOD);

    // EN low on one copy, the power-on reset on the other, no clock
    enable_en      = 1'b0;
    enable_por_n   = 1'b1;
    enable_bandcal = 1'b0;
    #(PERIOD / 10);
    sample_both("held, no clock");

    // clock running, comparator still unknown
    clk = 1'b0;
    clock_cycles(10, "held, clocked");

    // both released between edges: EN on one copy, the power-on reset on the other
    #(PERIOD / 5);
    enable_en   = 1'b1;
    power_por_n = 1'b1;
    clock_cycles(100, "search");

    if (samples != EXPECTED_SAMPLES) begin
      $display("FAIL %0d samples taken, not %0d", samples, EXPECTED_SAMPLES);
      unknown++;
    end
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
