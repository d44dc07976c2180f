# gt_cal calibration logic

gt_cal is a five-bit successive-approximation search that sets the tail DAC code so that the core swing meets its target. It is written in SystemVerilog (rtl/gt_cal.sv) and runs inside ngspice through d_cosim on Icarus. The subcircuit gt_cal_io (spice/gt_cal_io.spice) places kit standard cells at every bridge, so the analog blocks see only transistor-level drivers and loads.

## Search

Two flops synchronise EN. EN low, or the power-on reset POR_N from gt_por, resets every flop at once, which holds CODE at 10000 and DONE low. The asynchronous reset is EN and POR_N together, so EN tied high or raised before VDDD is up still starts the search from the reset code (see `doc/blocks/gt_por.md`). When the reset is released only the first synchroniser flop samples a 1, so it is the only flop that can go metastable.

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

DONE rises at the seventh rising edge, one cycle inside the 8-cycle limit of the specification. CODE then holds, whatever the comparator does, until EN goes low again.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | in | 100 MHz clock, also the comparator strobe |
| en | in | asynchronous enable, active high |
| por_n | in | power-on reset from gt_por, asynchronous, active low |
| cmp | in | comparator output, 1 while the swing is above target |
| code[4:0] | out | DAC code, reset value 10000 |
| done | out | high once the search has ended |

Generic synthesis with Yosys gives 13 flops and 15 gates.

## Bridge subcircuit

gt_cal_cosim (rtl/gt_cal_cosim.sv) wraps gt_cal in one input vector {clk, en, por_n, cmp} and one output vector {done, code[4:0]}. d_cosim lists the bits of a vector from the most significant down, so the SPICE instance names the bits in that order. `make rtl` compiles the wrapper into build/rtl/gt_cal_cosim.vvp, and the model line names it as `$ROOT/build/rtl/gt_cal_cosim.vvp`, which signoff links into each run folder.

| gt_cal_io port | Driven by | Load it is sized for |
|---|---|---|
| CLKC | sg13g2_buf_2 then sg13g2_buf_4 from CLKIN | StrongARM clock, about 30 fF |
| DN4..DN0 | sg13g2_inv_4, low while the bit is 1 | DAC switch gates, up to 0.1 pF |
| CODE4..CODE0, DONE | sg13g2_buf_2 | observation pins |
| ENB1..ENB3 | sg13g2_inv_4 each, after a delay pair | base-feed PMOS switch, 20 um of gate |
| POR_N (input) | gt_por's sg13g2_inv_2 | one sg13g2_buf_1 into the bridge |

CMP enters through a sg13g2_buf_1, so the comparator latch sees one standard-cell input. The bridge models stand for the SAR flops: the adc_bridge switches at VDDD/2, and the d_cosim delay of 200 ps and the dac_bridge edges of 50 ps match a sg13g2_dfrbpq_1 into a few fF at the typical corner.

Note that d_cosim has not run the Verilog at the operating point, so every bridge output is 0 there and the DAC sees code 00000. The reset code reaches DN4 about 0.3 ns into the transient. A deck that needs the reset code settled must hold EN low for at least the DAC settling time (2.5 ns) before releasing it.

The three enable drives have the same final inverter and wire load, so the core stays symmetric once enabled. The order of the falling edges is set by the stages in front of each driver: two sg13g2_inv_4 for ENB1, sg13g2_inv_1 and sg13g2_inv_2 for ENB2, and a sg13g2_buf_1 for ENB3. ENB1 therefore passes through three cells, because no single kit cell gives a 30 ps step. We tried tied-input sg13g2_nand2_1 and sg13g2_nor2_1 stages as well, which gave steps of 40 to 107 ps.

## Verification

`make -s logic-bench` builds and runs two Icarus testbenches and prints `failures` and `unknown_outputs`. It exits non-zero when a testbench does not compile, does not run or does not print its figure.

- tb/gt_cal_tb.sv checks every cycle of a search against a reference model for all 32 targets (EN released at three clock phases), for all 32 comparator patterns, for CODE held after DONE with a toggling comparator, for EN dropped after 1 to 8 cycles, and for POR_N pulsed low after 1 to 8 cycles with EN high. It runs 1072 checks and counts a different number as a failure.
- tb/gt_cal_reset_tb.sv runs two copies of the logic from time zero. One starts with every input unknown and is cleared by EN low, the other has EN high from time zero and is cleared by POR_N alone. Both are clocked with an unknown comparator and then run a search. Any unknown output bit at any of the 82 samples counts.

benches/cosim_smoke.sp runs gt_cal_io alone in ngspice with the kit cells, a 100 MHz clock through 50 ohm, EN released at 12 ns and a comparator pattern through 2 kohm that should leave code 01101. The run takes about 50 s. Results from `signoff sim` at each corner:

| Corner | cal_cycles | cal_code | switch_code | Clock to DN (ps) | ENB1 to ENB2 (ps) | ENB2 to ENB3 (ps) |
|---|---|---|---|---|---|---|
| tt | 7 | 13 | 13 | 431 | 28 | 23 |
| ss_cold | 7 | 13 | 13 | 502 | 38 | 31 |
| ss_hot | 7 | 13 | 13 | 507 | 39 | 32 |
| ff_cold | 7 | 13 | 13 | 385 | 21 | 16 |
| ff_hot | 7 | 13 | 13 | 391 | 22 | 16 |

switch_code is the code read back from DN4..DN0, so it checks the polarity of the DAC drives. The clock-to-DN delay leaves at least 4.4 ns of the half cycle before the strobe for the DAC and detector to settle.

## Physical implementation

gt_cal is placed and routed with the stock OpenROAD-flow-scripts flow for ihp-sg13g2. `make flow` runs flow/run.sh, which copies the RTL, flow/config.mk, the SDC and two small Tcl files into build/flow, runs the flow to its final stage on two cores with a fixed router seed (OR_SEED = 7), and then times the routed netlist with OpenSTA. Synthesis reads the SystemVerilog through the slang frontend. Five runs took 80 to 124 s each on this machine, with other jobs beside them.

The block is small, so the floorplan is set by the power grid and not by the cells. The platform's grid needs a core of at least 100 um a side, and its ring lies in the 20 um margin.

| Item | Value |
|---|---|
| Die | 140 x 140 um |
| Core rows | 99.84 x 94.50 um, 25 rows |
| Cells | 59 (13 flops, 26 gates, 4 inverters, 3 clock buffers, 1 clock inverter, 12 port and repair buffers), 1032 um² |
| Utilisation | 10.9 % of the core |
| Fill | sg13g2_fill_1 and sg13g2_fill_2 only |

Settings that differ from the platform's defaults:

- The flow repairs timing at both corners (CORNERS = slow fast), and repairs hold to 0.1 ns because its own timing has no derate.
- Liberty's fanout limit of 8 applies to the clock too, so clock-tree clusters hold at most 8 sinks (CTS_CLUSTER_SIZE), with buffers every 100 um (CTS_BUF_DISTANCE).
- Routing tracks lie on the cell grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5), and global routing uses a layer adjustment of 0.3.
- Fill goes in after detailed routing. The decap cells draw Metal1 inside the cell, so they are left out.

### Constraints

| Port | Constraint | Reason |
|---|---|---|
| clk | 10 ns, uncertainty 0.2 ns (setup) and 0.05 ns (hold), driven by sg13g2_buf_4 | 100 MHz bench clock |
| cmp | 0.2 to 3.5 ns after the falling edge, driven by sg13g2_buf_1 | launched by the comparator's NOR latch at the falling edge, so it has half a period to the flops. 3.5 ns is the comparator's slowest decision (ss_hot) |
| en | 10 ns maximum delay that ignores clock latency, no hold check | asynchronous and only on the reset pins. On release only enable_sync[0] samples a new value |
| code, done | 2.5 ns before the falling edge, 20 fF load | CODE drives the DAC switch inverters and must settle there 2.5 ns ahead of the strobe |

### Timing and routing

flow/sta.tcl reads the final netlist and the flow's OpenRCX parasitics with one Liberty at a time, propagates the clock and applies a 5 % derate (0.95 early, 1.05 late) to cells and nets. The figures below come from the extracted layout of `make flow`.

| Corner | Liberty | Setup slack (ns) | Worst setup path | Hold slack (ns) | Worst hold path |
|---|---|---|---|---|---|
| slow | 1.08 V, 125 °C | 0.838 | CMP to code[1] | 0.374 | code[4] to itself |
| fast | 1.32 V, -40 °C | 1.117 | CMP to code[1] | 0.129 | code[4] to itself |

At slow the EN bound has 9.0 ns of slack and the outputs 1.4 ns. The detailed router left 0 violations (19 after its first iteration, 9 after the second). `make -s flow-bench` prints the worse corner's slacks and the router's count (setup_slack_ns = 0.8378, hold_slack_ns = 0.1289, route_violations = 0), running the flow first when its outputs are older than the RTL or the flow files, and `signoff sim signoff/goringtripler.toml flow --corner tt` judges them against the specification.

Note that the platform's extraction rules have a single corner, so both corners use the same nominal parasitics under the 5 % derate. The flow's LVS target and its KLayout density deck were not part of the run (see the note on density rules).

`flow/flow_figures.py` reads both timing reports, the router log and the router's DRC report. It fails when a report or a corner is missing, when a figure line is missing or garbled, when a slack shows no constrained path, when routing did not complete, or when the log's count disagrees with the DRC report. tests/test_flow_figures.py checks it on hand-written excerpts.
