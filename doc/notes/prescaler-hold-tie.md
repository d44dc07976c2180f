# Prescaler latch: the held state lost at the clock tie

The latches of gt_prescaler steer each group's tail away with a third transistor whose base is the clock. The clock of every stage comes DC coupled from the stage before, so its high level equals the data high level, and at that tie the clock transistor takes only about half of the group's current. In the hold phase the sense pair still draws half its tail.

The first sizing of the f0 stage gave the hold tail half the sense tail (0.75 and 0.375 mA) to save current. With an ideal clock of 0.15 V amplitude it divided 46.2 GHz at every corner, but at 37.8 GHz it ran free near its own frequency (1.4 to 2.9 input cycles per output cycle at tt, ff_cold and ff_hot), because the half share of the sense tail equalled the whole hold tail and the held state no longer won.

We now give the hold tail at least 0.7 of the sense tail in the f0 stage (0.7 and 0.5 mA at the 50 uA reference), and equal tails in the four slower stages. The load resistors of each latch also return to VCC through a shared rppd, which drops the data high level by about 70 mV below the clock high level, so the buffer's clock, whose high level is VCC, wins the tie in stage 1. The later stages drop their data high level by 64 to 73 mV as well, so each is clocked by the stage before it at about the tie.
