# f3 spread over corners

Cause. The collector tank is mostly MIM (about 0.85 of the capacitance), because the tank must hold about 30 ohm at 42 GHz for the swing to follow the tail current. The MIM corner is plus and minus 10 %, and in exploratory schematic runs of the core and buffer with bench stand-ins for the bias and DAC (decks not kept) it alone moved f3 by -3.9 % (wcs) and +4.3 % (bcs). The hbt corner added about 1 % and temperature 0.4 %. Centred at 127.4 GHz, the core gave 120.4 GHz at ss_hot and 135.5 GHz at ff_cold, so ff_cold broke the 134 GHz limit.

Fix. f0 was moved so that tt sits near 125 GHz. With the final coils (L_d 28.6 pH, L_b 219 pH) `make sweep` gives 118.5 to 118.6 GHz at ss_hot and 132.5 to 133.1 GHz at ff_cold over the codes, inside the limits with about 0.4 % to spare at ss_hot. The review asked for 119.5 to 132.5 GHz on the schematic before the core is drawn. That is not met, because the MIM corner alone takes more than that window, and it stays open in `signoff/pending`. Drawn wiring adds fixed capacitance, which will narrow the spread and lower f0, so f0 must be re-centred on the extracted core.
