Design review
=============

The plan was read against the specification before design work, by reviewers who had no part in it, and again
later from the same two documents. Each finding below was a concrete failing case. The table keeps the case,
how bad it was, what changed, and the run that now covers it. Results of those runs are in
``doc/review-runs.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - R1
     - Followers that conduct only near their peaks charge one hold capacitor to
       ``U_T ln I0(A/U_T)`` short of the peak. A replica that only cancels V_BE lets the search settle
       16 to 22 % above target, depending on temperature.
     - Breaks swing_error
     - Replica followers run at 5.3 times the detector's current density (8.5 in the first cut), so
       ``U_T ln N`` tracks the shortfall. C_s is more than ten times the follower input.
     - ``detector`` deck at the five corners (``make detector``), trip amplitude against VR - VD
   * - R2
     - A shared hold node follows the largest of the three peaks, while core swing is their mean. With 5 %
       amplitude spread the error reaches 8 % in the worst of eight samples.
     - Breaks swing_error under mismatch
     - One follower and hold MIM per collector, averaged through equal rppd resistors, and the replica
       built the same way.
     - ``detector`` deck with unequal amplitudes in both orders; swing_error of ``cal`` on all samples
   * - R3
     - With no mismatch the ring, combiner and detector are symmetric, the devices are silent and bench
       noise reaches only the common mode, so the ring starts from round-off (about 3 ns at ss_cold).
     - Breaks startup
     - Staggered enable. Three equal PMOS switches feed the bases from VBB, and kit standard cells delay
       the drives of stages 2 and 3. No noise source in any deck.
     - ``startup`` deck at ss_cold (row), with no noise source and no mismatch
   * - R4
     - A PMOS-input StrongARM pulls both outputs low in reset. Into a NAND latch that is the forbidden
       state, and CMP collapses at the rising edge where the logic samples it.
     - Breaks the calibration
     - NOR SR latch, so reset holds the last decision. CMP is launched at the falling edge.
     - ``comparator`` deck, CMP changes counted through each CLK-high phase, at every corner (own row
       ``comparator_hold``) and over four cycles at ff_cold and ss_hot (``make comparator-hold``)
   * - R5
     - Transit time grows with the hbt corner and with temperature together, so process and temperature
       add. The original capacitance split put f3 at 133 to 135 GHz at ff_cold.
     - Breaks f3
     - Centre f0 between the ss_hot and ff_cold predictions. The tank is mostly MIM, and its corner
       (plus and minus 10 %) is now the largest term; see ``doc/notes/core-frequency-spread.md``.
     - f3 of ``cal`` at every corner; ``make sweep`` (f0 against code at five corners)
   * - R6
     - The tails need about 1.4 mm of gate each, some 19 pF on the tail gate. A 1 mA master leaves
       13 % of an 8-LSB step at the strobe.
     - Breaks swing_error
     - Master at 3 mA at code 16, tau at most 0.5 ns with the real load.
     - ``dac_step`` deck, steps 16 to 8, 16 to 24 and 1 to 0 at ss_hot and ff_cold (``make dac-step``)
   * - R7
     - At ss_cold, wcs, 2.2 mA a unit at code 31 leaves the emitter below the tail's V_DSAT. The block
       table also gave 6 to 18 mA a stage where the DAC gives 3 to 8.8 mA.
     - Degrades margin
     - Six units a stage (1.47 mA a unit at code 31), enable drop at most 20 mV. Table corrected.
     - ``cal`` prints the tail drain voltage; ``make sweep`` at codes 0, 16 and 31
   * - R8
     - At balance DET = REP sits at 0.20 V at ss_cold and 0.45 V at ff_hot, below the comparator's
       specified input range.
     - Degrades margin
     - Comparator input common mode 0.1 to 0.55 V, PMOS pair sized for V_SG near 0.8 V. The offset deck
       drives the comparator at the detector's common mode and source impedance.
     - ``comparator`` offset at tt (row); at the ss_cold and ff_hot common modes (``make comparator-cm``)
   * - R9
     - With a loop gain of 3 the base drive is about 2 U_T, swing goes as I^1.9 and I3/I1 drops 2.6 dB
       at 85 C, taking the whole P3 margin at ss_hot.
     - Breaks swing_error, can break p3
     - Base drive set near the collector swing by C_c and L_b. P3 budgeted at ss_hot. The emitter-node
       combiner was compared with the collector MIM combiner and kept; see ``doc/notes/core-combiner-choice.md``.
     - ``make sweep`` (swing and P3 against code, five corners); p3 of ``cal`` at ss_hot
   * - R10
     - With 5 % and 0.05 rad stage errors the fundamental at the combiner is only 14 dB below one stage's
       share, so fundamental rejection rests on selectivity alone.
     - Degrades margin
     - Selectivity of L_x, the buffer and the match budgeted at 25 dB or more from 42 to 126 GHz.
     - ``selectivity`` deck (``make selectivity``); fundamental_rejection of ``cal`` over eight samples
   * - R11
     - The CPU count assumed 15 npn13G2 and a schematic core. There are about 30 npn13G2 in the whole
       circuit, and once drawn every cal run simulates the extracted core.
     - Degrades the 30-minute CI aim
     - The cal run is kept short by its window and step count, not by a timed gate, and CI prints the
       run time of each bench.
     - run times in CI's log
   * - S1
     - The ring also has an in-phase mode. With the stages in phase each collector drives its own base
       through C_c and L_b, and nothing looked for it. A second EN edge or noise could settle the ring there.
     - Can break every row on silicon
     - The three L_d coils share one 0.8 ohm rsil feed, which only the in-phase mode sees, and R_b was
       lowered to about 230 ohm to damp the in-phase base resonance near 75 GHz. The combiner node's
       choke already degenerates the in-phase mode.
     - ``inphase`` deck, Middlebrook double injection at all three bases at once, codes 0, 16 and 31 at
       every corner (own row ``inphase_loop_gain``, below 1 from 1 to 300 GHz)
   * - S2
     - The reference loop could hold a zero-current state: the OTA's tail mirrored from I0, which the OTA
       itself makes. The decks start from an operating point that supplies the live state.
     - Can break every row on silicon
     - The OTA tail is fed from VCC through an rhigh resistor, independent of I0.
     - ``bias_startup`` deck, VCC ramped from zero with no initial conditions at every corner (own row
       ``bias_startup``)
   * - R12
     - f3 sat 0.34 % above 118 GHz at ss_hot and 0.67 % below 134 GHz at ff_cold on the schematic.
       Extraction only adds capacitance, so ss_hot would fail once drawn.
     - Breaks f3
     - Compact floorplan (HBTs around X, emitter straps of 10 um or less, coil ports at the tank MIMs,
       tails outside the stage sectors), then L_d trimmed in 0.1 pH steps on the extracted core so the
       margins at ss_hot and ff_cold are equal.
     - ``core_f3`` of ``gt_core`` at five corners on the extracted core; f3 of ``cal`` at five corners
       with the extracted core
   * - R13
     - The ``cal`` window read f3 0.40 % low against a trapezoidal run at 0.1 ps fixed steps, because
       trapezoidal integration warps the frequency with the step. The error exceeded the margin it judged.
     - Breaks f3 (the figure was wrong)
     - The FFT windows of ``cal`` and ``ring`` run trapezoidal at reltol 2e-5 with trtol 1 over 1.5 ns,
       which on ``ring`` hold f3 within 0.010 % and P3 within 0.087 dB of the fixed-step reference. The
       window is 1 ns long. Gear at reltol 5e-5, the earlier setting, read f3 0.057 % low.
     - Reference run of ``ring`` of ``gt_core`` at tt against seven settings of its window, recorded in
       ``doc/review-runs.md``; no fixed-step reference of ``cal`` could run
   * - R14
     - One ``cal`` run cost 28 to 41 CPU-minutes and one whole sign-off 3856 s on 8 cores. ngspice sets
       trtol to 1 whenever an XSPICE device is present.
     - Degrades the 30-minute CI aim
     - Phased run: Gear at coarse tolerance with xtrtol 7 between decisions, Gear at the decision settings
       from 2.5 ns before each strobe to 1.5 ns after it, and a trapezoidal 1.5 ns window, through ``stop
       when`` and ``resume``. The comparator deck runs at a 100 ps step limit, and the whole-circuit
       ``ring``, which no row reads, runs only in the records. The phased run still differs from one at
       decision settings throughout by 0.09 to 0.33 LSB at the strobes, because the detector's VD line
       settles over about 6 ns; after three recorded attempts this stands in ``signoff/pending`` as out of
       reach.
     - ``make cal-phasing`` (phased against decision settings throughout, tt and ss_hot); run times of
       every bench and of the whole of ``.ci/run`` in CI's log
   * - R15
     - The buffer's bias mirror was out of saturation at every corner, and the gain units ran at 0.72 to
       1.29 mA against 1.4 mA, weakest at ss_hot.
     - Degrades p3 by 1 to 2 dB
     - Mirror devices resized to stay saturated with margin at every corner; see
       ``doc/notes/buffer-bias-headroom.md``.
     - ``buffer_bias`` deck at five corners (own rows ``buffer_mirror_margin`` and ``buffer_current``);
       ``cal`` prints the buffer current
   * - R16
     - The IP had no decoupling and every bench fed VCC from an ideal source. A bond wire is 175 ohm at
       42 GHz, and the in-phase damping assumed VCC to be an AC ground.
     - Can break the in-phase mode and P3 on silicon
     - Whole-circuit benches feed VCC, VDDD and ground through bond-wire models. ``gt_supply`` holds MIM
       decoupling with a damping branch beside the core feed and beside L_o; see
       ``doc/notes/supply-bond-wires.md``.
     - ``inphase`` and ``cal`` with the bond wires in; ``make supply`` (under 1 ohm at 42 and 126 GHz)
   * - R17
     - The comparator bench held its input common mode at 0.30 V, where REP sits between 0.24 and 0.49 V
       over the corners.
     - The figure was wrong
     - The comparator bench takes its common mode from the bias and the replica followers themselves.
     - ``comparator_offset`` (30 samples at tt) and ``comparator_hold`` at every corner
   * - R18
     - Supply power was a plain mean over uneven time steps, and the window held one clock edge.
     - The figure could be wrong
     - Time-weighted mean over the last whole clock cycle.
     - ``tests/test_cal_post.py``, a case with uneven steps that a plain mean reads 65 % high
   * - R19
     - swing_error compared the swing with VR - VD of the same run, so errors of the on-chip target
       cancelled out.
     - The figure hid an error
     - Compared with the nominal 2 VREF / 3 = 0.400 V, with VR - VD printed beside it.
     - swing_error of ``cal`` at five corners and eight samples; ``tests/test_cal_post.py``
   * - R20
     - Two project tests applied the planted patches, which repeats the sign-off's own fault check. The
       bias fault removed the only tail source, so it did not test start-up.
     - Repeated a sign-off check; the fault tested nothing special
     - The tests were removed. The bias fault now mirrors the OTA tail from the loop's own current, a
       self-biased loop whose zero-current state only a supply ramp reaches.
     - the ``[[fault]]`` ``bias_tail_from_loop`` on ``bias_startup``
   * - R21
     - Emitter straps and collector routes carry inductance that a capacitance-only extraction cannot
       see, about 0.5 pH per um between a tank MIM and its coil port.
     - Can move f3 and P3 on silicon unseen
     - The floorplan of R12, and a note that estimates the inductances from the drawn geometry.
     - ``doc/notes/core-inductance.md``
   * - R22
     - Each tank MIM returns to VSS through a 3 um Metal5 lead and 105 to 183 um of 2 um Metal4, some
       50 to 90 pH in series with a tank that 26.7 pH resonates, and unequal between stage 1 and stages 2
       and 3. 5 pH more a tank moved the ring-mode zero-phase frequency from 40.87 to 39.03 GHz.
     - Breaks f3 on silicon at every corner, and the symmetry the rejection rests on
     - The core is redrawn over a stitched Metal1 and Metal2 plane. Each tank MIM's bottom plate drops to
       the plane through a Metal5 ledge right under the C port, so the loop outside L_d is 2.2 pH, alike
       in the three stages, and L_d's model carries it. Every RF path is solved by Palace.
     - ``make inductance`` writes ``layout/core_inductance.csv``, and its staleness test in ``make test``
       compares the table's geometry with ``layout/gt_core.py --paths``; ``core_f3`` and the symmetry rows
       of ``signoff/gt_core.toml``; ``make core-residue`` in CI
   * - R23
     - The emitter arms (about 19 pH a stage) and the P and B lines (about 31 pH each) carry inductance
       that the capacitance-only extraction cannot see; with them f3 falls to about 116.9 GHz at ss_hot.
     - Breaks f3 on silicon at ss_hot
     - The three covers join X through one TopMetal1 sheet over a raised Metal3 and Metal4 return, P is the
       coupling MIM's own bottom plate and B the riser's end at R_b. The P and B paths are carried by
       L_b's model. The emitter and collector paths, which no coil can carry, are added to the extracted
       core by a project bench, because signoff takes no inductor in an extracted netlist (pending row
       ``core_residue``).
     - ``make core-residue`` in CI: the core's ring at the five corners with each stage's emitter and
       collector paths of the solved table added to the extraction; fails when f3 leaves 118 to 134 GHz
   * - R24
     - gt_cal reset only on EN falling, so EN high while VDDD ramps left the code and DONE at random
       (code 0 at ss_hot gives 263 mV of swing), or DONE low for good.
     - Breaks the calibration in that sequence
     - ``gt_por`` (kit devices: a level detector near 0.6 to 0.92 V, an RC delay of 65 to 180 ns, a
       Schmitt trigger) drives POR_N, and the logic's asynchronous reset is EN and POR_N together.
     - ``power_on`` (VDDD ramped from zero with EN high from time zero) and ``por_ramp`` at every corner,
       own rows ``por_*``; the threshold over 10 mismatch samples at ss_cold and ff_hot; the Icarus reset
       test with one copy of the logic held by POR_N alone from time zero; the ``[[fault]]``
       ``por_pmos_pull_up``
   * - R25
     - The search ended with the swing 2.7 to 5.9 % above target, and at ss_hot it pinned at code 31 with
       DET - REP still -11 mV, while the detector bench, driven with pure sines, predicted the opposite
       sign.
     - The detector figure and the decisions were wrong; no code range was left at ss_hot
     - Two causes of about equal size, separated by runs. The collectors' harmonics flatten each positive
       peak by about 3 % of the fundamental, so the replica shift was lengthened and the detector bench now
       drives the collectors' own waveform; the trip lies within -0.34 to +0.74 % of V_T at the five
       corners. Gear in the decision phases holds the ring 2.7 % (tt) to 3.6 % (ss_hot) below its
       trapezoidal swing; decisions at the FFT window's settings cost 73 % more iterations, so the CI deck
       keeps Gear and the records deck ``cal_decision`` shows what the search finds without it. VD now sits
       on 800 ohm and DET - REP settles within 0.77 to 1.12 ns after a rise of the swing.
     - ``decision_phase`` and ``cal_decision`` in the records (tt, ss_hot, ff_cold); ``detector`` at five
       corners with the collectors' harmonics; own row ``cal_code_range`` (code 2 to 29 at every corner)
   * - R26
     - The counter-rotating ring mode has a small-signal return ratio of 1.22 to 1.3 near 32.4 GHz, and
       the in-phase row sees only the common mode.
     - Degrades margin; a start in that mode would break f3
     - The ``modes`` bench measures both rotations at codes 0, 16 and 31 at every corner: the
       counter-rotating ratio reads 0.54 to 2.40 and the wanted one 2.33 to 7.59, and no coupling network
       holds the first below 1 with the second at 3 (note on the counter-rotating mode). A ring driven into
       that mode and released turns to the wanted rotation instead, within 0.11 to 0.24 ns at every corner.
       The wanted ratio below 3 at code 0 on the slow corners stands in ``signoff/pending``.
     - ``mode_start`` at every corner, own rows ``counter_mode_start`` (at most 2 ns) and
       ``counter_mode_held``; ``make modes``
   * - R27
     - One ``.ci/run`` held 304 CPU-minutes in 2613 s of wall time on 8 cores, so a machine of two cores
       would need over 150 minutes against CI's 120.
     - Blocks every landing on a two-core machine
     - ``.ci/run`` measures and prints its CPU time. The FFT window now follows DONE, the comparator bench
       and the counter-rotating start bench run shorter at the same resolution, and the comparator decides
       in under 1.4 ns. Strobing both clock edges, shorter settling after the strobe and looser decision
       tolerances were tried and dropped (notes on the calibration run time and on the strobe at both
       edges). The decision phases and the window hold 70 % of each ``cal`` run and cannot be cut without
       wrong decisions, so the budget stands in ``signoff/pending`` as ``ci_cpu``.
     - the CPU and wall time that ``.ci/run`` prints
   * - R30
     - Closing each tank loop from the collector to its coil's cold end, or decoupling each cold end at its
       stage, takes the in-phase loop off the shared 0.8 ohm rsil that damps it; a 5 pF decap on a cold
       end would leave about 0.22 ohm, and the in-phase loop gain would rise past 1.
     - Breaks the in-phase row
     - The tank MIMs return to the plane at their stages, and no cold end is decoupled. The three coils'
       cold ends join in a star with the coils, outside the core, which reaches VCC only through the rsil
       at VL.
     - ``inphase_loop_gain`` of ``signoff/goringtripler.toml`` at every corner and at codes 0, 16 and 31
       on the redrawn core
   * - R33
     - At the working swing the base-collector junction of each npn13G2 is forward biased for about a
       third of the cycle (V_BC up to +0.66 V), because the collector's DC level is VCC and the base's only
       20 mV lower. The stages saturate, which clamps the swing and loads the tank.
     - Degrades margin, efficiency and phase noise; makes the swing a weak measure of the drive
     - Not met after three recorded attempts (a shorter L_b, VBB 70 and 130 mV lower, a smaller C_c):
       V_BC's peak reads 573 to 707 mV, and reaching 0.5 V needs the base about 0.3 V below the
       collector, which the tails' headroom at ss_cold does not allow. It stands in ``signoff/pending``.
       The saturation also sets the cost of the ``cal`` runs at ff_hot (note on the calibration run time).
     - ``ring`` of ``gt_core`` prints ``vbc_peak_mv`` at every corner
   * - R28
     - The tuned band's varicap with its gates on the collector (1.13 to 1.25 V) and its well at VTUNE works in
       accumulation, where C/C_ox moves only from about 0.82 to 0.94, so a useful span needs about 450 fF of
       lossy varicap on each collector.
     - Breaks the tuned band's coverage and tuning gain
     - The varactor's gate is coupled through a MIM and biased apart from the collector. The kit's SVaricap
       could not be kept (R34), and a PMOS group with its well on the tuning node and its gate one V_SG below
       VREF stands in (note on the tuned tank's varactor). Not yet in the whole circuit.
     - ``tune`` bench (span at one collector); the tuning-gain ring runs stand in ``signoff/pending``
   * - R29
     - An NMOS switch's R_on W (about 0.95 kohm um at ss_hot) and C_off (about 0.62 fF/um) give a switched
       MIM an on/off ratio of only about 1.3, and the switches add at least about 4 mS against the
       collector's 23 mS, so the top band's return ratio falls to about 2.3.
     - Breaks the return-ratio budget; degrades start-up
     - Three bands; band MIMs with 360 um switches (2 ohm on, 270 fF off at tt), about 68 fF a step at one
       collector. The block's loss at the reset band reads 11.4 mS at tt, so L_d drops to about 25 pH and the
       core's tank MIM nearly goes. Not yet in the whole circuit.
     - ``tune`` bench; the return ratios at the outermost bands stand in ``signoff/pending``
   * - R31
     - With four bands 3 % apart the reset band sits 1.5 % off the centre, and the f3 row fails at one end.
     - Breaks the f3 row at one corner
     - Three bands, the reset band in the middle; BAND = 1 at reset.
     - ``logic`` bench (reset band); ``cal`` at the five corners once the band is in the whole circuit
   * - R32
     - A count of about 105 edges at f0 / 16 is too coarse and too fast for the kit's flops at ss_hot, the
       count moves once the swing search changes the code, and an unlocked loop filter at a rail skews it.
     - Breaks the band function and its 2 % row
     - gt_cal holds the wells on VREF (HOLD), runs the swing search first, counts DIVOUT (f0 / 64) over 68
       clock cycles (at least 417 edges), picks the band against thresholds at 446.25 edges times
       1 +- 0.0175, and searches the swing again. BANDCAL low keeps the 8-cycle search.
     - ``logic`` bench of ``signoff/goringtripler.toml`` (counts on both sides of each threshold and at the
       range ends); the ``band_direction`` fault
   * - R34
     - The kit's SVaricap carries a substrate diode with vj = 0.1 V, whose junction potential the simulator's
       temperature update takes below zero above about 55 C. The diode returns NaN, and any circuit whose
       varicap well is not an ideal source loses its operating point at ss_hot and ff_hot.
     - Breaks every hot-corner run of the tuned tank
     - No SVaricap. Thin-oxide PMOS varactors with their wells on the tuning node, separate 2 um instances
       on the kit's RF model (``rfmode=1``).
     - ``tune`` bench at ss_hot and ff_hot
   * - R35
     - With EN tied high the search ran before the bias and ended at code 0.
     - Breaks swing and P3
     - gt_bias READY, which also waits for VCC above 1.10 V, gates gt_por's delay; the ring starts with POR_N.
     - ``power_up``, ``bias_ready``, ``bias_ready_supply``
   * - R36
     - Each collector rung faced an emitter stack's Metal3 0.23 um away over 1.85 um, where M3.e asks for
       0.24 um beside lines wider than 0.39 um: 18 spaces in the core. The kit's deck reports no M3.e.
     - Breaks the kit's layout rules
     - The rungs start 1.01 um above their HBT row. ``layout/wide_space.py`` checks M1.e, M1.f, Mn.e and
       Mn.f, which the deck does not report.
     - ``make layout-space`` in CI; ``tests/test_wide_space.py``
