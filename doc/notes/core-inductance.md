# Inductance of the core's straps and routes

The extraction of gt_core holds capacitance only, so no signoff figure sees the inductance of the emitter paths, the collector strap or the coil-port lines. This note estimates it from the drawn geometry and its effect on f3 and P3. The lengths come from the layout script (`python3 layout/gt_core.py --lengths`), and the inductance per length is a rule of thumb for lines some 6 um above the substrate: about 0.5 pH/um for lines 1 to 1.5 um wide, 0.4 pH/um at 6 um and 0.35 pH/um at 8 um.

## Estimates

| Path, per stage | Drawn | Estimate | In series with |
|---|---|---|---|
| emitter via stack, Metal2 to TopMetal1 | 4.4 um, 9 cuts a level, six emitters in parallel | under 1 pH | each emitter |
| cover and strap | 8 um from the emitters' centre to the strap's end, 6 um wide | 3 pH | the stage's emitters |
| arm to the junction X | 45.5 um, 8 um wide | 16 pH | the stage's emitters |
| collector strap, block to tank | 10.2 um of TopMetal1, 6.3 um wide | 4 pH | the transistors' share of the collector capacitance |
| tank MIM to its coil port | 0 um, C is on the tank's top plate | none | L_d |
| coupling MIM to P | 27.9 um of Metal3, 1 um wide | 14 pH | L_b |
| base ladder to B | 33.8 um of Metal2, 1.4 um wide | 17 pH | L_b |

Each um between a tank MIM and its coil port would add about 0.5 pH to L_d, or 0.9 % of f0, and the drawing has none there. The collector strap lies in series with the transistors' share of the collector capacitance only (about 15 %, with the tank MIM at about 0.85 of it), which moves f0 by about -0.2 %.

The emitter paths are the larger concern. About 19 pH a stage is 5.0 ohm at 42 GHz, against 1/g_m of about 4.3 ohm at 6 mA a stage, so it degenerates each stage at the fundamental. For the third harmonic the three paths act in parallel, about 6.3 pH in series with L_e (30 pH), which would lower the combiner's resonance by about 9 % if the capacitance at X stayed. The arms are long because of two choices made for the first cut. Every stage's strap points the same way (translation only), and the arms turn only beyond Magic's 8 um coupling distance of the stage metal, so that the three stages extract alike. The P and B lines run from the feed row to the stage's top edge, where the coil ports stand beside the tank.

## Effect in exploratory runs

To size the effect, lumped inductors were added to copies of the extracted ring runs at L_d = 26.4 pH and code 16 (19 pH from each stage's emitters to X, and L_b raised from 219 to 250 pH), and ngspice was run on them directly. These runs are not kept and are no signoff figure.

| Run | ss_hot f3 (GHz) | ss_hot P3 (dBm) | ff_cold f3 (GHz) | ff_cold P3 (dBm) |
|---|---|---|---|---|
| extracted, as signed off | 119.88 | -11.8 | 132.18 | 1.4 |
| with the emitter paths | 118.37 | -11.8 | | |
| with the P and B lines | 118.38 | -11.7 | | |
| with both | 116.91 | -12.0 | 126.38 | 2.7 |

Both sets together lower f3 by 2.5 % at ss_hot and 4.4 % at ff_cold, more than the 1.8 GHz margins at either end, while P3 moves by at most 1.3 dB. The spread between the two corners narrows from 10.3 % to 8.1 %, so a trim of L_d could centre f3 again with about 3 GHz at each end, but only on a netlist that models these inductances.

## Ring bench with the residue

signoff refuses an extracted netlist that holds an inductor, so the paths that no outside coil can carry (each stage's emitters to X and each collector strap) are simulated by a project bench. `make core-residue` writes gt_core from the extraction with each stage's npn13G2 emitters and collectors moved to nodes of their own, and joins each of those to X or to its tank node C1 to C3 through the 42 GHz L and R of that path in the inductance table (`layout/core_residue.py`). Every wire capacitance stays on the node where Magic put it. The bench `benches/core_residue.sp` is the core's ring bench (the same circuit as `benches/core_ring.sp`, with the kit's own standard-cell netlist), run with Gear's step held at 1 ps so that the ring starts before the FFT window's phase (`doc/notes/core-residue-start.md`). It runs at code 16 at the five corners of the core's limits file, once on this netlist and once on the extraction alone, and `cal_post.py --ring` reads f3 and P3 from each run. The target fails when f3 with the residue leaves 118 to 134 GHz at any corner, and writes its table to `build/residue/table.md`.

Until `make inductance` writes the solved table, a provisional one holds the estimates above: 19 pH from each stage's emitters to X, 4 pH on each collector strap, and 0.5 ohm on every path. On the current extracted core (L_d 26.7 pH, L_b 219 pH) `make core-residue INDUCTANCE_TABLE=tests/cases/core_inductance_note.csv` gave:

| Corner | f3 (GHz) | P3 (dBm) | to 118 GHz (%) | to 134 GHz (%) | f3 extracted (GHz) | P3 extracted (dBm) | to 118 GHz (%) | to 134 GHz (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 123.68 | -5.0 | 4.82 | 7.70 | 125.84 | -4.8 | 6.64 | 6.09 |
| ss_cold | 118.67 | -9.3 | 0.57 | 11.44 | 120.49 | -9.4 | 2.11 | 10.08 |
| ss_hot | 118.33 | -13.9 | 0.28 | 11.69 | 119.87 | -13.3 | 1.59 | 10.54 |
| ff_cold | 128.91 | 2.2 | 9.25 | 3.80 | 132.22 | 1.7 | 12.05 | 1.33 |
| ff_hot | 129.60 | -2.0 | 9.83 | 3.28 | 132.26 | -1.9 | 12.08 | 1.30 |

The runs on the extraction alone agree with the ring bench of `signoff/gt_core.toml` within 0.01 GHz and 0.02 dB at tt and ss_hot. The two paths lower f3 by 1.3 % (ss_hot) to 2.5 % (ff_cold) and move P3 by 0.61 dB at most (ss_hot). f3 stays inside its limits at every corner, but only 0.28 % (0.33 GHz) is left at ss_hot, and the margins at the two ends are far apart. Raising f3 by 1.5 % at every corner would leave 1.8 % at both ends. The P and B lines are left out of this table, because in the next cut L_b's model carries them.

The runs with the residue take 1.2 to 1.7 times the time points of those without, most at ff_cold. The whole target took 1718 CPU-seconds for ten runs, at most 308 in one (ff_cold with the residue), and 16 minutes of wall time on two cores.

## Next cut

- Join the three covers through a TopMetal2 plane above the blocks, reached by vertical straps, with the plane's pieces near each stage drawn in the stage cell so that the stages still extract alike.
- Bring P and B out at the feed row, next to the coupling MIM and R_b, instead of at the stage's top edge.
- Until then, treat the core_f3 margins as valid for the capacitance-only extraction alone.
