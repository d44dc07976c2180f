# goringtripler

goringtripler is a 126 GHz D-band LO source on IHP SG13G2. A three-stage npn13G2 ring with coil loads oscillates near 42 GHz. Its three emitters meet at one combiner node, where the fundamental cancels and the third harmonic adds (triple-push), and a common-emitter buffer drives that harmonic into 50 ohm. At enable the ring starts at the middle code of a 5-bit tail-current DAC, and a successive-approximation search sets the code so that the core swing meets its target. The swing is read by per-collector emitter followers against a denser replica, compared by a StrongARM latch, and searched by SystemVerilog logic that runs in ngspice through d_cosim.

```
            VREF                                         CLK (100 MHz)    EN
              |                                               |            |
         +---------+  IDAC  +--------+  VTG  +-----------------+           |
         | gt_bias |------->| gt_dac |------>|    gt_core      |  C1..C3   |
         |         |  VBB   +--------+       | 3 stages, tails |----+      |
         |         |---------------------->  | emitter node X  |    |      |
         +---------+                         +-----------------+    |      |
              | VD, VR, IDET                     |  X               |      |
              v                                  |   +-----------+  |      |
        +-------------+                          +-->| gt_buffer |--+--> RFOUT (50 ohm)
        | gt_detector |<------------ C1..C3          +-----------+  |
        | 3 + 3 EF    |                                             |
        +-------------+                                             |
              | DET, REP                    +-----------+ DN4..DN0  |
              +---> gt_comparator --CMP---->| gt_cal_io |-----------+--> gt_dac, ENB1..3 to gt_core
                    (StrongARM, NOR latch)  | SAR logic |--> DONE, CODE[4:0]
                                            +-----------+
                                                  ^ POR_N
                                            +-----------+
                                            |  gt_por   |<-- VDDD, READY of gt_bias
                                            +-----------+
```

## Results

The figures below come from the `signoff run` of both configurations in one `.ci/run` on a fresh clone of main at commit 63e39f0 beside the shared folder, with an empty HOME. It took 4070 s of wall time and 293 CPU-minutes on the 8-core machine. In every whole-circuit bench gt_core is simulated from its extracted layout, and the other blocks from their schematics, so each figure is extracted in that sense; the rows marked schematic run blocks alone. Core swing is the mean fundamental amplitude at the three collectors, and the swing error is taken against the nominal target 2 VREF / 3 = 0.400 V. The `cal` figures are read in a 1 ns window that ends 0.1 ns before the falling clock edge at 66 ns, 3.6 ns after the last code step. The `power_up` figures come from the same circuit with VCC, VDDD and EN rising from zero together in 10 ns and no operating point, read in the same window after its own search, which starts once the power-on reset lets go. The datasheet, `doc/datasheet.md`, is generated from the same run folders by `make datasheet`.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| f3 (GHz) | 118 to 134 | 125.9 | 120.4 | 119.8 | 133.2 | 132.5 | `cal` |
| P3 into 50 ohm (dBm), without the path inductance (1) | at least -20 | -5.0 | -6.4 | -8.3 | -4.5 | -3.5 | `cal` |
| fundamental below P3 (dB), no mismatch | at least 15 | 88.0 | 82.7 | 81.4 | 80.5 | 88.2 | `cal` |
| swing error after the search (%) | at most 15 | 0.3 | 0.7 | 0.2 | 0.4 | 0.8 | `cal` |
| code found, without the path inductance (1) | 2 to 29 (project row) | 15 | 21 | 28 | 3 | 11 | `cal` |
| search cycles | at most 8 | 7 | 7 | 7 | 7 | 7 | `cal` |
| supply power (mW) | at most 72 at tt | 45.4 | 39.5 | 43.6 | 45.6 | 52.3 | `cal` |
| buffer current after the search (mA) |  | 7.3 | 6.1 | 6.2 | 8.7 | 8.9 | `cal` |
| enable to 90 % swing (ns) | at most 2 at ss_cold |  | 0.74 |  |  |  | `startup` |
| swing error after a power-up with EN high (%) | at most 15 (project row) | 0.78 |  | 0.85 |  |  | `power_up` |
| P3 after a power-up with EN high (dBm) | at least -20 (project row) | -5.3 |  | -8.4 |  |  | `power_up` |
| code found and search cycles after a power-up with EN high | cycles at most 8 (project row) | 14, 7 |  | 27, 7 |  |  | `power_up` |
| release of the search after the power-up (ns) |  | 233 |  | 290 |  |  | `power_up` |
| comparator offset, no mismatch (mV) |  | -4.2 | -3.0 | -3.8 | -3.3 | -4.6 | `comparator` |
| bias loop phase margin (deg) | at least 60 | 76.1 | 75.4 | 79.2 | 71.8 | 76.4 | `bias_loop` |
| I0 after a supply ramp (uA) | 40 to 60 | 50.1 | 45.9 | 45.0 | 56.2 | 55.2 | `bias_startup` |
| V_T at READY's first rise on a 10 ns ramp (%) | at least 90 (project row) | 122 | 127 | 121 | 123 | 119 | `bias_ready` (schematic) |
| READY's first rise after a 10 ns ramp (ns) |  | 138 | 196 | 175 | 108 | 114 | `bias_ready` (schematic) |
| VCC at READY's rise, the supply check (V) | 1.05 to 1.12 (project row) | 1.103 | 1.101 | 1.103 | 1.104 | 1.106 | `bias_ready_supply` (schematic) |
| in-phase loop gain, worst of codes 0, 16, 31 | below 1 (project row) | 0.52 | 0.53 | 0.42 | 0.64 | 0.52 | `inphase` |
| buffer mirror margin (mV) | at least 50 (project row) | 172 | 84 | 130 | 213 | 190 | `buffer_bias` (schematic) |
| buffer current at idle (mA) | 5.5 to 9.0 (project row) | 7.08 | 5.86 | 6.05 | 8.43 | 8.45 | `buffer_bias` (schematic) |
| counter-rotating start, turn to the wanted mode (ns) | at most 2 (project row) | 0.24 | 0.25 | 0.25 | 0.11 | 0.15 | `mode_start` |
| CODE, DONE at power-on release | 10000, 0 (project rows) | 10000, 0 | 10000, 0 | 10000, 0 | 10000, 0 | 10000, 0 | `power_on` (schematic) |
| power-on threshold (V) | 0.5 to 1.0 (project row) | 0.765 | 0.918 | 0.807 | 0.724 | 0.606 | `por_ramp` (schematic) |
| core f3 at code 16 (GHz) | 118 to 134 | 125.9 | 120.5 | 119.8 | 132.6 | 132.5 | `ring` of `signoff/gt_core.toml` |
| V_BC peak at code 16 (mV) | about 500 (pending) | 654 | 659 | 571 | 702 | 639 | `ring` of `signoff/gt_core.toml` |
| comparator offset (mV) | sigma at most 5 | sigma 2.25 over 30 samples | | | | | `comparator` |
| logic bench failures, unknown outputs after reset | 0 | 0, 0 | | | | | `logic` |
| model P3 less transistor P3 (dB), model | magnitude at most 2 at tt | 0.72 | | | | | `model` |
| gt_cal worst setup and hold slack at slow and fast, 5 % derate (ns) | at least 0 | 0.170, 0.067 | | | | | `flow` (routed layout) |
| gt_cal routing violations | 0 | 0 | | | | | `flow` (routed layout) |

(1) Without the emitter and collector path inductance. With it the search ends at lower codes, at the bottom of the DAC range at ff_cold, and P3 after calibration is lower than shown here.

Over the eight fixed-seed mismatch samples at tt, the fundamental lies 57.7 to 74.2 dB below the third harmonic, P3 reads -6.1 to -4.3 dBm, the search ends at codes 13 to 17 and the swing error stays at or below 2.3 %. Over ten fixed-seed mismatch samples at ss_cold, READY's supply check trips at 1.092 to 1.110 V of VCC (`bias_ready_supply`, schematic), and a 1 us ramp of VCC, VDDD and EN releases the search at 1058 ns at tt and 1190 ns at ss_cold, once VCC is up, with the same codes and swing as the fast ramp (`signoff sim` of `power_up` with `supply_ramp=1u`, extracted core; see the gt_por page). The six planted faults of the models configuration (the inverted comparator sense and the band chosen the wrong way round in the logic, the bias OTA tail mirrored from its own loop, gt_bias's LAG check sized with one finger, the buffer's IBUF copy drawn at half width, and the power-on detector pulled up by a PMOS) were caught. `signoff run signoff/goringtripler.toml` ends SIGNOFF OPEN, with the prescaler's ratio at ss_hot and ss_cold its only open item, listed in `signoff/pending`. The whole `.ci/run` took 4070 s, over the 30 minutes aimed at, and 293 CPU-minutes, over the 200 that a machine of two cores needs to finish inside CI's 120 minutes. `make core-residue` adds 16 of them. The 13 `cal` runs hold most of the rest, their decision phases and FFT window 70 % of each (`doc/notes/cal-run-time.md`), and the two `power_up` runs took 1144 s (tt) and 1153 s (ss_hot) of wall time beside the others, with 782,000 and 792,000 Newton iterations against 382,000 for `cal` at tt. `cal` at tt took 1939 s of wall time there, beside the others and beside one more `cal` run at ff_cold started by hand outside CI.

The search decides in Gear, which reads the ring about 3 % small (`doc/notes/detector-decision-gear.md`), so the swing it settles at reads about 3 % higher here than with decisions at the FFT window's settings. The records deck `cal_decision` makes those decisions and ends at codes 14 (tt), 26 (ss_hot) and 3 (ff_cold) with the swing 0.3 to 1.8 % below target (extracted core, before the comparator's last resizing and before the core was redrawn).

The steady-state model (`doc/model.md`) takes its parameters from block runs at the same corner and agrees with the transistors' P3 within 0.72 dB at tt, the corner where the specification judges it. Its f3 reads 1.3 to 3.4 % below the transistors'. Over 10,000 draws of npn13G2 area mismatch it puts the fundamental a median 69.0 dB and at least 60.8 dB (1 % point) below the third harmonic at tt, and its search over the comparator and follower offsets takes 7 cycles at every corner with at most 5.6 % swing error (`make model-records`, model). The phase noise at RFOUT is estimated from .noise at -86 dBc/Hz at 1 MHz and -106 dBc/Hz at 10 MHz offset (`make phase-noise`, tt, extracted core), an estimate that leaves out flicker up-conversion and the large-signal noise. The model's records, the f3 comparison with the transistors and the phase-noise estimate come from runs made before the core was redrawn, and were not run again.

The drawn core (20,525 um^2, 911.0 fF of wiring) lies over a stitched Metal1 and Metal2 ground plane. It passes the kit's DRC deck and its full rule set, the project's check of the space beside wide lines, which that deck does not report (`make layout-space`), and LVS, its three stages extract with equal capacitance at C, B and P (spreads of at most 0.051 %, project rows), and the planted layout fault is caught by LVS. `signoff run signoff/gt_core.toml` ends SIGNOFF PASS. `make inductance` solves each RF path of the drawing with Palace (`layout/core_inductance.csv`, `doc/notes/core-inductance.md`). The coils' models carry the tank loops (1.9 pH) and the P and B paths (4.5 pH each), and CI's `make core-residue` adds each stage's emitter (7.8 to 8.3 pH) and collector (10.7 pH) paths, which no signoff run can carry, to the extracted core. With them the ring at code 16 reads 118.88 GHz at ss_hot to 130.92 GHz at ff_hot (extracted core with the residue, against 119.84 to 132.62 GHz without), and the figures above are without them. With them the search ends at lower codes, at the bottom of the DAC range at ff_cold, and P3 after calibration is lower than shown above. The emitter paths miss their 5 pH budget and f3 misses 1.5 % of margin at one end in each set of runs, both in `signoff/pending`.

### First cut, schematic

For comparison, the first cut on its schematic, with estimated wire loads, an ideal supply and no drawn block (`signoff sim` of the bench in the last column, and the `signoff run` of that cut for the start-up row at ss_cold). Its swing error was taken against VR - VD of the same run.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Run |
|---|---|---|---|---|---|---|---|
| f3 (GHz) | 118 to 134 | 125.9 | 120.4 | 119.8 | 133.2 | 132.5 | `cal` |
| P3 into 50 ohm (dBm) | at least -20 | -5.0 | -6.4 | -8.3 | -4.5 | -3.5 | `cal` |
| fundamental below P3 (dB), no mismatch | at least 15 | 85.7 | 80.9 | 78.6 | 78.6 | 92.1 | `cal` |
| swing error after search (%) | at most 15 | 1.6 | 1.0 | 2.6 | 2.6 | 3.9 | `cal` |
| code found | 2 to 29 (project row) | 15 | 21 | 28 | 3 | 11 | `cal` |
| search cycles | at most 8 | 7 | 7 | 7 | 7 | 7 | `cal` |
| supply power (mW) | at most 72 at tt | 45.4 | 39.5 | 43.6 | 45.6 | 52.2 | `cal` |
| enable to 90 % swing (ns) | at most 2 at ss_cold | 0.49 | 0.72 | 0.78 | 0.35 | 0.38 | `startup` (ss_cold 0.715 in `signoff run`; the others before the last 0.7 % change of f0) |
| comparator offset (mV) | sigma at most 5 | sigma 2.31 over 30 samples | | | | | `comparator` |
| bias loop phase margin (deg) | at least 60 | 76.3 | 75.8 | 79.5 | 71.8 | 76.5 | `bias_loop` |
| in-phase loop gain, worst code | below 1 (project row) | 0.58 | 0.64 | 0.48 | 0.74 | 0.58 | `inphase` |
| I0 after a supply ramp (uA) | 40 to 60 (project row) | 50.1 | 45.9 | 45.0 | 56.2 | 55.2 | `bias_startup` |
| selectivity 126 over 42 GHz (dB) | 25 (plan) | 44.6 | 43.1 | 43.6 | 45.9 | 46.2 | `selectivity` |
| logic bench failures, unknown outputs after reset | 0 | 0, 0 | | | | | `logic` |

Its sweep of swing, P3 and f3 against code (`make sweep`, schematic of the first cut) shows why the search holds the swing near its target:

![Core swing, P3 and f3 against DAC code at the five corners, first cut, schematic](doc/sweep.png)

The specification's rows that are not met yet, the parts not built yet, and the plan budgets still missed are listed in `signoff/pending`, which CI prints.

## Blocks

| Block | File | Function |
|---|---|---|
| gt_core | spice/gt_core.spice, layout/gt_core.py | three stages of six npn13G2 units, coupling MIMs, base feeds with staggered enable switches, tail mirrors, emitter combiner node; drawn, and simulated from its extraction |
| gt_coil | spice/gt_coil.spice | lumped coil with Q = 15 at its working frequency and 5 fF at each end |
| gt_coils | spice/gt_coils.spice | the coils around the core and the buffer (L_d, L_b, L_e, L_x, L_o, L_m) |
| gt_buffer | spice/gt_buffer.spice | npn13G2 common-emitter stage with its bias mirror and output match |
| gt_dac | spice/gt_dac.spice | 5-bit current-steering DAC into the diode-connected tail master |
| gt_bias | spice/gt_bias.spice | V-to-I reference loop, mirrors, swing target VR - VD on 800 ohm, VBB switch, READY once I0 and the mirrors are up, with two start-up boosts (`doc/blocks/gt_bias.md`) |
| gt_detector | spice/gt_detector.spice | three AC-coupled emitter followers and three replica followers, each averaged; the replica's shift covers the collectors' harmonics |
| gt_comparator | spice/gt_comparator.spice | PMOS-input StrongARM with a NOR SR latch |
| gt_cal | rtl/gt_cal.sv, flow/ | SAR search, two-flop enable synchroniser, reset by EN or the power-on reset; with BANDCAL high, a count of DIVOUT over 68 clock cycles, the band choice and a second search (`doc/blocks/gt_cal.md`); placed and routed by the stock OpenROAD flow |
| gt_tune | spice/gt_tune.spice | per collector two band MIMs switched to ground and a group of PMOS varactors on VTUNE, the band decode and the well hold (`doc/blocks/gt_tune.md`); characterised alone, not in the whole circuit yet |
| gt_tap, gt_prescaler | spice/gt_tap.spice, spice/gt_prescaler.spice | three equal collector followers, and the CML divider chain to DIVOUT = f0 / 64 (`doc/blocks/gt_prescaler.md`); not in the whole circuit yet |
| gt_cal_io, gt_enable | spice/gt_cal_io.spice, spice/gt_enable.spice | kit standard cells at the logic's bridges, staggered enable drives started by EN and POR_N together |
| gt_supply | spice/gt_supply.spice | MIM decoupling of VCC and VDDD with a damping branch, one beside the core feed and one beside L_o |
| gt_por | spice/gt_por.spice | power-on reset of the calibration logic: VDDD level detector and gt_bias's READY, delay and Schmitt trigger, joined with EN into the logic's reset and the ring's enable (`doc/blocks/gt_por.md`) |
| goringtripler | spice/goringtripler.spice | top netlist, included by the decks |
| model | model/, model/model_bench.py | steady-state model of the harmonic powers, the leakage against mismatch and the search, with its parameters from block runs (`doc/model.md`) |

Design notes are in `doc/` (block notes in `doc/blocks/`, design failures in `doc/notes/`, the review table in `doc/design_review.rst` with its runs in `doc/review-runs.md`, the crossed corners in `doc/crossed.md`).

![gt_core as drawn (make layout-png)](doc/layout.png)

## Tools

The project needs ngspice 45 with the kit's OSDI models, Icarus Verilog, KLayout, Magic and Netgen, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, OpenSTA and Yosys (read_slang built in) on the path, Python 3 with the packages in `requirements.txt` (gdstk draws the core, KLayout's Python module checks its wide-line spaces, numpy and scipy carry the model), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff run signoff/goringtripler.toml` judges every row of the specification at every corner, and `signoff run signoff/gt_core.toml` judges the drawn core (DRC, LVS, extraction and core_f3). The last line of each is the verdict, and only SIGNOFF PASS is signed off.

On a fresh machine:

```
python3 -m pip install -r requirements.txt && make typ      # the whole circuit at typical, with the search logic
make test                                                     # the project's tests
```

`.ci/run` builds everything (the logic and the core's GDS and extraction), runs `make test`, runs `signoff run` on each configuration in `signoff/` side by side, prints each bench run's wall time and `signoff/pending`, and ends with its own wall time and CPU time (the user and system time of all its children).

## Make targets

| Target | What it runs |
|---|---|
| `make rtl` | Icarus build of the logic for d_cosim |
| `make typ` | the calibration run at tt (bench `cal`) |
| `make startup` | start-up from enable at the five corners |
| `make tables` | ngspice sweeps of npn13G2, sg13_lv MOS and kit cells into `doc/tables.md` |
| `make activity` | Y-parameters of the ring stage, Mason's U, A_opt, phi_opt, G_m with and without L_b |
| `make sweep` | f3, swing, P3 and tail drain against code at the five corners into `doc/sweep.md` |
| `make selectivity`, `make inphase` | combiner-to-output selectivity, in-phase loop gain |
| `make detector`, `make dac-step` | detector trip amplitude, DAC step settling |
| `make bias`, `make comparator-hold`, `make comparator-cm` | bias loop and start-up, comparator at the corner common modes |
| `make logic-bench` | Icarus self-checking bench and reset test of gt_cal |
| `make gds` | the core's PCells, the gdstk drawing, Magic's extraction and the merged netlist in `build/layout/` |
| `make layout`, `make layout-drc`, `make layout-space`, `make layout-png` | the kit's DRC on one thread, the space beside wide lines that the kit's deck does not report, and `signoff run signoff/gt_core.toml`; the layout plot |
| `make inductance` | every RF path of the drawn core solved by Palace (installed from PyPI into `build/inductance/venv`) into `layout/core_inductance.csv`; not run in CI, and `make test` fails when the drawing has moved since the table was written |
| `make core-residue` | the core's ring at code 16 at the five corners, extracted and with the emitter and collector path inductance of `layout/core_inductance.csv` (or `INDUCTANCE_TABLE=...`) added, into `build/residue/table.md`; fails when f3 with that inductance leaves 118 to 134 GHz |
| `make buffer-bias`, `make supply` | buffer bias headroom and current; supply impedance with the bond wires |
| `make cal-phasing` | the phased calibration deck against its decision settings throughout, at tt and ss_hot |
| `make modes` | return ratios of both ring rotations at codes 0, 16 and 31 at the five corners |
| `make crossed` | each block's shortest bench at the crossed corners (`crossed/crossed.toml`, not run in CI) |
| `make flow` | gt_cal through the stock OpenROAD flow for ihp-sg13g2 and OpenSTA at slow and fast with a 5 % derate, in `build/flow/` |
| `make model` | the model bench at tt: block runs, the steady-state model and its whole-circuit comparison |
| `make model-records` | the model at the five corners, rejection over 10,000 mismatch draws and the search over offsets, into `doc/model/` (not run in CI) |
| `make datasheet` | `doc/datasheet.md` and its plots from a finished `signoff run` of both configurations and the records |
| `make curves`, `make phase-noise` | P3 and f3 over temperature and supply at tt; the phase-noise estimate from .noise, into `doc/datasheet/` |
