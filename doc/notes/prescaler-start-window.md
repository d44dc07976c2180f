# Prescaler testbench: the first counted period was still settling

The testbench counted input cycles from the second rising edge of DIVOUT. At ff_cold that edge comes at about 2 ns, and the first counted period read 64.08 input cycles at 37.8 GHz and 64.12 at 46.2 GHz, while the next two read 63.99 to 64.02 (prescaler testbench at ff_cold, schematic). At tt and 46.2 GHz, with Nx = 2 in stage 5, it read 64.04 before 64.00 and 64.00. Hand runs with the stage outputs saved showed stage 5 already locked at 32.00 input cycles per period, so the late part of the chain (the f0/32 swing into the CML-to-CMOS converter, and the converter itself) was still settling from the initial conditions. Each such run missed a whole number by the testbench's 0.05.

The count now starts at the third rising edge and the run is one DIVOUT period longer, which costs about a fifth more CPU time. A divider that does not lock still fails, because its three counted periods differ.

At ss_cold and 46.2 GHz the chain starts later still. The third edge comes at 6.8 ns, and the run ends before the sixth, although a hand run lengthened by three DIVOUT periods counted 63.97, 64.00, 64.00, 64.00 and 64.00 input cycles from that edge on. Lengthening the testbench by three periods more would cost about 40 % more CPU time at every corner, and was not done yet.
