goringtripler model block run: one npn13G2 unit, collector current against base-emitter voltage
.include @HEADER@
.include @NETLIST@
vb b 0 dc 0.9
vc c 0 dc @VCE@
xq c b 0 0 npn13G2 Nx=1

.control
set num_threads=1
dc vb 0.75 1.05 0.002
let collector = -i(vc)
wrdata unit_dc.txt collector
.endc
.end
