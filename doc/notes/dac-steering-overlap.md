# gt_dac: break in the steering path kicked the IDAC line

## What was seen

In the first steered DAC, the DN input drove the VTG switch directly and a local inverter drove the VSS switch. On every step the branch source node of a switching branch rose to 0.94 to 1.17 V for a few tens of picoseconds, and the IDAC line moved by up to 27 mV. The line recovers with the reference diode (about 0.7 mS against several picofarads of gates), so the tail current was still drifting 20 ns later and the 16 to 8 step left 0.14 LSB at the strobe at tt.

## Cause

The switches sit with their sources near 0.8 V and gates swinging from 0 to VCC, so each one conducts only while its gate is below about 0.4 V. With a symmetric inverter the two gates cross near mid-rail, and for a short time neither switch conducts. A 16-unit branch has about 150 fF on its source node, so 1.5 mA lifts it by 10 mV every picosecond, and its gate-drain capacitance passes the jump onto the IDAC line.

## Fix

- Each switch gate now has its own driver that pulls down fast and rises slowly, so both switches conduct for a short time at every edge.
- The switches are L = 0.3 um instead of 0.13 um, which cut the difference in source voltage between the VTG and VSS states from 23 mV to 9 mV.

The 16 to 8 residual at tt fell to 0.10 LSB, which is set mostly by the tau at VTG.
