* gt_coils: the lumped coils around the core and the buffer
.subckt gt_coils VCC VSS VL C1 C2 C3 P1 P2 P3 A1 A2 A3 X T BQ VBX CO RFOUT

* CORE
* L_d tunes the collector tank to 42 GHz with the core's tank MIM; 26.8 pH holds the tank loop of 1.9 pH from the
* C port through the MIM to the plane (layout/core_inductance.csv), so the coil as drawn is 24.9 pH
xld1 VL C1 VSS gt_coil l=26.8p f=42g
xld2 VL C2 VSS gt_coil l=26.8p f=42g
xld3 VL C3 VSS gt_coil l=26.8p f=42g
* L_b lifts base drive to about the collector swing; its activity-condition optimum lies near 420 pH; 219 pH holds
* the P path of 4.5 pH and the next stage's B path of 4.6 pH (layout/core_inductance.csv), so the coil as drawn is 209.9 pH
xlb1 P1 A2 VSS gt_coil l=219p f=42g
xlb2 P2 A3 VSS gt_coil l=219p f=42g
xlb3 P3 A1 VSS gt_coil l=219p f=42g
* L_e feeds the tails and resonates the combiner node at 126 GHz; 24 pH with the junction sheet's capacitance,
* which also keeps X's impedance low near 71 GHz, where the in-phase loop peaks
xle X T VSS gt_coil l=24p f=126g

* BUFFER
xlx BQ VBX VSS gt_coil l=8p f=126g
xlo VCC CO VSS gt_coil l=50p f=126g
xlm RFOUT VSS VSS gt_coil l=60p f=126g
.ends gt_coils
