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
```

## Results

Every figure below comes from a schematic simulation (no block is drawn yet). Core swing is the mean fundamental amplitude at the three collectors, and its target is VR - VD of the same run.

RESULTS_TABLE

The specification's rows that are not met yet, and the parts not built yet, are listed in `signoff/pending`, which CI prints.

## Blocks

| Block | File | Function |
|---|---|---|
| gt_core | spice/gt_core.spice | three stages of six npn13G2 units, coupling MIMs, base feeds with staggered enable switches, tail mirrors, emitter combiner node |
| gt_coil | spice/gt_coil.spice | lumped coil with Q = 15 at its working frequency and 5 fF at each end |
| gt_coils | spice/gt_coils.spice | the coils around the core and the buffer (L_d, L_b, L_e, L_x, L_o, L_m) |
| gt_buffer | spice/gt_buffer.spice | npn13G2 common-emitter stage with its bias mirror and output match |
| gt_dac | spice/gt_dac.spice | 5-bit current-steering DAC into the diode-connected tail master |
| gt_bias | spice/gt_bias.spice | V-to-I reference loop, mirrors, swing target VR - VD, VBB switch |
| gt_detector | spice/gt_detector.spice | three AC-coupled emitter followers and three replica followers, each averaged |
| gt_comparator | spice/gt_comparator.spice | PMOS-input StrongARM with a NOR SR latch |
| gt_cal | rtl/gt_cal.sv | SAR search, two-flop enable synchroniser |
| gt_cal_io, gt_enable | spice/gt_cal_io.spice, spice/gt_enable.spice | kit standard cells at the logic's bridges, staggered enable drives |
| goringtripler | spice/goringtripler.spice | top netlist, included by the decks |

Design notes are in `doc/` (block notes in `doc/blocks/`, design failures in `doc/notes/`, the review table in `doc/design_review.rst`).

## Tools

The project needs ngspice 45 with the kit's OSDI models, Icarus Verilog, Python 3 with the packages in `requirements.txt`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff run signoff/goringtripler.toml` judges every row of the specification at every corner; its last line is the verdict, and only SIGNOFF PASS is signed off.

On a fresh machine:

```
python3 -m pip install -r requirements.txt && make typ      # the whole circuit at typical, with the search logic
make test                                                     # the project's tests
```

`.ci/run` builds everything, runs `make test`, runs `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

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
