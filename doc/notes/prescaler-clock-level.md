# Prescaler clock: the buffer is not switched through at 46 GHz

The single-ended tap reaches the prescaler with about 0.2 V peak to peak at 46 GHz, because each tap follower has 150 uA and slews at about 13 mV/ps. After the coupling MIM, the preamplifier and the clock buffer (0.6 and 1.0 mA), the clock at the first latches had 0.12 to 0.15 V peak to peak at ss_hot, and its high level sat about 0.13 V below VCC, since neither buffer transistor was ever fully off. The clock transistors of stage 1 then took too little of their groups' current, and stage 1 divided at 46.2 GHz at tt but ran free at ss_hot (hand runs of the tap, the clock path and stage 1, schematic).

Two changes were tried:

- AC coupling the buffer outputs into the clock bases, biased at the latch's top node. The clock then rose above the data levels, but each group's emitter node followed it up and down by the clock amplitude, and the large tail drains slowed that node. Stage 1 failed at ss_hot and lost margin at tt, so this was not kept.
- A shared rppd (RC) between VCC and each latch's two load resistors, which lowers the data high level by about 70 mV and leaves the clock DC coupled. This is kept. It costs 70 mV of tail headroom, which at ss_cold leaves the stage-1 tails at about V_DSAT.

The clock path is still the weakest part of the prescaler at ss_hot and 46.2 GHz; the block page gives the figures.
