goringtripler supply impedance seen by the chip, bond wires and on-chip decoupling
.param vdd=1.2 vddd=1.2
.include supplies.inc
xdecap_core vcc vddd 0 gt_supply
xdecap_buf vcc vddd 0 gt_supply
iprobe 0 vcc dc 0 ac 1

.control
ac dec 100 100meg 300g
let z = mag(v(vcc))
meas ac z_peak_ohm max z
* the peak's frequency, read where z first comes within 0.5 % of the peak
meas ac f_near_peak when z=z_peak_ohm*0.995 rise=1
let f_peak_ghz = f_near_peak / 1e9
print f_peak_ghz
meas ac z42_ohm find z at=42g
meas ac z126_ohm find z at=126g
.endc
.end
