# gt_dac

gt_dac sets the ring tail current. A PMOS reference diode takes the 50 uA that gt_bias sinks from IDAC, and PMOS copies of it feed (16 + code) units into a diode-connected NMOS master. The master gate is VTG, which drives the three core tails, so each tail carries twice the master current when its drain sits near the master's VDS.

## Design

- The reference diode has 8 fingers and a unit has 15 fingers of the same size (1.5 um by 0.5 um), so a unit is 93.75 uA. Code 16 puts 32 units (3.0 mA) into the master, code 0 puts 16 units (1.5 mA) and code 31 puts 47 units (4.4 mA).
- The fixed 16 units reach VTG through an always-on switch of the same size as a switched branch, so every branch source sees the same VSD.
- Each binary branch (1, 2, 4, 8 and 16 units) is steered by a PMOS pair, to VTG when its DN input is low and to VSS when it is high. The branch source therefore stays saturated in both states, and its current is right as soon as the switch pair has moved.
- Each bit has its own local drivers. They pull the switch gates down fast and let them rise slowly, so the two switches overlap at every edge and the source node cannot fly up to VCC. A break in the path for some 50 ps lifts a 16-unit source by several hundred millivolts, and the kick through its gate-drain capacitance takes tens of nanoseconds to leave the IDAC line.
- The switches use L = 0.3 um. Their drain-induced barrier lowering is then small enough to keep the source node within 10 mV between the VTG and VSS states.
- The master is 700 um of L = 0.5 um NMOS in 70 fingers, half of one core tail. It runs in weak inversion, where VTG is 0.31 to 0.45 V over codes and corners, and this leaves more than 300 mV of VSD on the branch sources at code 31 at ss_cold.

## Ports

| Port | Direction | Notes |
|---|---|---|
| VCC, VSS | supply | 1.14 to 1.26 V |
| IDAC | in | reference diode, gt_bias sinks 50 uA |
| DN4 to DN0 | in | active-low branch enables from kit inverters at VDDD, low turns the branch on |
| VTG | out | master gate and drain, drives the three tail gates |

## Currents

Steering keeps all 47 units flowing at every code, so the supply current is 4.4 mA at every code (4.35 mA at tt). This is 0.9 mA above the 3.5 mA planned for the DAC. It adds 1.1 mW at tt, and the supply power row still has a wide margin. Series switches would meet the current but collapse the branch sources when off, and their kick on the IDAC line leaves one LSB or more at the strobe. The attempts are recorded in `doc/notes/dac-supply-current.md`.

The master current at code 16 is 2.93 mA at tt and 2.84 mA at ss_cold, a few percent below 32 units, because the reference diode runs at a higher VSD than the branches. The search absorbs this gain error, but the top of the range at ss_cold is 4.16 mA instead of 4.4 mA.

## Step test

The testbench (`benches/dac_step.sp`) loads VTG with three sg13_lv_nmos stand-ins for the core tails (1400 um, L = 0.5 um, drains held at 0.2 V through 1 ohm) and drives DN4 to DN0 from kit sg13g2_inv_1 cells whose inputs have 50 ps edges through 50 ohm. IDAC is a 50 uA bench current with a 10 Mohm shunt until gt_bias can take its place. The code runs through 16, 8, 16, 24, 1, 0 and 31, holding each for 20 ns.

The residual is the total tail current 2.5 ns after the step, less its value at the end of the 20 ns hold, divided by the LSB found from the same step. The settling time constant is taken from the 16 to 8 step between 1 and 2 ns after it. The master current comes from the transient, not from an operating point, because the drivers and switches must have settled.

| Figure | Meaning |
|---|---|
| residual_lsb_16_8, residual_lsb_16_24, residual_lsb_1_0 | tail current error at the strobe, in LSB |
| tau_ns | settling time constant of the tail current |
| imaster_ma_0, imaster_ma_16, imaster_ma_31 | master current at codes 0, 16 and 31 |
| idd_ma_16 | DAC supply current at code 16 |
| vsd_src_mv_31 | VSD of the 16-unit source at code 31 |

## Results

`make dac-step` runs the testbench at ss_hot and ff_cold with `signoff sim` and writes the table below. The figures are from the schematic.

<!-- dac corners begin -->
| Figure | ss_hot | ff_cold |
|---|---|---|
| residual_lsb_16_8 | 0.2021 | 0.05411 |
| residual_lsb_16_24 | 0.0887 | 0.04743 |
| residual_lsb_1_0 | 0.04137 | 0.0169 |
| tau_ns | 0.5205 | 0.4255 |
| imaster_ma_0 | 1.432 | 1.493 |
| imaster_ma_16 | 2.861 | 2.985 |
| imaster_ma_31 | 4.195 | 4.379 |
| idd_ma_16 | 4.257 | 4.436 |
| vsd_src_mv_31 | 310.1 | 492.9 |
<!-- dac corners end -->

The tail gates load VTG with more than the 19 pF that the plan assumed, so tau is 0.41 to 0.54 ns over these two corners and the six crossed corners of `doc/crossed.md`, above 0.5 ns at the hot ones. The master is already in weak inversion, where gm cannot grow at a given current, so only more master current or a buffered VTG would make it faster. The 16 to 8 step at ss_hot leaves 0.2 LSB at the strobe, about 1 % of swing at code 8.
