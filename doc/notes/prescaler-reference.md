# Prescaler reference: the resistor-fed current spread by a factor of two

The first reference was an rppd from VCC into an NMOS diode, so its current followed VCC - V_GS. The prescaler drew 5.5 mA at tt, 3.6 mA at ss_cold and 8.1 mA at ff_hot (hand runs of the prescaler deck, schematic). The ss_cold figure starved the latches, and the ff_hot figure lay on the hard ceiling of the power row.

The reference is now V_BE over an rppd. An npn13G2 holds its own V_BE across ref_rb, an NMOS turns its collector voltage into the current of a PMOS mirror, and the mirror feeds both ref_rb and the unit NMOS diode of the tails. The collector resistor ref_rx pulls the NMOS gate high while the npn is off, so the loop starts without a start-up circuit.

The first version of the loop had no compensation and rang from 10 to 230 uA at ff_cold after a 0.5 ns supply ramp (hand deck of the reference alone, schematic). Two high-impedance nodes, the collector and the base, set poles within a decade of each other. A 0.3 pF MIM from collector to base splits them, and the loop then settles at every corner:

| Corner | Reference (uA) |
|---|---|
| tt | 57.9 |
| ss_cold | 58.7 |
| ss_hot | 47.3 |
| ff_cold | 71.6 |
| ff_hot | 58.0 |

V_BE falls with temperature, so ss_hot runs about 20 % below tt, and ff_cold, where V_BE is high and the rppd is low, about 24 % above it. The loop costs about 0.15 mA more than the resistor did.
