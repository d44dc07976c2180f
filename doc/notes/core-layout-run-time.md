# Slow runs on Magic's netlist of the core

Cause. Magic extracts each finger of a tail as its own sg13_lv_nmos, so the three 70-finger tails become 210 PSP instances. The ring testbench at tt took 212 s on Magic's netlist against 79 s on the schematic (`signoff sim signoff/gt_core.toml ring --corner tt`, one thread, with other runs on the machine). The calibration testbench would slow down in the same proportion.

Fix. `layout/core_extracted.py` merges each 70 parallel fingers back into one device with ng = 70 and the summed junction areas, and keeps every capacitor and every other device of Magic's netlist. `make gds` writes it, and `signoff/gt_core.toml` names it as the extraction of gt_core. signoff compares it with the schematic and with Magic's capacitance on every run. The ring testbench at tt then took 106 s, and its figures agreed with those of Magic's netlist (f3 122.003 against 122.002 GHz, P3 -3.999 against -3.990 dBm, with L_d at 28.6 pH).
