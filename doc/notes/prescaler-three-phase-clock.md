# Prescaler: clocking stage 1 straight from the three collectors

To spare the clock path's 1.6 mA, we tried driving the clock transistors of stage 1 from the ring collectors, each through 15 fF with its base held at VCC - 0.12 V. Each collector's base then rises above the data high level for about a third of the period, so the three windows tile the cycle. The sense group of the master took its clock transistors from C2 and C3 and the hold group from C1, and the slave the other way round, so that every collector drove two equal bases.

With 0.6 mA in each of the four tails this divided 37.8 GHz at tt, ss_cold and ss_hot and 46.2 GHz at tt, but not 46.2 GHz at ss_cold and ss_hot (2.5 to 3.1 input cycles per output cycle, hand runs of stage 1 with ideal collector sources, schematic). The master is transparent for only a third of the period, 7.2 ps at 46.2 GHz, which is too short when slow. Changing the base offset or raising the tails to 0.75 mA did not help. The design was not kept, and the collectors drive followers as planned.
