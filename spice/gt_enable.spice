* gt_enable: staggered enable drives for the three base-feed switches
.subckt gt_enable VDDD VSS EN ENB1 ENB2 ENB3
* Every base-feed switch has the same final inverter and wire. The first stages set the
* order, and the weaker the stages, the later the edge (about 28 and 23 ps at tt).
xstagger1a stagger1a EN VDDD VSS sg13g2_inv_4               ; fastest pair, first edge
xstagger1b stagger1b stagger1a VDDD VSS sg13g2_inv_4
xstagger2a stagger2a EN VDDD VSS sg13g2_inv_1               ; weak pair
xstagger2b stagger2b stagger2a VDDD VSS sg13g2_inv_2
xstagger3 stagger3 EN VDDD VSS sg13g2_buf_1                 ; weakest stages, last edge
xenable1 ENB1 stagger1b VDDD VSS sg13g2_inv_4               ; 20 um of PMOS gate and its wire
xenable2 ENB2 stagger2b VDDD VSS sg13g2_inv_4
xenable3 ENB3 stagger3 VDDD VSS sg13g2_inv_4
cenable1_wire ENB1 VSS 10f                                  ; equal wires to the three stages
cenable2_wire ENB2 VSS 10f
cenable3_wire ENB3 VSS 10f
.ends gt_enable
