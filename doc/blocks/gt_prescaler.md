# gt_tap and gt_prescaler

gt_tap takes the ring's f0 off the three collectors without unbalancing them, and gt_prescaler divides it by 64 to DIVOUT, a CMOS output at the VDDD level. The prescaler divides at tt and at the fast corners over the whole input range, and at ss_cold at 37.8 GHz, but not at ss_cold at 46.2 GHz nor at ss_hot (see Results).

## gt_tap

Each collector drives its own npn13G2 follower (Nx = 1) through a 15 fF MIM, and each base is held at VCC through 19 kohm of rppd. The followers run 150 uA each from NMOS sinks mirrored 6 x from a 25 uA reference (an rppd from VCC into a diode). The C1 follower drives TAP. The C2 and C3 followers drive dummy loads equal to the prescaler input at 42 GHz (8.2 fF and 0.20 mS, built as 8.3 fF in series with 42 ohm) and the same 5 fF of wire, so the three stages see the same load.

| Port | Direction | Notes |
|---|---|---|
| VCC, VSS | supply | 1.14 to 1.26 V |
| C1, C2, C3 | in | ring collectors, at VCC DC, AC coupled |
| TAP | out | C1 follower emitter, VCC - V_BE DC, about 0.2 V peak to peak at 46 GHz |

TAPREF was left out. The prescaler AC couples TAP into a pair whose other base sits at the same bias, so the tap's own mean is the reference.

The tap's admittance at one collector, C1 driven with C2 and C3 held, from `.ac` at 42 GHz about the operating point with the prescaler attached (hand deck, schematic):

| Corner | C at C1 (fF) | G at C1 (mS) | C at C2 (fF) | G at C2 (mS) |
|---|---|---|---|---|
| tt | 4.48 | -0.140 | 4.59 | -0.135 |
| ss_cold | 4.83 | -0.136 | 4.97 | -0.123 |

The conductance is negative, as a follower into a capacitive load gives, so the tap takes no damping from the tank. The dummies hold C2 within 0.14 fF and 0.014 mS of C1.

## gt_prescaler

A reference of about 58 uA at tt sets every tail. It is V_BE over an rppd (an npn13G2 across the rppd, an NMOS and a PMOS mirror closing the loop, and a 0.3 pF MIM from collector to base for stability), mirrored into a 2 um NMOS diode. It gives 47 to 72 uA over the corners, where a resistor from VCC had given two thirds of tt at ss_cold and half as much again at ff_hot (see the note on the reference). TAP is coupled through 40 fF into a preamplifier pair (0.6 mA, 250 ohm loads) whose other base is held at the same VCC bias and decoupled, and a clock buffer pair (1.0 mA, 300 ohm) follows it. Five CML divide-by-2 stages then take f0 down to f0/32, a CML-to-CMOS converter (an NMOS pair with a PMOS mirror on VDDD, about 0.15 mA) and a kit inverter clock a kit flop (sg13g2_dfrbp_1) wired as a toggle, and a kit buffer drives DIVOUT.

The classic latch, with the clock pair under the data pair, has no headroom at 1.14 V and -40 C. Each latch here is single level. The sense pair and the hold pair have their own NMOS tails, and each group has a third npn13G2 whose collector sits on VCC and whose base is the clock. Whichever of the clock and the data is higher takes that group's current, so the clock steers the latch without a second level. The clock is DC coupled on the same levels as the data, so an rppd between VCC and the two load resistors lowers the data high level by about 70 mV and lets the clock take the tie. Stages 2 to 5 are clocked by the stage before them at the tie. In stages 3 and 4 the clock transistors have twice the emitter area of the data transistors (Nx = 2), which moves the tie by V_T ln 2 towards the clock, so these stages do not run free at 37.8 GHz when fast. The emitter nodes then sit about 0.23 V above VSS at ss_cold, and the tails are sized for V_DSAT near 0.16 V there.

| Stage | Input | Sense, hold tail (mA, tt) | Load (ohm, drawn) | Clock Nx | Why |
|---|---|---|---|---|---|
| preamplifier | f0 | 0.6 | 250 | | gain ahead of the buffer, light load |
| clock buffer | f0 | 1.0 | 300 | | clock high level at VCC |
| 1 | f0 | 0.7, 0.5 | 250 | 1 | hold at least 0.7 of sense |
| 2 | f0/2 | 0.25, 0.25 | 500 | 1 | equal tails, so a held state wins the tie; Nx = 2 here loads stage 1 |
| 3 | f0/4 | 0.12, 0.12 | 1000 | 2 | halved with the frequency |
| 4 | f0/8 | 0.06, 0.06 | 2000 | 2 | ran free at 37.8 GHz when fast with Nx = 1 |
| 5 | f0/16 | 0.03, 0.03 | 4000 | 1 | Nx = 2 shrank the swing into the converter |
| converter | f0/32 | 0.15 (VDDD) | PMOS mirror | | 1.44 GHz at most into one inverter |

The drawn rppd lengths carry about 70 ohm of end resistance at w = 1 um, which the sizing runs included. Every MOS has junction areas, and each latch output carries 2 fF of estimated wire, the clock lines 3 fF and TAP 5 fF in all.

| Port | Direction | Notes |
|---|---|---|
| VCC, VSS | supply | CML part, 1.14 to 1.26 V |
| VDDD | supply | converter, flop and output buffer |
| TAP | in | gt_tap output, AC coupled inside |
| DIVOUT | out | f0/64, sg13g2_buf_2 at VDDD |

## Testbench

`benches/prescaler.sp` drives C1 to C3 from three 120-degree sources at VCC, 0.34 V amplitude, each through 100 ohm, and ramps them up over 0.2 ns. gt_tap feeds gt_prescaler, and DIVOUT drives a kit inverter and 5 fF. Each stage's master output starts from an initial condition, because a symmetric divider otherwise stays at its balanced point in simulation. The run lasts 1.2 ns plus 6.3 DIVOUT periods at a fixed 0.4 ps step. The ratio is the input cycles in each of three DIVOUT periods (rising edges 3 to 6 at VDDD / 2). The second edge comes at about 2 ns at ff_cold, before the chain has settled from its initial conditions, so it is not counted (see the note on the start window). When the three together lie within 0.05 of one whole number, that number is printed, and otherwise their mean. The VCC currents of the prescaler and of the tap, and the prescaler's VDDD current, are averaged over the same three periods.

| Figure | Meaning |
|---|---|
| ratio | input cycles per DIVOUT cycle |
| ratio_raw | the mean of the three counts before rounding |
| prescaler_ma | prescaler VCC current |
| tap_ma | tap VCC current |
| digital_ma | prescaler VDDD current |

## Results

`signoff sim signoff/goringtripler.toml prescaler --corner C --at fin=37.8e9,46.2e9 --samples 0`, schematic, one corner at a time with its two frequencies side by side on one thread each. CPU is the user time of the whole command, both runs together.

| Corner | fin (GHz) | ratio | prescaler_ma | tap_ma | digital_ma | CPU (s), both runs |
|---|---|---|---|---|---|---|
| tt | 37.8 | 64 | 5.84 | 0.478 | 0.239 | 305 |
| tt | 46.2 | 64 | 5.78 | 0.479 | 0.256 |  |
| ss_cold | 37.8 | 64 | 4.98 | 0.340 | 0.199 | 316 |
| ss_cold | 46.2 | no sixth DIVOUT edge | | | |  |
| ss_hot | 37.8 | no DIVOUT edge | | | | 290 |
| ss_hot | 46.2 | no DIVOUT edge | | | |  |
| ff_cold | 37.8 | 64 | 7.54 | 0.582 | 0.289 | 411 |
| ff_cold | 46.2 | 64 | 7.47 | 0.584 | 0.309 |  |
| ff_hot | 37.8 | 64 | 6.69 | 0.650 | 0.290 | 321 |
| ff_hot | 46.2 | 64 | 6.65 | 0.652 | 0.310 |  |

Where DIVOUT did not rise six times, the run prints no figure. At ss_hot DIVOUT never rose. At ss_cold and 46.2 GHz the third edge came at 6.8 ns instead of 3.3 ns at tt, and the two periods after it held 63.97 and 64.00 input cycles, so the divider locked late and the run ended before the sixth edge. A hand run of the same deck lengthened to 1.2 ns plus 9.3 DIVOUT periods read the next three periods as 64.00, 64.00 and 64.00 (ratio 64, 4.86 mA, 241 s CPU), so the prescaler does divide there once it has started. Stage 1 is too slow at ss_hot. The tap, the preamplifier and the clock buffer deliver 0.12 to 0.14 V differential at 46 GHz there, with the clock high level about 65 mV below VCC, and stage 1 alone does not divide at ss_hot even on an ideal clock of 0.1 to 0.2 V amplitude. It needs about twice its current, and a clock path that can drive it, which would take the prescaler to about 10 mA at tt (see the note on the slow first stage). At ss_cold and 46.2 GHz stage 1 divides with 0.15 V differential, but the stages after it run on the tie and settle slowly (in a 5.5 ns hand run stage 5 still read 33.3 input cycles per period). The fast corners divide over the whole range since stages 3 and 4 got larger clock transistors, and the V_BE reference holds the prescaler at 6.7 mA at ff_hot (8.1 mA before). The prescaler draws 5.8 mA at tt, inside its 6 mA, and 7.5 mA at ff_cold, where the reference runs 24 % high.

The notes on the hold tie, the clock level, the balanced start, the three-phase clock, the reference, the fast free run, the slow first stage and the start window give the design failures met so far.
