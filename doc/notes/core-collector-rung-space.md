# Collector rungs beside the emitter stacks

Cause. The two Metal3 rungs of each stage's collector ladder started 1.0 um above their HBT row. The Metal3 of each emitter via stack (1.85 um x 1.555 um) ends 0.77 um above the row, so the two faced each other 0.23 um apart over 1.85 um. Both are wider than 0.39 um and run side by side over more than 1.0 um, so M3.e asks for 0.24 um: six misses a stage, 18 in the core. The kit's KLayout deck, as installed here and as `signoff run signoff/gt_core.toml` runs it, reports none of them. On small test cells it reported no M3.e for a 0.15 um space beside a wide Metal3 line (only M3.b), no M1.e for a 0.2 um space beside a wide Metal1 line, and no M3.f for a 0.5 um space between two 12 um squares.

Fix. The rungs start 1.01 um above their row (`RUNG` in `layout/gt_core.py`), 0.24 um clear of the emitter stacks. Metal3 still covers the collector's Via2 cuts with 0.025 um to spare across the rung and more than 0.5 um along it. `layout/wide_space.py` (`make layout-space`, which CI runs after `make gds`) stands in for the deck on M1.e, M1.f and Mn.e, Mn.f of Metal2 to Metal5. It finds the 18 spaces in the earlier drawing and none in this one. The rung is part of each collector path, so `make inductance` solved the paths again (`layout/core_inductance.csv`).
