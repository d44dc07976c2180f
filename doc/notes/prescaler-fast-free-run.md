# Prescaler: stage 4 ran free at 37.8 GHz when fast

At ff_cold and ff_hot the first cut gave 58.3 and 54.5 input cycles per DIVOUT cycle at 37.8 GHz. A hand run of the prescaler deck at ff_hot and 37.8 GHz, with the stage outputs saved (schematic, 4 ns), traced it to stage 4. Stages 1 to 3 divided by 2, 4 and 8, stage 4 gave 13.8 input cycles per output cycle and stage 5 gave 28.9. Every stage from f0/2 down is clocked by the stage before it at the tie of clock and data high levels, so its clock transistors never take more than about half of their group's current. Such a stage is closer to an injection-locked oscillator than to a static divider, and when fast its own rate at f0/8 lay too close to its input at the low end of the range.

We gave the clock transistors more emitter area than the data transistors, which moves the tie by V_T ln(Nx) in the clock's favour without another level:

- Nx = 4 in stages 2 to 5 divided 37.8 GHz at ff_hot and ff_cold, but stopped stage 4 at tt and 46.2 GHz (18.0 input cycles per stage-4 cycle in a 5.5 ns hand run). The stage-3 swing there is only about 0.12 V, so at the low clock level the larger clock transistor still took about 40 % of its group. Nx = 4 in stage 2 also loaded stage 1.
- Nx = 2 in stages 3 to 5, with stage 2 left at Nx = 1, divided at tt and 46.2 GHz and at ff_cold and ff_hot at 37.8 GHz in the same hand runs. In the prescaler testbench, though, the first DIVOUT period at 46.2 GHz came out 64.04 to 64.05 input cycles at tt and ff_cold, and the next two 64.00, so the ratio missed a whole number by the testbench's 0.05. Stage 5 itself had locked by then (its periods were 32.00 from 3.2 ns). Its smaller swing (0.089 V differential against 0.115 V with Nx = 1) made the CML-to-CMOS converter settle more slowly.
- Nx = 2 in stages 3 and 4 only, with stage 5 back at Nx = 1, raises the f0/32 swing to 0.10 V and halves that first-period error in a hand run at tt and 46.2 GHz (32.03 instead of 32.06 input cycles per converter period at 3.7 ns). Stage 5 still divides at ff_cold and 37.8 GHz. This is kept.

Nx = 2 in stage 2 as well was tried with the new reference and made stage 1 lose lock at ss_cold and 46.2 GHz (2.11 input cycles per stage-1 cycle), because it loads the f0/2 outputs.
