# Field solver for the core's RF paths

The capacitance-only extraction of gt_core sees no inductance in the tank loops, the emitter paths to X, the collector strap or the P and B lines. `make inductance` solves each of these paths as a loop with its return on the kit's metal stack and writes `layout/core_inductance.csv`, where the outside coils' models (L_d, L_b, L_e) take the parts they carry.

## Set-up

The layout script writes every path as rectangles of its conductors and its return, with one or two vertical ports (`python3 layout/gt_core.py --paths`). A via array is one solid block on its via layer. With one port the rectangles short the far end to the plane and the table gives Z11. With two ports it gives the series impedance -1/Y12, so the shunt capacitance to the plane stays out of L.

For each path `layout/inductance.py` draws the rectangles and the port polygons into a GDS (port n on layer 200 + n), builds the model with gds2palace and its stack file `SG13G2_FEM_200um.xml`, and runs Palace on two processes at 42 and 126 GHz. It then reads Palace's `port-S.csv`, which holds every S parameter as magnitude in dB and phase in degrees against the ports' 50 ohm, and converts it to Z or Y. The paths run side by side, each in its own process, with at most `INDUCTANCE_PROCESSES` (default 6) MPI processes in all. A path of more than 60 boxes (the emitter paths, 6 to 9 GB each in Palace) runs at most two at a time and first, because three emitter models of a larger trial drawing (12 GB each) ran out of the machine's 24 GB together. A failed solve, a linear solve that did not converge, a missing or unparsed port file, or an L or R that is not positive stops the target before the table is replaced.

| Setting | Value |
|---|---|
| stack | `SG13G2_FEM_200um.xml`, total thickness 50 um, air 50 um |
| dielectric and air beyond the drawing | 20 um, absorbing boundary |
| mesh | 1 um at the conductors, at most 30 um, order 2 |
| conductors | meshed as volumes with skin layers (`solve_inside_skin`) |
| frequencies | 42 and 126 GHz, no adaptive sweep, no mesh refinement |
| ports | lumped, 50 ohm, every port excited |

The substrate is cut to 50 um because the plane under every path shields it. gds2palace puts a via port's sheet on the polygon's xmin edge, or on its ymin edge when the polygon is wider than tall. The script therefore refuses a port polygon thicker than 0.5 um and a sheet that does not lie on a rectangle of both its layers.

The table's `geometry` column is the first 16 hex digits of the sha256 of each path's rectangles and ports as canonical JSON (`layout/path_digest.py`). The staleness test in `tests/test_core_inductance.py` draws the paths again and compares digests and path names, so a path redrawn after the last solve fails `make test` until `make inductance` has been run and its table committed.

## Trial geometries

The three trial paths are in `tests/cases/inductance_trial_paths.json`. The line is 45.5 um x 8 um of TopMetal1 over a Metal1 plane 53.5 um x 24 um. The two-port has its sheets at both ends of the line. The one-port has its sheet at the near end and a 1 um x 8 um via stack from Metal1 to TopMetal1 at the far end. The Metal2 line is 30 um x 1.4 um over a Metal1 plane. All three were run in one call of `layout/inductance.py` with 6 processes (3 min 15 s wall time, 12.6 CPU-minutes).

| Path | L at 42 GHz (pH) | R at 42 GHz (ohm) | L at 126 GHz (pH) | R at 126 GHz (ohm) | Known at 42 GHz | Palace time, memory |
|---|---|---|---|---|---|---|
| TopMetal1 line, two ports | 17.25 | 0.541 | 16.62 | 0.793 | 16.5 pH, 0.58 ohm | 190 s, 1.7 GB |
| TopMetal1 line, far end shorted by vias | 17.01 | 0.765 | 16.94 | 1.132 | within 4 % of the two-port | 126 s, 1.9 GB |
| Metal2 line | 9.63 | 2.56 | 8.98 | 3.04 | 9.6 pH | 60 s, 0.8 GB |

The Metal2 line agrees with the known figure within 0.3 %. The one-port reads 1.4 % below the two-port in L. Its R is 0.22 ohm higher because of the via stack, whose via layers conduct 10 to 15 times less than the metals.

The TopMetal1 line reads 4.6 % above the known 16.5 pH and its R 7 % below the known 0.58 ohm. We varied the two-port's settings, one at a time, to see which figures move:

| Two-port variant | L at 42 GHz (pH) | R at 42 GHz (ohm) | L at 126 GHz (pH) | R at 126 GHz (ohm) | Palace on 2 processes |
|---|---|---|---|---|---|
| surface impedance, 1 um mesh | 17.10 | 0.632 | 16.48 | 0.828 | 97 s |
| surface impedance, 0.5 um mesh | 17.14 | 0.630 | 16.52 | 0.821 | 205 s |
| surface impedance, 40 um margin, 100 um of substrate and air | 17.13 | 0.632 | 16.50 | 0.821 | 114 s |
| volumes, 1 um mesh | 17.18 | 0.561 | 16.47 | 0.830 | 126 s |
| volumes, 0.5 um mesh | 17.24 | 0.558 | 16.55 | 0.820 | 279 s |
| volumes with skin layers, 1 um mesh (the fixed set-up) | 17.25 | 0.541 | 16.62 | 0.793 | 194 s |

L moves by less than 1 % with the mesh, the boundary and the conductor model, so the 4.6 % does not come from our settings. The plane size and port placement behind the known figure are not recorded, and a loop 2 um shorter would account for the difference. R depends on the conductor model by up to 17 % at 42 GHz, because the Metal1 plane (0.42 um) is about one skin depth thick and TopMetal1 (2 um) about four. Surface impedance cannot carry current through a thin plane's depth and volumes meshed at 1 um do not resolve the skin in TopMetal1, so we fix the model with skin layers. We take the table's R figures as good to about 10 % and its L figures to about 5 %.

More than half of each solve is Palace's error estimation, which runs even without mesh refinement.
