# Hold delay cells inside the synchronisers

Cause. The flow repairs hold to 0.1 ns at both corners because its own timing has no derate. A flop driving the next flop directly has a hold slack just under that at the fast corner, so hold repair put a sg13g2_dlygate4sd3_1 between the two flops of each synchroniser (enable_sync, gate_sync and the gate's return to the CLK domain). At the slow corner the cell takes 0.61 ns of DIV's 1.3 ns period. That is time a metastable gate_sync[0] no longer has to resolve, and a gate_sync[1] still undecided at the next edge can enable part of the counter and not the rest.

Fix. flow/pre_cts.tcl marks the three nets between the flops of each synchroniser as don't-touch before clock-tree synthesis, and stops the flow if it does not find all three. Hold repair then leaves them direct. In the last flow run their hold slack at fast with the 5 % derate was 0.076 ns (gate_sync), 0.067 ns (gate_back) and 0.075 ns (enable_sync), so positive without the cell. One delay cell remains, between gate_sync[2] and gate_sync[3], which only delay the gate and are no synchroniser.
