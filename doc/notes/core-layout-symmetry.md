# Unequal stage capacitances in the first placement

Cause. The first placement put the three stage cells 25.40 um from the centre, joined the emitters by one TopMetal1 plane (a bar over the lower two blocks and a stem up to the upper one), and took each stage's switch feed and tank ground out at its side. The three cells were identical, but their surroundings were not. Magic couples any two edges within 8 um of each other (`sidehalo 8` in the kit's extraction rules), and inside that distance each stage saw a different piece of the plane, and stage 2 also saw its own feed and ground lines running down beside its block. The columns of stages 2 and 3 stood 2 um from the block of stage 1. `signoff extract` gave 22.33, 22.93 and 23.42 fF on C1, C2 and C3 (4.8 % spread), and 7.50, 7.73 and 7.33 fF from B1, B2 and B3 to ground.

Fix. Everything within 8 um of a stage's collector, base and coil-port metal now belongs to the stage cell:

- The combiner metal over each block and the 6 um strap below it are drawn in the stage cell. The arms run on straight for 6 um past the strap before they turn, which keeps the turns 8.3 um from the base ladder.
- The switch feed and the tank ground leave each stage straight up for 9 um past the coil ports before they turn towards the south.
- The stages moved out to 30.02 um from the centre, so no column faces another stage's block.

The three stages now extract alike to the last digit that Magic prints (`python3 layout/core_symmetry.py build/layout/gt_core.extracted.spice`, spreads 0.0000 %).
