# DIVOUT counter too slow for the DIV clock

Cause. The first band search counted DIVOUT with a plain 10-bit binary counter enabled by the synchronised gate. In the first `make flow` run with DIV constrained at 1.3 ns, its carry from bit 0 to bit 4 (sg13g2_nand4_1, two placement buffers, sg13g2_nor2_2, sg13g2_xor2_1) arrived 0.11 ns late at the slow corner with the 5 % derate (setup slack -0.112 ns). The flop alone takes about 0.5 ns of the period in clock-to-output and setup time, which leaves too little for a carry over the whole count.

Fix. The count is kept in segments of 3, 3 and 4 bits, and each carry into the next segment waits one DIV edge in a flop. The widest adder is then 4 bits with an enable from a flop. Two more DIV flops delay the gate by those two edges, so the gate seen back in the CLK domain falls only once the last carry has been added. The next run had 0.163 ns of setup slack at slow, and in the last run the counter's own paths had 0.28 ns or more.
