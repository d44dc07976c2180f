goringtripler model block run: one npn13G2 unit, Y-parameters at the stage's current
.include @HEADER@
.include @NETLIST@
.param vbase=@VBE@ acb=1 acc=0
vb b 0 dc {vbase} ac {acb}
vc c 0 dc @VCE@ ac {acc}
xq c b 0 0 npn13G2 Nx=1

.control
set num_threads=1
op
let collector = -i(vc)
echo "MODEL collector_a $&collector"
ac lin 351 0.5g 175.5g
let y11 = -i(vb)
let y21 = -i(vc)
wrdata unit_ac_base.txt y11 y21
alterparam acb=0
alterparam acc=1
reset
ac lin 351 0.5g 175.5g
let y12 = -i(vb)
let y22 = -i(vc)
wrdata unit_ac_collector.txt y12 y22
.endc
.end
