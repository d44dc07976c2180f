# Supply through bond wires

Cause. The first cut fed VCC from an ideal source through 0.05 ohm, and the IP had no decoupling of its own. The buffer's 126 GHz current and the in-phase third harmonic of the three collectors return through VCC, and a 0.66 nH bond wire is 175 ohm at 42 GHz. The in-phase damping of the ring assumed VCC to be an AC ground, which only the ideal source made true.

Fix.

- Every whole-circuit bench (`cal`, `startup`, `ring`, `inphase`, `selectivity`) now takes its supplies from `benches/supplies.inc`. VCC and VDDD each come through one bond wire and ground through two in parallel. A wire is 0.8 mm of 25 um gold, 0.66 nH from the straight-wire formula L = 0.2 l (ln(2 l / r) - 0.75) nH with l in mm, and 0.04 ohm at DC. Node 0 stands for the chip's ground, the bench sources sit on a board node behind the ground wires, and RFOUT's 50 ohm load returns to the chip's ground, as a probe's ground does.
- `gt_supply` is placed twice, beside the core's coil feed and beside the buffer's L_o. Each holds 3.7 pF of MIM for the RF currents and a damping branch of 10 ohm (rsil) into 22 pF of MIM, because the wires and the RF decoupling alone resonate near 2 GHz with a Q of about 200, which every DAC step would ring up.
- `make supply` (bench `supply`, schematic, five corners) gives 0.46 to 0.57 ohm at 42 GHz and 0.16 to 0.19 ohm at 126 GHz, and a damped peak of 7.6 to 10.0 ohm between 0.74 and 1.02 GHz.
- The in-phase row `inphase_loop_gain` runs with the bond wires in. While the core schematic briefly had no wire loads, ff_cold at code 31 read 0.987 with the bond wires and 0.991 with the old ideal supply (`signoff sim` of `inphase`, exploratory), so the wires did not move it. With the extracted core it reads 0.41 to 0.45 at tt and ff_cold, codes 0 and 31 (`signoff sim` of `inphase`).
