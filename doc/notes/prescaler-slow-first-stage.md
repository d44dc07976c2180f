# Prescaler: stage 1 is too slow at ss_hot

At ss_hot the first cut gave no DIVOUT edge at either input frequency. Hand runs of the prescaler deck with the stage outputs saved (schematic, 4 to 5.5 ns) show the cause at the front. At 46.2 GHz the tap follower slews to only 0.067 V amplitude, the preamplifier gives 0.074 V differential and the clock buffer 0.138 V differential, with its high level 66 mV below VCC. Stage 1 then runs free at 2.47 input cycles per output cycle and stage 2 follows it. At 37.8 GHz stage 1 also runs free (2.47), and with the V_BE reference it divides, with 0.11 V differential, but stage 3 stays at rest because stage 2 clocks it with 0.045 V.

We tried, each in a hand run at ss_hot:

- A differential tap, with the C2 follower driving the other preamplifier input in place of its dummy load, and the three followers at 450 uA. The tap then gave 0.20 V differential, but the preamplifier only 0.11 V and the clock 0.15 V, and stage 1 still ran free.
- The preamplifier removed and a 2 mA buffer driven straight from the differential tap. The clock reached 0.24 V differential, but its mean fell to 0.23 V below VCC and its high level to 116 mV below it, under the data high level of stage 1, so stage 1 divided less well. Halving the buffer load instead collapsed the clock to 0.15 V.
- Clocking stage 1 through 100 fF into bases biased from the latch's own load node, with the clock then about 0.15 V above and 0.2 V below the data high level at tt. Stage 1 lost its state within 0.7 ns at tt, as in the earlier trial noted under the clock level.
- A larger RC drop in stage 1 (140 ohm) to put its data high level near the clock's mean, or Nx = 3 clock transistors in stage 1. Both left stage 1 free or at rest, and Nx = 3 cut the clock to 0.09 V.
- More current in stage 2 (0.35 mA per tail) let stage 2 divide 37.8 GHz with 0.11 V, but stage 3 then divided with only 0.014 V. Larger loads in stages 3 to 5 (1.5 times) made stage 3 divide by 3.

Stage 1 alone, clocked from ideal differential sources of 0.1 to 0.2 V amplitude through 100 ohm and 20 fF with the clock mean from VCC down to VCC - 0.15 V, did not divide at ss_hot at either frequency, apart from 0.04 V at 37.8 GHz with the mean at VCC - 0.15 V. With 1.5 times its current and two thirds of its load it divided 37.8 GHz only, and with twice its current (4.8 mA for the stage) it divided both frequencies with 0.08 to 0.10 V. Stage 1 is therefore too slow at ss_hot with this latch. Twice its current, and a clock path able to drive the larger clock transistors, would put the prescaler near 10 mA at tt, beyond the power row's hard ceiling of about 8 mA, so this was not done.

At ss_cold and 46.2 GHz the V_BE reference brings stage 1 into lock, with 0.15 V differential, but the later stages, clocked at the tie, do not quite follow (stage 5 at 33.3 input cycles per period in a 5.5 ns hand run). With 0.35 mA per stage-2 tail every stage came within 0.12 input cycles of its ratio in the same run, but that costs about 0.4 mA at tt, above the 6 mA budget, and did not help ss_hot, so it was not kept.
