# gt_cal calibration logic

gt_cal is a five-bit successive-approximation search that sets the tail DAC code so that the core swing meets its target. With BANDCAL high it first counts DIVOUT at the reset band, switches to the band nearest 126 GHz and repeats the search there. It is written in SystemVerilog (rtl/gt_cal.sv) and runs inside ngspice through d_cosim on Icarus. The subcircuit gt_cal_io (spice/gt_cal_io.spice) places kit standard cells at every bridge, so the analog blocks see only transistor-level drivers and loads.

## Search

Two flops synchronise EN. EN low, or the power-on reset POR_N from gt_por, resets every flop at once, which holds CODE at 10000, BAND at 1 and DONE and HOLD low. The asynchronous reset is EN and POR_N together, so EN tied high or raised before the supplies are up still starts the search from the reset code. gt_por holds POR_N low until VDDD is up and gt_bias shows its reference current and swing target up, and gt_cal_io starts the ring with EN and POR_N together, so the search never runs before there is a swing to find (see `doc/blocks/gt_por.md`). When the reset is released only the first synchroniser flop samples a 1, so it is the only flop that can go metastable.

At the second rising edge after EN the search starts with the reset code already applied, so the bit 4 trial costs no extra cycle. In each cycle the code changes after the rising edge, the DAC and detector settle, the comparator decides at the falling edge, and the next rising edge registers the bit. A comparator output of 1 (swing above target) clears the bit under trial, and the next lower bit is set for its own trial.

| Rising edge after EN | Action | CODE after the edge | DONE |
|---|---|---|---|
| 1 | first synchroniser flop set | 10000 | 0 |
| 2 | search starts | 10000 | 0 |
| 3 | bit 4 registered, bit 3 on trial | b4 1000 | 0 |
| 4 | bit 3 registered | b4 b3 100 | 0 |
| 5 | bit 2 registered | b4 b3 b2 10 | 0 |
| 6 | bit 1 registered | b4 b3 b2 b1 1 | 0 |
| 7 | bit 0 registered | b4 b3 b2 b1 b0 | 1 |

DONE rises at the seventh rising edge, one cycle inside the 8-cycle limit of the specification. CODE then holds, whatever the comparator does, until EN goes low again. With BANDCAL low this is the whole sequence, BAND stays at 1 and HOLD stays low.

## Band search

BANDCAL is read at the second rising edge after EN, a cycle after the reset is released, so it must be set before EN rises and held while EN is high. With BANDCAL high the logic runs the swing search at band 1 with HOLD high, counts DIVOUT over a fixed window, chooses the band and runs the swing search again from the reset code.

| Rising edge after EN | Action | CODE after the edge | BAND | HOLD | DONE |
|---|---|---|---|---|---|
| 2 | BANDCAL read | 10000 | 1 | 1 | 0 |
| 3 to 7 | swing search as above, without DONE | first result | 1 | 1 | 0 |
| 9 | count window opens | first result | 1 | 1 | 0 |
| 77 | count window closes | first result | 1 | 1 | 0 |
| 80 | count loaded into the CLK domain | first result | 1 | 1 | 0 |
| 81 | band chosen | 10000 | new | 1 | 0 |
| 82 | settling cycle | 10000 | new | 1 | 0 |
| 83 to 87 | swing search at the new band | final result | new | 1 | 0 |
| 87 | search ends | final result | new | 0 | 1 |

The count is loaded at edge 80 whenever four DIVOUT periods fit in one CLK period (DIVOUT above about 450 MHz), so DONE rises about 0.87 us after EN. Without DIVOUT the count is read at edge 78 and DONE rises at edge 85.

The window opens two cycles (SETTLE) after the last code change, so the swing and the prescaler have settled. HOLD rises at edge 2, so the well moves during the first search. That search only has to bring the swing up for the prescaler, and the well has seven cycles to settle before the window opens.

HOLD stays high until DONE, not only until the count. The final code is then found with the well at 0.6 V, where the band was chosen, and not at whatever VTUNE an unlocked loop drives during start-up. The settling cycle after the band choice gives the switched capacitors and the reset code 15 ns before the first decision, as the reset code has at the start of a search.

### Window and thresholds

A window of WINDOW cycles of CLK holds WINDOW x 10 ns x f0 / 64 rising edges of DIVOUT. With WINDOW = 68 this is 446.25 edges at f = 126 GHz, 417.9 at 118 GHz (f0 = 39.3 GHz) and 474.6 at 134 GHz. One edge is 0.22 % of f. The window is not locked to DIVOUT, so the count is the edge count rounded up or down.

The bands lie about 3.5 % of f apart. Each threshold therefore sits half a band step from the nominal count, and the logic chooses the band that brings the ring nearest 126 GHz:

| Count | Ring at band 1 | Band chosen |
|---|---|---|
| above COUNT_HIGH (454) | more than 1.75 % fast | 0, more tank capacitance |
| COUNT_LOW to COUNT_HIGH | within 1.75 % | 1 |
| below COUNT_LOW (438) | more than 1.75 % slow | 2, less capacitance |

| Local parameter | Value | Meaning |
|---|---|---|
| SETTLE | 2 | CLK cycles from the last code change to the window |
| WINDOW | 68 | window length in CLK cycles (680 ns) |
| BAND_STEP | 0.035 | step between adjacent bands, as a fraction of f |
| COUNT_HIGH | 454 | nominal count x (1 + BAND_STEP / 2), rounded |
| COUNT_LOW | 438 | nominal count x (1 - BAND_STEP / 2), rounded |
| TIMEOUT | 8 | CLK cycles after the window at which the count is read whatever DIVOUT does |

The thresholds are computed from WINDOW and BAND_STEP in the RTL, so BAND_STEP alone is re-set once the band steps have been measured. WINDOW must keep at least 400 edges at the slowest ring (39.3 GHz).

### Clock-domain crossing

DIVOUT clocks its own counter, and the two domains meet only at synchronisers and at one loaded register:

- The window gate is a CLK flop. Two DIV flops (gate_sync[0] and gate_sync[1]) synchronise it, and gate_sync[1] enables the counter, so the counter sees a clean gate whatever the phase.
- The 10-bit count is kept in segments of 3, 3 and 4 bits, and each carry waits one DIV edge in a flop, so no adder spans the count in one DIV period. Two more DIV flops (gate_sync[2] and gate_sync[3]) delay the gate by those two edges.
- gate_sync[3] returns to the CLK domain through two flops (gate_back). The count is loaded into the CLK register `measured` at the first edge after the window at which gate_back[1] is low. The counter had then stopped at least one CLK period earlier, so every bit is steady when it is sampled, and no Gray code is needed.
- Without DIVOUT the gate never reaches the counter, gate_back stays low and the count of zero gives band 2. If DIVOUT stops with the gate open, the count is read TIMEOUT cycles after the window.
- The DIV flops share the asynchronous reset. The gate is low whenever the reset is released, so no DIV flop changes then.

A DIVOUT slower than about 20 MHz can still be counting when the count is read, after TIMEOUT or before its gate has come back. Its count is then below 16, and a read during an increment also gives less than 16, so band 2 is chosen.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | in | 100 MHz clock, also the comparator strobe |
| en | in | asynchronous enable, active high |
| por_n | in | power-on reset from gt_por, asynchronous, active low |
| cmp | in | comparator output, 1 while the swing is above target |
| bandcal | in | CMOS pin, high at enable to run the band search, static while EN is high |
| div | in | DIVOUT from the prescaler, f0 / 64 (590 to 720 MHz), asynchronous to clk |
| code[4:0] | out | DAC code, reset value 10000 |
| done | out | high once the search has ended |
| band[1:0] | out | band in use: 0 lowest frequency (most tank capacitance), 1 reset band, 2 highest frequency. 3 is never used |
| hold | out | high while the varicap well is held at its internal 0.6 V instead of VTUNE, low in reset and after DONE |

Generic synthesis with Yosys gives 57 flops (16 of them in the DIV domain) and 113 gates.

## Bridge subcircuit

gt_cal_cosim (rtl/gt_cal_cosim.sv) wraps gt_cal in one input vector {clk, en, por_n, cmp, bandcal, div} and one output vector {done, hold, band[1:0], code[4:0]}. d_cosim lists the bits of a vector from the most significant down, so the SPICE instance names the bits in that order. `make rtl` compiles the wrapper into build/rtl/gt_cal_cosim.vvp, and the model line names it as `$ROOT/build/rtl/gt_cal_cosim.vvp`, which signoff links into each run folder.

The gt_cal_io below still bridges the earlier shell of four inputs and six outputs, so BANDCAL, DIV, BAND and HOLD have no kit cells and no SPICE pins yet, and the SPICE instance must follow the new vectors before the next cosimulation.

| gt_cal_io port | Driven by | Load it is sized for |
|---|---|---|
| CLKC | sg13g2_buf_2 then sg13g2_buf_4 from CLKIN | StrongARM clock, about 30 fF |
| DN4..DN0 | sg13g2_inv_4, low while the bit is 1 | DAC switch gates, up to 0.1 pF |
| CODE4..CODE0, DONE | sg13g2_buf_2 | observation pins |
| ENB1..ENB3 | sg13g2_inv_4 each, after a delay pair | base-feed PMOS switch, 20 um of gate |
| POR_N (input) | gt_por's sg13g2_inv_2 | one sg13g2_buf_1 into the bridge and one sg13g2_nand2_2 input |

CMP enters through a sg13g2_buf_1, so the comparator latch sees one standard-cell input. The bridge models stand for the SAR flops: the adc_bridge switches at VDDD/2, and the d_cosim delay of 200 ps and the dac_bridge edges of 50 ps match a sg13g2_dfrbpq_1 into a few fF at the typical corner.

Note that d_cosim has not run the Verilog at the operating point, so every bridge output is 0 there and the DAC sees code 00000. The reset code reaches DN4 about 0.3 ns into the transient. A deck that needs the reset code settled must hold EN low for at least the DAC settling time (2.5 ns) before releasing it.

The three enable drives start from EN and POR_N through a sg13g2_nand2_2 and a sg13g2_inv_4, so the ring starts with the search and its staggered kick lands on tails that carry their current. The inverter gives the stagger as sharp an edge as EN had, which the start from enable needs. They have the same final inverter and wire load, so the core stays symmetric once enabled. The order of the falling edges is set by the stages in front of each driver: two sg13g2_inv_4 for ENB1, sg13g2_inv_1 and sg13g2_inv_2 for ENB2, and a sg13g2_buf_1 for ENB3. ENB1 therefore passes through three cells, because no single kit cell gives a 30 ps step. We tried tied-input sg13g2_nand2_1 and sg13g2_nor2_1 stages as well, which gave steps of 40 to 107 ps.

## Verification

`make -s logic-bench` builds and runs two Icarus testbenches and prints `failures` and `unknown_outputs`. It exits non-zero when a testbench does not compile, does not run or does not print its figure.

- tb/gt_cal_tb.sv checks every output at every cycle against a reference model. With BANDCAL low it runs all 32 targets (EN released at three clock phases), all 32 comparator patterns, CODE held after DONE with a toggling comparator, EN dropped after 1 to 8 cycles, and POR_N pulsed low after 1 to 8 cycles with EN high, each with DIVOUT running, BAND at 1 and HOLD low. With BANDCAL high it runs DIVOUT at exactly COUNT_LOW - 1, COUNT_LOW, COUNT_LOW + 1, COUNT_HIGH - 1, COUNT_HIGH and COUNT_HIGH + 1 edges a window, in rising and then falling order, at f3 = 118, 134, 118 again and 126 GHz, at f0 = 46.2 GHz and without DIVOUT. Every band search checks the first search, the count phase, the band, the repeated search (with a different target), HOLD and the DONE edge. Band searches are also cut by EN or POR_N in the count, just after the band choice, in the final search and after DONE. Seven searches with BANDCAL low close the run, so the 8-cycle search and band 1 return after a band search. It runs 3563 checks and counts a different number as a failure.
- DIVOUT edges are placed at absolute times with femtosecond resolution and a phase not aligned to CLK. A period of WINDOW x 10 ns / N then puts exactly N rising edges in the window, and a rising edge on a CLK edge counts as a failure.
- tb/gt_cal_reset_tb.sv runs two copies of the logic from time zero with DIVOUT unknown and then running. One starts with every input unknown and is cleared by EN low, with BANDCAL low. The other has EN and BANDCAL high from time zero and is cleared by POR_N alone, so it runs the band search. Both are clocked with an unknown comparator. Any unknown bit of CODE, DONE, BAND or HOLD at any of the 222 samples counts.

`make -s logic-bench` on the RTL printed `failures = 0` and `unknown_outputs = 0`. Both testbenches also passed, by hand and outside the bench, on the routed netlist of the `make flow` run below (build/flow/results/ihp-sg13g2/gt_cal/base/6_final.v) with the platform's cell models and no delays, with the logic's local parameters written into the copy of tb/gt_cal_tb.sv.

The planted fault tests/faults/gt_cal_band_direction.patch makes a count above COUNT_HIGH choose band 2 and a count below COUNT_LOW band 0. On a patched copy the bench printed `failures = 188`, and the earlier fault that inverts the comparator still applies to the new RTL and gave `failures = 3124`.

benches/cosim_smoke.sp runs gt_cal_io alone in ngspice with the kit cells, a 100 MHz clock through 50 ohm, EN released at 12 ns and a comparator pattern through 2 kohm that should leave code 01101. The run takes about 50 s. Results from `signoff sim` at each corner, taken with the earlier shell before the band search:

| Corner | cal_cycles | cal_code | switch_code | Clock to DN (ps) | ENB1 to ENB2 (ps) | ENB2 to ENB3 (ps) |
|---|---|---|---|---|---|---|
| tt | 7 | 13 | 13 | 431 | 28 | 23 |
| ss_cold | 7 | 13 | 13 | 502 | 38 | 31 |
| ss_hot | 7 | 13 | 13 | 507 | 39 | 32 |
| ff_cold | 7 | 13 | 13 | 385 | 21 | 16 |
| ff_hot | 7 | 13 | 13 | 391 | 22 | 16 |

switch_code is the code read back from DN4..DN0, so it checks the polarity of the DAC drives. The clock-to-DN delay leaves at least 4.4 ns of the half cycle before the strobe for the DAC and detector to settle.

## Physical implementation

gt_cal is placed and routed with the stock OpenROAD-flow-scripts flow for ihp-sg13g2. `make flow` runs flow/run.sh, which copies the RTL, flow/config.mk, the SDC and two small Tcl files into build/flow, runs the flow to its final stage on two cores with a fixed router seed (OR_SEED = 7), and then times the routed netlist with OpenSTA. Synthesis reads the SystemVerilog through the slang frontend. With the band search four runs took 125 to 200 s each on this machine, with other jobs beside them.

The block is small, so the floorplan is set by the power grid and not by the cells. The platform's grid needs a core of at least 100 um a side, and its ring lies in the 20 um margin.

| Item | Value |
|---|---|
| Die | 140 x 140 um |
| Core rows | 99.84 x 94.50 um, 25 rows |
| Cells | 226 (57 flops, 105 gates and tie cells, 20 inverters, 14 clock buffers, 7 clock-tree dummy loads, 13 port buffers, 9 repair buffers, 1 hold delay cell), 4445 um² |
| Utilisation | 47 % of the core |
| Fill | sg13g2_fill_1 and sg13g2_fill_2 only |

Settings that differ from the platform's defaults:

- The flow repairs timing at both corners (CORNERS = slow fast), and repairs hold to 0.1 ns because its own timing has no derate.
- Liberty's fanout limit of 8 applies to the clock too, so clock-tree clusters hold at most 8 sinks (CTS_CLUSTER_SIZE), with buffers every 100 um (CTS_BUF_DISTANCE).
- flow/pre_cts.tcl marks the nets between the two flops of each synchroniser (enable_sync, gate_sync, gate_back) as don't-touch before clock-tree synthesis. Hold repair would otherwise put a delay cell there, which takes from the time a metastable first flop has to resolve (see the note on synchroniser hold cells).
- Routing tracks lie on the cell grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5), and global routing uses a layer adjustment of 0.3.
- Fill goes in after detailed routing. The decap cells draw Metal1 inside the cell, so they are left out.

### Constraints

| Port | Constraint | Reason |
|---|---|---|
| clk | 10 ns, uncertainty 0.2 ns (setup) and 0.05 ns (hold), driven by sg13g2_buf_4 | 100 MHz bench clock |
| div | 1.3 ns, uncertainty 0.05 ns, driven by sg13g2_buf_4 | DIVOUT at f0 = 46.2 GHz is 722 MHz (1.385 ns), so 6 % of margin |
| div to clk, clk to div | maximum delay of one period of the capturing clock that ignores clock latency, no hold check | every crossing ends at a synchroniser or at `measured`, which is loaded only when the count is steady |
| bandcal | false path | static while EN is high, and first read a cycle after the reset is released |
| cmp | 0.2 to 3.5 ns after the falling edge, driven by sg13g2_buf_1 | launched by the comparator's NOR latch at the falling edge, so it has half a period to the flops. 3.5 ns is the comparator's slowest decision (ss_hot) |
| en | 10 ns maximum delay that ignores clock latency, no hold check | asynchronous and only on the reset pins. On release only enable_sync[0] samples a new value |
| code, done, band, hold | 2.5 ns before the falling edge, 20 fF load | CODE drives the DAC switch inverters and must settle there 2.5 ns ahead of the strobe. BAND and HOLD change a cycle and a half before the next decision, so the same bound is ample |

### Timing and routing

flow/sta.tcl reads the final netlist and the flow's OpenRCX parasitics with one Liberty at a time, propagates the clock and applies a 5 % derate (0.95 early, 1.05 late) to cells and nets. The figures below come from the extracted layout of the last `make flow` run (through `make -s flow-bench`, 147 s, on the RTL of the band search as committed).

| Corner | Liberty | Setup slack (ns) | Worst setup path | Hold slack (ns) | Worst hold path |
|---|---|---|---|---|---|
| slow | 1.08 V, 125 °C | 0.170 | gate_sync[2] to gate_sync[3] (DIV, through the hold delay cell) | 0.227 | gate_back[0] to gate_back[1] |
| fast | 1.32 V, -40 °C | 0.802 | gate_sync[2] to gate_sync[3] | 0.067 | gate_back[0] to gate_back[1] |

In the CLK domain the worst setup slack at slow is 0.730 ns (CMP to code[4]). At slow the EN bound has 8.2 ns of slack, the outputs 1.32 ns, the gate into the DIV domain 0.74 ns of its 1.3 ns bound and the count into `measured` 9.3 ns of its 10 ns bound. The detailed router left 0 violations (80 after its first iteration, 2 after the second, 1 after the third). `make -s flow-bench` prints the worse corner's slacks and the router's count (setup_slack_ns = 0.1703, hold_slack_ns = 0.0668, route_violations = 0), running the flow first when its outputs are older than the RTL or the flow files, and `signoff sim signoff/goringtripler.toml flow --corner tt` judges them against the specification.

Note that the platform's extraction rules have a single corner, so both corners use the same nominal parasitics under the 5 % derate. The flow's LVS target and its KLayout density deck were not part of the run (see the note on density rules).

`flow/flow_figures.py` reads both timing reports, the router log and the router's DRC report. It fails when a report or a corner is missing, when a figure line is missing or garbled, when a slack shows no constrained path, when routing did not complete, or when the log's count disagrees with the DRC report. tests/test_flow_figures.py checks it on hand-written excerpts.
