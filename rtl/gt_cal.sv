// Successive-approximation search of the tail DAC code against the swing comparator, with an optional band search.
`timescale 1ps / 1ps

module gt_cal (
    input  logic       clk,
    input  logic       en,       // asynchronous, active high
    input  logic       por_n,    // power-on reset from VDDD, asynchronous, active low
    input  logic       cmp,      // 1 while the swing is above target
    input  logic       bandcal,  // static while EN is high
    input  logic       div,      // DIVOUT, f0 / 64, asynchronous to clk
    output logic [4:0] code,
    output logic       done,
    output logic [1:0] band,     // 0 lowest frequency, 2 highest
    output logic       hold      // varicap well held at 0.6 V
);

  localparam logic [4:0] RESET_CODE = 5'b10000;
  localparam logic [1:0] RESET_BAND = 2'd1;

  // BAND THRESHOLDS
  // A window of WINDOW clk cycles (10 ns) holds WINDOW * 10 ns * f0 / 64 rising edges of DIV, 446.25 at
  // f0 = 42 GHz. The bands lie about 3.5 % of f apart, so each threshold sits half a step (1.75 %) from that
  // count. Re-set BAND_STEP from the measured band steps; WINDOW must keep at least 400 edges at 39.3 GHz.
  localparam int SETTLE = 2;        // clk cycles from the last code change to the window
  localparam int WINDOW = 68;       // clk cycles
  localparam int TIMEOUT = 8;       // clk cycles after the window without DIV
  localparam real BAND_STEP = 0.035;
  localparam real NOMINAL_COUNT = WINDOW * 10.0e-9 * 42.0e9 / 64.0;
  localparam int COUNT_HIGH = int'(NOMINAL_COUNT * (1.0 + BAND_STEP / 2.0));  // 454, above it band 0
  localparam int COUNT_LOW = int'(NOMINAL_COUNT * (1.0 - BAND_STEP / 2.0));   // 438, below it band 2

  typedef enum logic [2:0] {
    SEARCH,        // the only step with BANDCAL low
    FIRST_SEARCH,  // reset band, well held
    COUNT,
    CHOOSE,
    RESTART
  } step_t;

  logic       reset_n;
  logic [1:0] enable_sync;
  logic [4:0] trial;  // one-hot bit under test
  step_t      step;
  logic [6:0] timer;
  logic       gate;
  logic [3:0] gate_sync;  // DIV domain from here
  logic [2:0] count_low;
  logic       middle_carry;
  logic [2:0] count_middle;
  logic       high_carry;
  logic [3:0] count_high;
  logic [1:0] gate_back;  // CLK domain again
  logic [9:0] measured;

  // EN low or the power-on reset holds every flop.
  assign reset_n = en & por_n;

  // Only enable_sync[0] samples a 1 as the reset is released, so only that flop can go
  // metastable, and the second flop catches it. BANDCAL is read one cycle later.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      enable_sync <= 2'b00;
      code        <= RESET_CODE;
      trial       <= RESET_CODE;
      done        <= 1'b0;
      band        <= RESET_BAND;
      hold        <= 1'b0;
      step        <= SEARCH;
      timer       <= '0;
      gate        <= 1'b0;
      gate_back   <= 2'b00;
      measured    <= '0;
    end else begin
      enable_sync <= {enable_sync[0], 1'b1};
      gate_back   <= {gate_back[0], gate_sync[3]};

      // BAND SEARCH REQUEST
      if (enable_sync == 2'b01 && bandcal) begin
        hold <= 1'b1;
        step <= FIRST_SEARCH;
      end

      // SEARCH
      if (enable_sync[1] && !done) begin
        code  <= (cmp ? code & ~trial : code) | (trial >> 1);
        trial <= trial >> 1;
        done  <= trial[0];
      end

      // END OF A SEARCH
      // The search idles with trial at zero until the band is chosen. The first search must not
      // raise DONE. HOLD stays high through the final search, so its code is found at the well
      // voltage at which the band was chosen, whatever VTUNE does during start-up.
      if (trial[0]) begin
        if (step == FIRST_SEARCH) begin
          done <= 1'b0;
          step <= COUNT;
        end else begin
          hold <= 1'b0;
        end
      end

      // COUNT WINDOW
      // The count is read once the gate, back from the DIV domain, has fallen, so it no longer
      // changes. Without DIV that gate never rises and the count stays at zero.
      if (step == COUNT) begin
        timer <= timer + 1'b1;
        if (timer == SETTLE - 1) gate <= 1'b1;
        if (timer == SETTLE + WINDOW - 1) gate <= 1'b0;
        if (timer >= SETTLE + WINDOW && (!gate_back[1] || timer == SETTLE + WINDOW + TIMEOUT)) begin
          measured <= {count_high, count_middle, count_low};
          step     <= CHOOSE;
        end
      end

      // BAND CHOICE
      if (step == CHOOSE) begin
        band  <= measured > COUNT_HIGH ? 2'd0 : measured < COUNT_LOW ? 2'd2 : 2'd1;
        code  <= RESET_CODE;
        step  <= RESTART;
      end

      // One cycle for the new band and the reset code to settle before the first trial.
      if (step == RESTART) begin
        trial <= RESET_CODE;
        step  <= SEARCH;
      end
    end
  end

  // DIV COUNTER
  // The count is kept in three short segments, and each carry waits one DIV edge in a flop, so no
  // adder spans the whole count in one DIV period. The gate goes back to the CLK domain from
  // gate_sync[3], two edges after the counter stops, when the last carry has been added.
  // The gate is low while the reset is released, so no DIV flop changes then.
  always_ff @(posedge div or negedge reset_n) begin
    if (!reset_n) begin
      gate_sync    <= '0;
      count_low    <= '0;
      middle_carry <= 1'b0;
      count_middle <= '0;
      high_carry   <= 1'b0;
      count_high   <= '0;
    end else begin
      gate_sync <= {gate_sync[2:0], gate};

      if (gate_sync[1]) count_low <= count_low + 1'b1;
      middle_carry <= gate_sync[1] && count_low == '1;
      if (middle_carry) count_middle <= count_middle + 1'b1;
      high_carry <= middle_carry && count_middle == '1;
      if (high_carry) count_high <= count_high + 1'b1;
    end
  end

endmodule
