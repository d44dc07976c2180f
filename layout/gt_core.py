import argparse
import math
import os
import sys
from pathlib import Path

import gdstk

GRID = 0.005

# LAYERS
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
V1, V2, V3, V4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
METALS = [M1, M2, M3, M4, M5, TM1]
VIAS = [V1, V2, V3, V4, TV1]
TEXT = 25  # datatype of a net label on a metal
PCELLS = ("tail", "switch_p", "switch_n", "base_res", "feed_res", "tank_cap", "coupling_cap", "well_tap", "tail_tap", "row_tap")

# cut size, cut space and least enclosure by the metal on either side
CUT = {V1: (0.19, 0.29, 0.05), V2: (0.19, 0.29, 0.05), V3: (0.19, 0.29, 0.05), V4: (0.19, 0.29, 0.05), TV1: (0.42, 0.42, 0.1)}

# PLACEMENT
# Every stage is one cell placed by translation, and whatever lies within Magic's 8 um coupling halo of a stage's
# collector, base and coil-port metal belongs to that cell, so the three extract alike.
HBT_COLUMNS = (-5.8, 0.0, 5.8)  # rings shared between neighbours
HBT_ROWS = (-3.105, 3.105)
STAGE_SPAN = 26.0  # half the distance between the two lower stages
STAGE_ORIGINS = {  # stage 1 north, stages 2 and 3 at 210 and 330 degrees, 30.02 um from the centre
    1: (0.0, 30.02),
    2: (-STAGE_SPAN, -15.01),
    3: (STAGE_SPAN, -15.01),
}
X_COVER = (-7.4, -4.4, 7.4, 4.25)  # combiner metal over a block, local
STRAP = (-3.0, -8.0, 3.0, -4.4)  # from the cover down to where the arm starts, local
STRAIGHT = 6.0  # the arm runs on straight this far before it turns
ARM = 8.0  # arm width
JUNCTION_Y = -23.5  # where the three arms meet, so that each is 45.5 um long
C_TM1_BOTTOM = 5.9  # local y where the collector's TopMetal1 starts, 1.65 um above the cover
TANK_ORIGIN = (-8.8, 17.3)
COUPLING_ORIGIN = (-8.8, 8.3)
BASE_RES_ORIGIN = (9.2, 9.0)
FEED_LINE = (3.5, 4.0)  # x extent of the switch feed inside a stage
PORT_TOP = 35.9  # local y of the coil ports
EXIT_TOP = PORT_TOP + 9.0  # feed and ground leave a stage straight up to here

# SOUTH
SWITCH_Y = -52.0
SWITCH_X = {2: -10.0, 3: 0.0, 1: 10.0}  # x of each switch node
FEED_TURNS = {2: (-46.25, 10.0), 3: (46.25, 11.5), 1: (53.25, 10.0)}  # feed channel x and height over the switch row
GROUND_CHANNELS = {2: (-50.0, -48.0), 3: (48.0, 50.0), 1: (55.0, 57.0)}
ROW_SPAN = (-40.0, 36.0)
FEED_RES_X = -38.0
TAIL_ORIGIN_X = -31.0
TAIL_ORIGINS = (SWITCH_Y - 28.9, SWITCH_Y - 52.5, SWITCH_Y - 76.1)
TAIL_DRAIN_BARS = (2.5, 7.5, 12.5, 17.5)
TAIL_GROUND = (63.4, 64.4)  # x extent of the tails' ground rail, local
TAIL_DRAIN = (64.9, 65.9)  # x extent of the tails' drain rail, local


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def cuts(cell, via, x0, y0, x1, y1, side=None):
    """Fill a box, which both metals cover, with as many cuts as fit; side is a smaller enclosure across x."""
    size, space, margin = CUT[via]
    pitch = size + space
    margins = (margin if side is None else side, margin)
    counts = [max(1, int((span - 2 * edge + space) / pitch + 1e-9)) for span, edge in zip((x1 - x0, y1 - y0), margins)]
    if any(span - 2 * edge < size - 1e-9 for span, edge in zip((x1 - x0, y1 - y0), margins)):
        raise ValueError(f"no room for a cut of {via} in ({x0}, {y0}, {x1}, {y1})")
    starts = [(low + high - count * pitch + space) / 2 for low, high, count in zip((x0, y0), (x1, y1), counts)]
    for i in range(counts[0]):
        for j in range(counts[1]):
            x, y = snap(starts[0] + i * pitch), snap(starts[1] + j * pitch)
            rect(cell, via, x, y, x + size, y + size)


def stack(cell, bottom, top, x0, y0, x1, y1):
    """Metals from bottom to top over one box, with cuts between each pair."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high + 1):
        rect(cell, METALS[level], x0, y0, x1, y1)
    for level in range(low, high):
        cuts(cell, VIAS[level], x0, y0, x1, y1)


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=TEXT))


def shifted(origin, x, y):
    return origin[0] + x, origin[1] + y


# DEVICE CELLS

class Devices:
    def __init__(self, folder, kit_gds):
        self.library = gdstk.Library("gt_core", unit=1e-6, precision=1e-9)
        self.cells = {}
        kit = {cell.name: cell for cell in gdstk.read_gds(kit_gds).cells}
        npn = kit["npn13G2"]
        for cell in [npn, *npn.dependencies(True)]:
            self.add(cell)
        for name in PCELLS:
            path = Path(folder) / f"{name}.gds"
            if not path.exists():
                raise FileNotFoundError(f"no {path}; mk/layout.mk makes the PCells first")
            for cell in gdstk.read_gds(str(path)).cells:
                self.add(cell)

    def add(self, cell):
        if cell.name not in self.cells:
            self.cells[cell.name] = cell
            self.library.add(cell)

    def __getitem__(self, name):
        if name not in self.cells:
            raise KeyError(f"no device cell {name}; run the PCell step first")
        return self.cells[name]

    def extent(self, name, layer):
        boxes = [polygon.bounding_box() for polygon in self[name].polygons if (polygon.layer, polygon.datatype) == layer]
        return (min(box[0][0] for box in boxes), min(box[0][1] for box in boxes),
                max(box[1][0] for box in boxes), max(box[1][1] for box in boxes))


# STAGE

def stage_cell(devices):
    cell = gdstk.Cell("gt_core_stage")

    # HBT BLOCK
    for x0 in HBT_COLUMNS:
        for y0 in HBT_ROWS:
            cell.add(gdstk.Reference(devices["npn13G2"], (x0, y0)))
            for x in (-0.675, -0.225, 0.225, 0.675):
                rect(cell, V1, x0 + x - 0.095, y0 + 1.035, x0 + x + 0.095, y0 + 1.225)
                rect(cell, V2, x0 + x - 0.095, y0 + 1.035, x0 + x + 0.095, y0 + 1.225)
                rect(cell, V1, x0 + x - 0.095, y0 - 1.235, x0 + x + 0.095, y0 - 1.045)
            rect(cell, M2, x0 - 0.915, y0 + 1.01, x0 + 0.925, y0 + 1.26)

            # emitter straight up to the combiner cover
            for upper in (M3, M4, M5):
                rect(cell, upper, x0 - 0.925, y0 - 0.785, x0 + 0.925, y0 + 0.77)
            for via in (V2, V3, V4, TV1):
                cuts(cell, via, x0 - 0.925, y0 - 0.785, x0 + 0.925, y0 + 0.77)
    rect(cell, TM1, *X_COVER)
    rect(cell, TM1, *STRAP)

    # collector ladder on Metal3, base ladder on Metal2
    low, high = HBT_ROWS
    rect(cell, M3, -8.7, high + 1.0, 6.9, 7.2)
    rect(cell, M3, -8.7, low + 1.0, 6.9, 0.3)
    rect(cell, M3, -8.7, low + 1.0, -7.3, 7.2)
    rect(cell, M2, -6.9, high - 2.6, 8.7, high - 1.025)
    rect(cell, M2, -6.9, low - 2.6, 8.7, low - 1.025)
    rect(cell, M2, 7.3, low - 2.6, 8.7, PORT_TOP)

    # collector up to TopMetal1
    stack(cell, M3, M5, -8.7, 6.1, 6.9, 7.2)
    cuts(cell, TV1, -8.7, 6.1, 6.9, 7.2)
    rect(cell, TM1, -9.2, C_TM1_BOTTOM, 7.4, C_TM1_BOTTOM + 1.7)

    # CAPACITORS
    cell.add(gdstk.Reference(devices["coupling_cap"], COUPLING_ORIGIN))
    cell.add(gdstk.Reference(devices["tank_cap"], TANK_ORIGIN))
    rect(cell, TM1, -8.3, C_TM1_BOTTOM, -2.0, TANK_ORIGIN[1] + 1.0)

    # coupling bottom plate to the coil-port line
    plate = devices.extent("coupling_cap", M5)
    px0, py0 = COUPLING_ORIGIN[0] + plate[0], COUPLING_ORIGIN[1] + plate[1]
    stack(cell, M3, M5, px0, py0 + 0.3, px0 + 1.0, py0 + 1.5)
    rect(cell, M3, px0, py0 + 0.3, px0 + 1.0, PORT_TOP)

    # BASE FEED
    cell.add(gdstk.Reference(devices["base_res"], BASE_RES_ORIGIN))
    rx, ry = BASE_RES_ORIGIN
    base_pad, feed_pad = ry - 0.53, ry + 0.63  # Metal2 over the resistor's two contacts
    rect(cell, M2, 8.7, base_pad, rx + 0.98, base_pad + 0.5)
    rect(cell, M2, rx + 0.02, feed_pad, rx + 0.98, feed_pad + 0.5)
    for pad in (base_pad, feed_pad):
        cuts(cell, V1, rx + 0.02, pad + 0.1, rx + 0.98, pad + 0.4)
    cuts(cell, V2, rx + 0.02, feed_pad, rx + 0.98, feed_pad + 0.5)
    rect(cell, M3, FEED_LINE[0], feed_pad, rx + 0.98, feed_pad + 0.5)
    rect(cell, M3, FEED_LINE[0], feed_pad, FEED_LINE[1], EXIT_TOP)

    # tank ground straight up out of the stage
    tank = devices.extent("tank_cap", M5)
    rect(cell, M5, -1.5, TANK_ORIGIN[1] + tank[3] - 0.5, 1.5, EXIT_TOP)
    stack(cell, M4, M5, -1.5, EXIT_TOP - 1.5, 1.5, EXIT_TOP)
    return cell


def stage_points(devices):
    """Local places of a stage's ports, and the ends of its feed and ground lines."""
    tank = devices.extent("tank_cap", TM1)
    plate = devices.extent("coupling_cap", M5)
    return {
        "C": (TM1, (tank[0] + tank[2]) / 2 + TANK_ORIGIN[0], TANK_ORIGIN[1] + tank[3] - 0.3),
        "P": (M3, COUPLING_ORIGIN[0] + plate[0] + 0.5, PORT_TOP - 0.3),
        "B": (M2, 8.0, PORT_TOP - 0.3),
        "S": (M3, sum(FEED_LINE) / 2, EXIT_TOP),
        "VSS": (M4, 0.0, EXIT_TOP),
    }


# COMBINER

def combiner(top):
    """Arms from the three straps to one junction, each 45.5 um long and 8 um wide along its centre line."""
    for origin in STAGE_ORIGINS.values():
        x, y = origin[0], origin[1] + STRAP[1]
        rect(top, TM1, x + STRAP[0], y - STRAIGHT, x + STRAP[2], y)
    north = STAGE_ORIGINS[1]
    rect(top, TM1, -ARM / 2, JUNCTION_Y - ARM / 2, ARM / 2, north[1] + STRAP[1] - STRAIGHT)
    lower = STAGE_ORIGINS[2][1] + STRAP[1] - STRAIGHT
    for side in (-1, 1):
        ends = sorted((side * (STAGE_SPAN + ARM / 2), side * 1.0))
        rect(top, TM1, ends[0], lower - ARM, ends[1], lower)
        ends = sorted((side * (1.0 + ARM), side * 1.0))
        rect(top, TM1, ends[0], lower - ARM, ends[1], JUNCTION_Y + ARM / 2)
    label(top, "X", TM1, 0.0, JUNCTION_Y)


# SOUTH: SWITCHES, FEED RESISTOR, TAILS

def switch_cell(devices):
    """PMOS from VBB with its well tap, NMOS to ground above it, both driven by ENB; origin at the PMOS active corner."""
    cell = gdstk.Cell("gt_core_switch")
    cell.add(gdstk.Reference(devices["switch_p"], (0, 0)))
    cell.add(gdstk.Reference(devices["switch_n"], (0.51, 5.8)))
    cell.add(gdstk.Reference(devices["well_tap"], (-2.5, 0.5)))
    rect(cell, NWELL, -2.74, -0.31, 1.63, 5.31)

    # gates joined in poly, contacted below the PMOS
    rect(cell, GATPOLY, 0.85, 5.18, 0.98, 5.62)
    rect(cell, GATPOLY, 0.34, -0.72, 0.98, -0.18)
    rect(cell, CONT, 0.58, -0.58, 0.74, -0.42)
    rect(cell, M1, 0.51, -0.65, 0.81, -0.35)
    cuts(cell, V1, 0.51, -0.65, 0.81, -0.35, side=0.01)
    rect(cell, M2, 0.41, -1.4, 0.91, -0.3)

    # switch node between the drains, reached from above
    rect(cell, M1, 0.58, 5.0, 0.74, 5.8)
    rect(cell, M1, 0.515, 5.205, 0.805, 5.595)
    cuts(cell, V1, 0.515, 5.205, 0.805, 5.595, side=0.01)
    rect(cell, M2, 0.41, 5.2, 0.91, 5.6)

    # sources to the VBB line on Metal3
    for x in (0.07, 1.09):
        rect(cell, M1, x - 0.025, 1.9, x + 0.185, 3.1)
        cuts(cell, V1, x - 0.025, 1.9, x + 0.185, 3.1, side=0.01)
        rect(cell, M2, x - 0.025, 1.9, x + 0.185, 3.1)
        cuts(cell, V2, x - 0.025, 2.2, x + 0.185, 2.8, side=0.01)

    # well tap up to the VCC line on Metal4, NMOS source up to the ground row
    stack(cell, M1, M4, -2.5, 3.5, -1.5, 4.3)
    rect(cell, M1, 1.09, 6.8, 1.25, 7.8)
    return cell


def tail_cell(devices, top_tap):
    """One tail with its gate bar, drain bars and ground bar; origin at the active corner."""
    cell = gdstk.Cell("gt_core_tail_top" if top_tap else "gt_core_tail")
    cell.add(gdstk.Reference(devices["tail"], (0, 0)))
    cell.add(gdstk.Reference(devices["tail_tap"], (0, -1.9)))
    strips = sorted(box[0][0] for box in (p.bounding_box() for p in devices["tail"].polygons if (p.layer, p.datatype) == M1))
    width = devices.extent("tail", ACTIV)[2]
    fingers = sorted(box[0][0] for box in (p.bounding_box() for p in devices["tail"].polygons if (p.layer, p.datatype) == GATPOLY))

    # gates
    rect(cell, GATPOLY, fingers[0], 20.1, fingers[-1] + 0.5, 20.8)
    for x in fingers:
        rect(cell, CONT, x + 0.17, 20.37, x + 0.33, 20.53)
    rect(cell, M1, -3.0, 20.3, width - 0.2, 20.6)

    # sources down to the ground bar, drains up to Metal2 bars
    for n, x in enumerate(strips):
        if n % 2 == 0:
            rect(cell, M1, x, -0.6, x + 0.16, 0.0)
        else:
            for y in TAIL_DRAIN_BARS:
                rect(cell, M1, x - 0.025, y - 0.145, x + 0.185, y + 0.145)
                rect(cell, V1, x - 0.015, y - 0.095, x + 0.175, y + 0.095)
    rect(cell, M1, 0.0, -2.2, TAIL_GROUND[1], -0.6)
    for y in TAIL_DRAIN_BARS:
        rect(cell, M2, 0.0, y - 0.5, TAIL_DRAIN[1], y + 0.5)
    rect(cell, M2, *TAIL_DRAIN[:1], -2.2, TAIL_DRAIN[1], 21.4)

    # gate bar to the VTG line
    rect(cell, M1, -3.0, 20.0, -2.0, 20.9)
    cuts(cell, V1, -3.0, 20.0, -2.0, 20.9)
    rect(cell, M2, -3.0, -2.2, -2.0, 21.4)

    # ground rail, and a tap above the upper tail
    rect(cell, M1, TAIL_GROUND[0], -2.2, TAIL_GROUND[1], 21.4)
    if top_tap:
        cell.add(gdstk.Reference(devices["tail_tap"], (0, 21.3)))
        rect(cell, M1, 0.0, 21.3, TAIL_GROUND[1], 21.8)
    return cell


def wire(cell, layer, points, width):
    """A Manhattan route of rectangles through the given corners."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        rect(cell, layer, min(x0, x1) - width / 2, min(y0, y1) - width / 2, max(x0, x1) + width / 2, max(y0, y1) + width / 2)


def south(top, devices):
    """Enable switches, feed resistor and ground row under the combiner, tails below them, and the lines up to the stages."""
    switch = switch_cell(devices)
    row = (SWITCH_Y + 7.6, SWITCH_Y + 8.1)
    left, right = ROW_SPAN
    for stage, x in SWITCH_X.items():
        top.add(gdstk.Reference(switch, (x - 0.66, SWITCH_Y)))
        label(top, f"ENB{stage}", M2, x, SWITCH_Y - 0.85)

    # ground row, VBB and VCC lines
    top.add(gdstk.Reference(devices["row_tap"], (left, row[0])))
    rect(top, M1, left, row[0], right, row[1])
    rect(top, M3, left, SWITCH_Y + 2.2, right, SWITCH_Y + 2.8)
    rect(top, M4, left, SWITCH_Y + 3.5, right, SWITCH_Y + 4.3)
    label(top, "VSS", M1, left + 0.5, sum(row) / 2)
    label(top, "VBB", M3, left + 0.5, SWITCH_Y + 2.5)
    label(top, "VCC", M4, left + 0.5, SWITCH_Y + 3.9)

    # common feed resistor from VCC to VL
    feed = (FEED_RES_X, SWITCH_Y + 0.5)
    top.add(gdstk.Reference(devices["feed_res"], feed))
    rect(top, M1, feed[0] + 9.5, feed[1] + 1.07, feed[0] + 10.5, SWITCH_Y + 4.3)
    stack(top, M1, M4, feed[0] + 9.5, SWITCH_Y + 3.5, feed[0] + 10.5, SWITCH_Y + 4.3)
    label(top, "VL", M1, feed[0] + 10.0, feed[1] - 0.2)

    # switch feeds and tank grounds from the tops of the stages, clear of every stage's halo
    points = stage_points(devices)
    rect(top, M4, GROUND_CHANNELS[2][0], row[0] - 0.25, GROUND_CHANNELS[1][1], row[1] + 0.25)
    for x in (left + 1.0, right - 3.0):
        stack(top, M1, M4, x, row[0] - 0.25, x + 2.0, row[1] + 0.25)
    for stage, origin in STAGE_ORIGINS.items():
        _, x, y = points["S"]
        x, y = shifted(origin, x, y)
        channel, height = FEED_TURNS[stage]
        stack(top, M2, M3, x - 0.5, y - 1.0, x + 0.5, y)
        wire(top, M2, [(x, y - 0.5), (x, y + 1.6), (channel, y + 1.6), (channel, SWITCH_Y + height),
                       (SWITCH_X[stage], SWITCH_Y + height), (SWITCH_X[stage], SWITCH_Y + 5.45)], 0.5)

        _, x, y = points["VSS"]
        x, y = shifted(origin, x, y)
        channel = sum(GROUND_CHANNELS[stage]) / 2
        wire(top, M4, [(x, y - 0.75), (x, y + 3.5), (channel, y + 3.5), (channel, sum(row) / 2)], 2.0)

    # tails, joined by their VTG, T and ground rails
    tails = {True: tail_cell(devices, True), False: tail_cell(devices, False)}
    for n, y in enumerate(TAIL_ORIGINS):
        top.add(gdstk.Reference(tails[n == 0], (TAIL_ORIGIN_X, y)))
    highest = TAIL_ORIGINS[0] + 21.4
    rect(top, M1, TAIL_ORIGIN_X + TAIL_GROUND[0], highest, TAIL_ORIGIN_X + TAIL_GROUND[1], row[1])
    label(top, "VTG", M2, TAIL_ORIGIN_X - 2.5, highest - 1.0)
    label(top, "T", M2, TAIL_ORIGIN_X + sum(TAIL_DRAIN) / 2, highest - 1.0)


def build(devices):
    top = gdstk.Cell("gt_core")
    stage = stage_cell(devices)
    points = stage_points(devices)
    for number, origin in STAGE_ORIGINS.items():
        top.add(gdstk.Reference(stage, origin))
        for port in ("C", "P", "B"):
            layer, x, y = points[port]
            label(top, f"{port}{number}", layer, *shifted(origin, x, y))
    combiner(top)
    south(top, devices)
    for cell in top.dependencies(True):
        devices.add(cell)
    devices.add(top)
    return top


def lengths():
    """Route lengths in um that the inductance estimates start from, read off the placement above."""
    north, lower = STAGE_ORIGINS[1], STAGE_ORIGINS[2]
    strap_end = STRAP[1]
    arm_north = north[1] + strap_end - JUNCTION_Y
    turn = lower[1] + strap_end - STRAIGHT - ARM / 2
    riser = -(1.0 + ARM / 2)
    arm_lower = (lower[1] + strap_end - turn) + (riser - lower[0]) + (JUNCTION_Y - turn) + (0.0 - riser)
    return {
        "emitter_stack_um": 4.43,  # Metal2 bottom to TopMetal1 bottom in the kit's cross-section
        "strap_um": -strap_end,  # block centre to the strap's end, over the cover
        "strap_width_um": STRAP[2] - STRAP[0],
        "arm_north_um": arm_north,
        "arm_lower_um": arm_lower,
        "arm_width_um": ARM,
        "stage_distance_um": math.hypot(*lower),
        "collector_to_tank_um": TANK_ORIGIN[1] + 0.5 - (C_TM1_BOTTOM + 1.7),
        "tank_to_c_port_um": 0.0,
        "coupling_to_p_port_um": PORT_TOP - (COUPLING_ORIGIN[1] - 0.6 + 0.3),
        "base_to_b_port_um": PORT_TOP - (HBT_ROWS[1] - 1.025),
    }


def main():
    parser = argparse.ArgumentParser(description="Draw gt_core from the kit's cells and the PCells made beforehand.")
    parser.add_argument("--cells", default="build/layout/cells", help="folder of the PCell GDS files")
    parser.add_argument("--out", default="build/layout/gt_core.gds")
    parser.add_argument("--lengths", action="store_true", help="print the strap and route lengths and stop")
    arguments = parser.parse_args()
    if arguments.lengths:
        for name, number in lengths().items():
            print(f"{name} = {number:.2f}")
        return
    kit = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
    if not os.path.exists(kit):
        sys.exit(f"no kit cells at {kit}; set PDK_ROOT")
    devices = Devices(arguments.cells, kit)
    build(devices)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    devices.library.write_gds(arguments.out)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
