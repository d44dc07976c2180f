* gt_coil: lumped coil with Q set at its working frequency
.subckt gt_coil a b vss l=100p f=42g q=15
* series loss sets Q at f; ends carry estimated pad and wire capacitance
lcoil a mid {l}
rloss mid b {2*3.14159265*f*l/q}
cend_a a vss 5f
cend_b b vss 5f
.ends gt_coil
