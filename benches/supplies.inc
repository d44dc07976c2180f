* SUPPLIES AND REFERENCE THROUGH BOND WIRES
* Node 0 is the chip's ground and the bench sources sit on board. Each bond wire is 0.8 mm of 25 um gold:
* 0.66 nH from the straight-wire formula L = 0.2 l (ln(2 l / r) - 0.75) nH (l in mm), and 0.04 ohm at DC.
* Ground has two such wires in parallel. RFOUT's load returns to the chip's ground, as a probe's ground does.
vcc_src vcc_pin board {vdd}
lbond_vcc vcc_pin vcc_wire 0.66n
rbond_vcc vcc_wire vcc 0.04
vddd_src vddd_pin board {vddd}
lbond_vddd vddd_pin vddd_wire 0.66n
rbond_vddd vddd_wire vddd 0.04
lbond_vss board vss_wire 0.33n
rbond_vss vss_wire 0 0.02
vref_src vref_pin board 0.6
rvref vref_pin vref 1k
