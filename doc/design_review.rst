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
     - Replica followers run at about eight times the detector's current density, so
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
