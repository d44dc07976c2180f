// Self-checking testbench of gt_cal against a reference model of the search.
`timescale 1ps / 1ps

module gt_cal_tb;

  localparam time PERIOD = 10000;  // 100 MHz
  localparam int EXPECTED_CHECKS = 1072;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       por_n = 1'b1;
  logic       cmp = 1'b0;
  logic [4:0] code;
  logic       done;

  int failures = 0;
  int checks = 0;

  gt_cal dut (
      .clk  (clk),
      .en   (en),
      .por_n(por_n),
      .cmp  (cmp),
      .code (code),
      .done (done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // REFERENCE MODEL
  // Decision n (0 to 4) is taken at rising edge n + 3 after EN and settles bit 4 - n.
  // The code seen during cycle k (after edge k) follows from the decisions so far.
  function automatic logic [5:0] expected(input int edges, input logic [4:0] decisions);
    logic [4:0] value;
    int taken;
    value = 5'b10000;
    taken = edges - 2;
    if (taken < 0) taken = 0;
    if (taken > 5) taken = 5;
    for (int n = 0; n < taken; n++) begin
      value[4-n] = ~decisions[4-n];
      if (n < 4) value[3-n] = 1'b1;
    end
    return {edges >= 7, value};
  endfunction

  task automatic check(input string what, input logic [5:0] want);
    checks++;
    if ({done, code} !== want) begin
      failures++;
      if (failures <= 20)
        $display("FAIL %s at %0t ps: done=%b code=%b, expected done=%b code=%b", what, $time, done, code,
                 want[5], want[4:0]);
    end
  endtask

  // One search from EN low. The comparator answer for a trial code comes from a target
  // (cmp = code > target) or from a fixed pattern of five decisions, bit 4 first.
  task automatic search(input int target, input logic use_pattern, input logic [4:0] pattern, input time enable_phase,
                        input int hold_cycles);
    logic [4:0] decisions;
    int edges;
    en = 1'b0;
    @(posedge clk);
    #(PERIOD / 4);
    check("reset", 6'b010000);
    @(posedge clk);
    #(enable_phase);
    en = 1'b1;
    decisions = 5'b00000;
    edges = 0;
    while (edges < 7 + hold_cycles) begin
      @(posedge clk);
      edges++;
      #(PERIOD / 4);
      check($sformatf("target %0d pattern %b cycle %0d", target, pattern, edges), expected(edges, decisions));

      // comparator at the falling edge
      @(negedge clk);
      if (edges >= 2 && edges < 7) begin
        if (use_pattern) cmp = pattern[4-(edges-2)];
        else cmp = (code > target);
        decisions[4-(edges-2)] = cmp;
      end else begin
        cmp = $urandom_range(0, 1);
      end
    end
    if (!use_pattern) check($sformatf("final code for target %0d", target), {1'b1, 5'(target)});
  endtask

  // A search cut after some cycles, by EN low or by the power-on reset with EN high,
  // must return to the reset code at once and hold it, then search again.
  task automatic interrupt(input int cut, input logic by_power_on);
    string what;
    what = by_power_on ? "power-on reset" : "EN low";
    if (!by_power_on) begin
      en = 1'b0;
      @(posedge clk);
      #(PERIOD / 10);
    end
    en = 1'b1;
    cmp = !by_power_on;
    repeat (cut) @(posedge clk);
    #(PERIOD / 3);
    if (by_power_on) por_n = 1'b0;
    else en = 1'b0;
    #(PERIOD / 20);
    check($sformatf("%s after %0d cycles", what, cut), 6'b010000);
    repeat (2) @(posedge clk);
    #(PERIOD / 4);
    check($sformatf("held by %s, cut %0d", what, cut), 6'b010000);
    por_n = 1'b1;
    search(by_power_on ? 10 : 21, 1'b0, 5'b0, PERIOD / 5, 2);
  endtask

  initial begin
    // every target, EN at three phases of the clock
    for (int target = 0; target < 32; target++) search(target, 1'b0, 5'b0, PERIOD / 10 + (target % 3) * (PERIOD / 4), 4);

    // every comparator pattern
    for (int pattern = 0; pattern < 32; pattern++) search(0, 1'b1, 5'(pattern), PERIOD / 3, 6);

    // EN dropped, or the power-on reset pulsed with EN high, in the middle of a search
    for (int cut = 1; cut <= 8; cut++) interrupt(cut, 1'b0);
    for (int cut = 1; cut <= 8; cut++) interrupt(cut, 1'b1);

    if (checks != EXPECTED_CHECKS) begin
      $display("FAIL %0d checks ran, not %0d", checks, EXPECTED_CHECKS);
      failures++;
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(PERIOD * 5000);
    $display("FAIL bench did not finish");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
