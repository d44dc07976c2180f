// Self-checking testbench of gt_cal against a reference model of the search.
`timescale 1ps / 1fs

module gt_cal_tb;

  localparam time PERIOD = 10000;  // 100 MHz
  localparam int EXPECTED_CHECKS = 3563;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       por_n = 1'b1;
  logic       cmp = 1'b0;
  logic       bandcal = 1'b0;
  logic       div = 1'b0;
  logic [4:0] code;
  logic       done;
  logic [1:0] band;
  logic       hold;

  int failures = 0;
  int checks = 0;
  int counts[6];
  int cuts[4];

  gt_cal dut (
      .clk    (clk),
      .en     (en),
      .por_n  (por_n),
      .cmp    (cmp),
      .bandcal(bandcal),
      .div    (div),
      .code   (code),
      .done   (done),
      .band   (band),
      .hold   (hold)
  );

  always #(PERIOD / 2) clk = ~clk;

  // DIVOUT
  // Edges are placed at absolute times with femtosecond resolution, so a period of WINDOW * PERIOD / N
  // puts exactly N rising edges in the count window whatever the phase. A period of zero holds DIV low.
  real div_period = 0.0;
  real div_origin = 0.0;
  int  div_generation = 0;

  task automatic start_div(input real period, input real phase);
    div_period = period;
    div_origin = $realtime + phase;
    div_generation++;
  endtask

  always begin : divider
    int generation;
    longint half;
    real next;
    generation = div_generation;
    div = 1'b0;
    if (div_period > 0.0) begin
      half = 1;
      while (generation == div_generation) begin
        next = div_origin + half * div_period / 2.0;
        if (next > $realtime) #(next - $realtime);
        if (generation != div_generation) break;
        div = ~div;
        half++;

        // an edge on a clk edge would race the window gate
        if (div && longint'($realtime * 1000.0) % longint'(PERIOD * 1000) == longint'(PERIOD * 500)) begin
          failures++;
          $display("FAIL DIV rising edge on a clk edge at %0t", $realtime);
        end
      end
    end else begin
      wait (generation != div_generation);
    end
  end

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

  task automatic check_all(input string what, input logic [8:0] want);
    checks++;
    if ({done, hold, band, code} !== want) begin
      failures++;
      if (failures <= 20)
        $display("FAIL %s at %0t: done=%b hold=%b band=%0d code=%b, expected done=%b hold=%b band=%0d code=%b",
                 what, $time, done, hold, band, code, want[8], want[7], want[6:5], want[4:0]);
    end
  endtask

  // Without the band search HOLD stays low and BAND at the reset band.
  task automatic check(input string what, input logic [5:0] want);
    check_all(what, {want[5], 1'b0, 2'd1, want[4:0]});
  endtask

  // One search from EN low. The comparator answer for a trial code comes from a target
  // (cmp = code > target) or from a fixed pattern of five decisions, bit 4 first.
  task automatic search(input int target, input logic use_pattern, input logic [4:0] pattern, input time enable_phase,
                        input int hold_cycles);
    logic [4:0] decisions;
    int edges;
    en = 1'b0;
    bandcal = 1'b0;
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

  // BAND SEARCH MODEL
  // The final search runs as the first one, shifted by the count: the window opens SETTLE cycles after
  // the first search and lasts WINDOW cycles, the closed gate is back in the CLK domain two edges later,
  // and the count is read on the next edge. Without DIV it is read on the first edge after the window.
  int window;
  int shift_with_div;
  int shift_without_div;

  function automatic real period_for_count(input int count);
    return real'(window) * PERIOD / count;
  endfunction

  // f3 = 3 f0, DIV = f0 / 64
  function automatic real period_for_f3(input real f3_ghz);
    return 192.0e3 / f3_ghz;
  endfunction

  // The thresholds are read from the logic, so the runs at the ends of the f3 range check where they lie.
  function automatic logic [1:0] band_for_count(input int count);
    if (count > dut.COUNT_HIGH) return 2'd0;
    if (count < dut.COUNT_LOW) return 2'd2;
    return 2'd1;
  endfunction

  // One band search from EN low. The comparator compares the code with first_target in the first
  // search and with final_target in the final one, so the two results differ.
  task automatic band_search(input string what, input real period, input real phase, input logic [1:0] want_band,
                             input int first_target, input int final_target, input int hold_cycles);
    logic [4:0] first_decisions;
    logic [4:0] final_decisions;
    logic [5:0] swing;
    int shift;
    int edges;
    shift = period > 0.0 ? shift_with_div : shift_without_div;
    en = 1'b0;
    bandcal = 1'b1;
    start_div(period, phase);
    @(posedge clk);
    #(PERIOD / 4);
    check_all({what, ", reset"}, 9'b0_0_01_10000);
    @(posedge clk);
    #(PERIOD / 7);
    en = 1'b1;
    first_decisions = 5'b00000;
    final_decisions = 5'b00000;
    edges = 0;
    while (edges < shift + 7 + hold_cycles) begin
      @(posedge clk);
      edges++;
      #(PERIOD / 4);
      if (edges <= shift) begin
        swing = expected(edges, first_decisions);
        check_all($sformatf("%s, cycle %0d", what, edges), {1'b0, edges >= 2, 2'd1, swing[4:0]});
      end else begin
        swing = expected(edges - shift, final_decisions);
        check_all($sformatf("%s, cycle %0d", what, edges), {swing[5], !swing[5], want_band, swing[4:0]});
      end

      // comparator at the falling edge
      @(negedge clk);
      if (edges >= 2 && edges < 7) begin
        cmp = (code > first_target);
        first_decisions[4-(edges-2)] = cmp;
      end else if (edges >= shift + 2 && edges < shift + 7) begin
        cmp = (code > final_target);
        final_decisions[4-(edges-shift-2)] = cmp;
      end else begin
        cmp = $urandom_range(0, 1);
      end
    end
    check_all({what, ", final"}, {1'b1, 1'b0, want_band, 5'(final_target)});
  endtask

  // A band search cut by EN low or the power-on reset returns to the reset band, code and HOLD at once.
  task automatic band_interrupt(input int cut, input logic by_power_on);
    string what;
    what = by_power_on ? "power-on reset" : "EN low";
    en = 1'b0;
    bandcal = 1'b1;
    start_div(period_for_f3(134.0), 313.7);
    @(posedge clk);
    #(PERIOD / 10);
    en = 1'b1;
    repeat (cut) begin
      @(negedge clk);
      cmp = $urandom_range(0, 1);
    end
    #(PERIOD / 3);
    if (by_power_on) por_n = 1'b0;
    else en = 1'b0;
    #(PERIOD / 20);
    check_all($sformatf("band search cut by %s after %0d cycles", what, cut), 9'b0_0_01_10000);
    repeat (2) @(posedge clk);
    #(PERIOD / 4);
    check_all($sformatf("band search held by %s, cut %0d", what, cut), 9'b0_0_01_10000);
    por_n = 1'b1;
    band_search($sformatf("after %s at %0d", what, cut), period_for_f3(118.0), 977.3, 2'd2, 9, 22, 3);
  endtask

  task automatic threshold_search(input int count, input int index);
    band_search($sformatf("%0d DIV edges", count), period_for_count(count), 101.3 + index * 211.9, band_for_count(count),
                (index * 7 + 3) % 32, (index * 13 + 20) % 32, 2);
  endtask

  initial begin
    $timeformat(-12, 3, " ps", 0);
    window = dut.WINDOW;
    shift_with_div = 7 + dut.SETTLE + window + 3;
    shift_without_div = 7 + dut.SETTLE + window + 1;
    cuts = '{40, shift_with_div + 1, shift_with_div + 4, shift_with_div + 9};
    counts = '{dut.COUNT_LOW - 1, dut.COUNT_LOW, dut.COUNT_LOW + 1, dut.COUNT_HIGH - 1, dut.COUNT_HIGH, dut.COUNT_HIGH + 1};
    start_div(period_for_f3(126.0), 417.3);

    // every target, EN at three phases of the clock
    for (int target = 0; target < 32; target++) search(target, 1'b0, 5'b0, PERIOD / 10 + (target % 3) * (PERIOD / 4), 4);

    // every comparator pattern
    for (int pattern = 0; pattern < 32; pattern++) search(0, 1'b1, 5'(pattern), PERIOD / 3, 6);

    // EN dropped, or the power-on reset pulsed with EN high, in the middle of a search
    for (int cut = 1; cut <= 8; cut++) interrupt(cut, 1'b0);
    for (int cut = 1; cut <= 8; cut++) interrupt(cut, 1'b1);

    // band search across both thresholds, rising then falling
    foreach (counts[index]) threshold_search(counts[index], index);
    for (int index = $size(counts) - 1; index >= 0; index--) threshold_search(counts[index], index + $size(counts));

    // band search at the ends of the f3 range, at nominal, at the fastest ring and without DIV
    band_search("f3 118 GHz", period_for_f3(118.0), 611.1, 2'd2, 17, 4, 4);
    band_search("f3 134 GHz", period_for_f3(134.0), 59.9, 2'd0, 4, 29, 4);
    band_search("f3 118 GHz again", period_for_f3(118.0), 1203.7, 2'd2, 30, 1, 4);
    band_search("f3 126 GHz", period_for_f3(126.0), 333.3, 2'd1, 12, 19, 4);
    band_search("f0 46.2 GHz", period_for_f3(138.6), 871.5, 2'd0, 31, 0, 4);
    band_search("no DIV", 0.0, 0.0, 2'd2, 8, 26, 4);

    // band search cut in the count, just after the choice, in the final search and after DONE
    foreach (cuts[index]) begin
      band_interrupt(cuts[index], 1'b0);
      band_interrupt(cuts[index], 1'b1);
    end

    // BANDCAL low after a band search: reset band, 8-cycle search
    start_div(period_for_f3(134.0), 777.7);
    for (int target = 0; target < 32; target += 5) search(target, 1'b0, 5'b0, PERIOD / 10 + (target % 3) * (PERIOD / 4), 4);

    if (checks != EXPECTED_CHECKS) begin
      $display("FAIL %0d checks ran, not %0d", checks, EXPECTED_CHECKS);
      failures++;
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(PERIOD * 20000);
    $display("FAIL bench did not finish");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
