# gt_detector: VD settles over about 6 ns

Cause. The phased calibration deck and a deck at its decision settings throughout reach the same code and cycle count at tt and ss_hot, but at every strobe DET - REP sits 0.3 to 0.7 mV lower in the phased run. Saving the slow nodes in both runs shows that the follower bias line VD sits 0.52 to 0.57 mV low at every strobe, and DET 0.72 to 0.77 mV low, while VR, VTG, IDET and the ring swing agree within 0.1 mV (`signoff sim` of copies of both decks with more nodes saved, `doc/review-runs.md`, R14). VD hangs from VR on 8 kohm of R_T with 0.6 pF across it, about 5 ns, and feeds each follower base through 20.6 kohm with 300 fF to its collector, about 6 ns. It carries the followers' base current, which depends on the shape of the collector peaks, so any change of the peaks moves VD for several nanoseconds. In the phased run the coarse phases compute the peaks wrongly. On silicon the same path moves VD after each code step, within the 5 ns before the next strobe.

Fix. None yet. A lower impedance at VD, such as a larger R_T bypass or a follower on VD, would shorten the settling in both the circuit and the phased run; it would move the detector's trip and needs the detector and calibration benches again. The phasing miss stands in `signoff/pending` as out of reach after three recorded attempts.
