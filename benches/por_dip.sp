gt_por alone: VDDD dipped to 0.3 V, and READY dropped with VDDD up
.include sg13g2_stdcell.spice
.param dip=0.3
.param dip_length=2u
.csparam level={vddd}
.csparam back={1.02u+dip_length}

* VDDD DIP
* VDDD falls to 0.3 V in 10 ns at 1 us, stays there for dip_length and comes back in 10 ns, with READY tied
* to it
vdip_src dip_source 0 pwl(0 {vddd} 1u {vddd} 1.01u {dip} {1.01u+dip_length} {dip} {1.02u+dip_length} {vddd})
rdip_src dip_source vddd_dip 1
xpor_dip vddd_dip 0 vddd_dip por_dip gt_por
xdip_pin dip_pin por_dip vddd_dip 0 sg13g2_buf_1         ; the POR_N input of gt_cal_io
cdip_pin dip_pin 0 4f

* READY DROPPED
* VDDD stays up and READY, from a 1 kohm source standing in for gt_bias's NOR gate, is low for 100 ns at 1 us
vup_src vddd_up 0 {vddd}
vready_src ready_source 0 pwl(0 {vddd} 1u {vddd} 1.001u 0 1.1u 0 1.101u {vddd})
rready_src ready_source ready 1k
xpor_ready vddd_up 0 ready por_ready gt_por
xready_pin ready_pin por_ready vddd_up 0 sg13g2_buf_1
cready_pin ready_pin 0 4f

.control
tran 1n 5u
let half = level / 2

* the lowest POR_N, over VDDD, from VDDD's return to the end
let dip_fraction = v(por_dip) / v(vddd_dip)
meas tran dip_low min dip_fraction from=$&back to=5u
let dip_reset = dip_low lt 0.5

* POR_N after READY falls: low within the 100 ns, and released again after READY's return
meas tran ready_fall when v(por_ready)=$&half fall=1 td=1u
meas tran ready_rise when v(por_ready)=$&half rise=1 td=1.1u
let ready_fall_ns = (ready_fall - 1u) * 1e9
let ready_release_ns = (ready_rise - 1.101u) * 1e9

echo "dip_low = $&dip_low"
echo "dip_reset = $&dip_reset"
echo "ready_fall_ns = $&ready_fall_ns"
echo "ready_release_ns = $&ready_release_ns"
.endc
.end
