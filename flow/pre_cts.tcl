# SYNCHRONISERS
# Hold repair must not put a delay cell between the two flops of a synchroniser: it would take from the
# time a metastable first flop has to resolve, which in the DIV domain is all of a 1.3 ns period.
set synchroniser_nets [get_nets {enable_sync\[0\] gate_sync\[0\] gate_back\[0\]}]
if { [llength $synchroniser_nets] != 3 } {
  error "expected the three synchroniser nets, found [llength $synchroniser_nets]"
}
set_dont_touch $synchroniser_nets
