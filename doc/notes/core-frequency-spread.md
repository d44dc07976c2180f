# f3 spread over corners

Cause. The collector tank is mostly MIM (about 0.85 of the capacitance), because the tank must hold about 30 ohm at 42 GHz for the swing to follow the tail current. The MIM corner is plus and minus 10 %, and in the first schematic runs it alone moved f3 by -3.9 % (wcs) and +4.3 % (bcs). The hbt corner added about 1 % and temperature 0.4 %. Centred at 127.4 GHz, the core gave 120.4 GHz at ss_hot and 135.5 GHz at ff_cold, so ff_cold broke the 134 GHz limit.

Fix. f0 was lowered so that tt sits near 125 GHz (L_d 29 pH, L_b 222 pH). The spread is then about 118.6 to 133.4 GHz, inside the limits with about half a percent to spare at each end. The review asked for 119.5 to 132.5 GHz on the schematic before the core is drawn. That is not met, because the MIM corner alone takes more than that window. Drawn wiring adds fixed capacitance, which will narrow the spread and lower f0, so f0 must be re-centred on the extracted core.
