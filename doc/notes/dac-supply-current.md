# gt_dac: supply current over its 3.5 mA budget

## What was seen

The steered DAC draws 4.26 mA at code 16 at ss_hot and 4.35 mA at tt, against the 3.5 mA planned for it (master 3 mA at code 16). Every one of the 47 units flows at every code, and only 16 + code of them reach the master. The other figures of the step test at ss_hot are a tau of 0.52 ns and a residual of 0.20 LSB at the strobe after the 16 to 8 step (`make dac-step`, schematic).

## Why it is hard to meet

- The tail gates load VTG with about 38 pF (estimated from tau and the master's gm), and the master works in weak inversion, where gm is I / (n U_T) whatever its size. At 3 mA the time constant is already 0.41 to 0.54 ns over the corners. Any helper that drives VTG needs the same gm, which costs at least gm U_T of current.
- Steering wastes the 15 - code units of the lower bits and all 16 units of bit 4 below code 16. The units cannot be made smaller without making the master smaller, which lowers gm.
- A series switch stops the branch current, so the source device falls into triode with zero V_SD. Its gate charge then changes by about a third of W L C_ox V_ov at every edge. The IDAC line holds some 8 pF of source gates (estimated from their area) and recovers through the 50 uA reference diode in several nanoseconds, so every kick is still on all units at the strobe.

## Attempts

Each attempt is a copy of gt_dac run through `benches/dac_step.sp` with `signoff sim` at ss_hot (schematic). The copies were not kept in the project.

| Attempt | idd_ma_16 | tau_ns | residual 16 to 8 (LSB) | residual 16 to 24 (LSB) | residual 1 to 0 (LSB) |
|---|---|---|---|---|---|
| present design, steered | 4.26 | 0.52 | 0.20 | 0.09 | 0.04 |
| A: unit and master halved, so each tail carries four times the master current | 2.22 | 0.94 | 1.04 | 0.59 | 0.17 |
| B: series switches, the dump switches and their drivers removed | 2.91 | 0.96 | 1.13 | 2.78 | 9.21 |

- Attempt A meets the current with room to spare, but tau doubles with the master current, and the 16 to 8 step leaves a whole LSB at the strobe.
- Attempt B meets the current at code 16, but the kicks on the IDAC line leave one to nine LSB at the strobe. The 1 to 0 figure also holds what is left of the 24 to 1 step 20 ns earlier.

## Result

The budget is not met. The present steered design stays, with 4.22 to 4.46 mA at code 16 over the crossed corners and the two locked corners of `make dac-step` (`make crossed` and `make dac-step`, schematic). It adds about 1.1 mW at tt, and the supply power row keeps a wide margin.

Steering is needed only while the search runs. If gt_dac had an input that opened the dump switches once DONE is high, the steady current would be 16 + code units (3.0 mA at code 16), and the one kick at that moment would settle long before any figure is taken. That needs a new port and has not been tried.
