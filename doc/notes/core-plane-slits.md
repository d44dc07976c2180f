# Slits in the core's ground plane

The first drawing of the ground plane was one Metal1 and one Metal2 sheet of 88 um by 95 um with holes only for the stages' own wiring. The kit's DRC deck passed it, but signoff's run of the kit's full rule set flagged Slt.c on both layers: a metal wider than 30 um needs a slit.

## Fix

- Slits are 3 um wide (Slt.a asks for at least 2.8 um) and 18 um long (Slt.b allows 20 um), drawn on the slit datatype (8/24 and 10/24) over the plane, at least 1 um inside its edge (Slt.f).
- No slit may lie under a MIM (Slt.e1), so each stage carries its own slits beside its tank and its block, in stage coordinates, and the same ones sit under all three stages. Two more lie beside the L_e port, not under it, and a 15 um grid of slits fills the plane away from the stages.
- The Via1 stitches are placed after the slits and keep 0.4 um from them (Slt.h1 asks for 0.3 um).

The plane then passes both rule sets, and the slits change the extracted capacitance of the three stages alike (C, B and P spreads below 0.15 %, `layout/core_symmetry.py`). Magic does not read the slit datatype, so the extraction sees the plane whole, and the field solver's models leave the slits out too.
