import argparse
import json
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
SLIT_TYPE = 24  # datatype of a slit drawn over a metal
PCELLS = ("tail", "switch_p", "switch_n", "base_res", "feed_res", "tank_cap", "coupling_cap", "well_tap", "tail_tap", "row_tap")

# cut size, cut space and least enclosure by the metal on either side
CUT = {V1: (0.19, 0.29, 0.05), V2: (0.19, 0.29, 0.05), V3: (0.19, 0.29, 0.05), V4: (0.19, 0.29, 0.05), TV1: (0.42, 0.42, 0.1)}

# PLACEMENT
# Every stage is one cell placed by translation, and whatever lies within Magic's 8 um coupling halo of a stage's
# collector, base and coil-port metal belongs to that cell, so the three extract alike.
HBT_COLUMNS = (-5.8, 0.0, 5.8)  # rings shared between neighbours
HBT_ROWS = (-3.105, 3.105)
STAGE_SPAN = 30.0  # half the distance between the two lower stages
STAGE_ORIGINS = {  # stage 1 above the junction, stages 2 and 3 beside it
    1: (0.0, 15.0),
    2: (-STAGE_SPAN, -15.0),
    3: (STAGE_SPAN, -15.0),
}
X_COVER = (-7.4, -4.4, 7.4, 4.25)  # combiner metal over a block, local
X_SHARE = (-12.6, -25.0, 12.6, 4.25)  # a stage's part of the TopMetal1 junction, local
X_PORT = (0.0, -15.0)  # where L_e meets the junction, about 30 um from each block along the sheet
C_TM1_BOTTOM = 5.9  # local y where the collector's TopMetal1 starts, 1.65 um above the cover
STRAP_EAST = 7.4  # the collector strap to the tank as wide as the block
POST = (-9.7, -7.3)  # x extent of the collector ladder's post, outside the emitter stacks
RUNG = 1.01  # a collector rung's lower edge above its HBT row: 0.24 um (M3.e) clear of the emitter stack's Metal3
TANK_ORIGIN = (-8.8, 17.3)
COUPLING_ORIGIN = (-8.8, 8.3)
BASE_RES_ORIGIN = (9.2, 9.0)
FEED_LINE = (9.5, 10.0)  # x extent of the switch feed inside a stage, beside the tank
LEDGE = (-9.4, 35.5, 2.5, 38.0)  # tank ground ledge on Metal5, down to the plane beside the C port
C_PORT = (-8.3, 34.9, 1.5, 38.0)  # TopMetal1 of the tank's top plate carried out over the ledge
EXIT_TOP = 40.0  # the switch feed leaves a stage straight up to here
KEEP_OUT = (-10.2, -7.5, 11.0, 11.0)  # the block, its base riser and R_b, where Metal1 and Metal2 are wiring

# GROUND PLANE
PLANE = (-48.0, -42.0, 48.0, 58.0)
STITCH = (1.5, 6.0)  # Via1 block and its pitch
STAGE_SLITS = (  # Metal1 and Metal2 slits around a stage's tank and block, never under a MIM, local
    (-13.4, 18.0, -10.4, 36.0), (10.4, 18.0, 13.4, 36.0), (-9.0, -12.0, 9.0, -9.0), (0.0, 12.5, 9.0, 15.5), (-9.0, 39.0, 9.0, 42.0))
STAGE_BOX = (-14.0, -21.0, 14.0, 43.0)  # a stage's part of the plane, which carries its own slits
JUNCTION_SLITS = ((-11.0, -38.0, -8.0, -20.0), (8.0, -38.0, 11.0, -20.0))  # beside the L_e port, not under it
SLIT = (18.0, 3.0, 15.0)  # length, width and pitch of the slits elsewhere

# SOUTH
SWITCH_Y = -52.0
SWITCH_X = {2: -10.0, 3: 0.0, 1: 10.0}  # x of each switch node
FEED_TURNS = {2: (-50.75, 9.0), 3: (50.75, 10.5), 1: (57.75, 9.0)}  # feed channel x and height over the switch row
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
    rect(cell, TM1, *X_SHARE)

    # collector ladder on Metal3, base ladder on Metal2 with its riser to R_b
    low, high = HBT_ROWS
    rect(cell, M3, -8.7, high + RUNG, 6.9, 7.2)
    rect(cell, M3, -8.7, low + RUNG, 6.9, 0.3)
    rect(cell, M3, POST[0], low + RUNG, POST[1], 7.2)
    rect(cell, M2, -6.9, high - 2.6, 8.7, high - 1.025)
    rect(cell, M2, -6.9, low - 2.6, 8.7, low - 1.025)
    rx, ry = BASE_RES_ORIGIN
    base_pad, feed_pad = ry - 0.53, ry + 0.63  # Metal2 over the resistor's two contacts
    rect(cell, M2, 7.3, low - 2.6, 8.7, base_pad + 0.5)

    # collector up to TopMetal1
    stack(cell, M3, M5, -8.7, 6.1, 6.9, 7.2)
    cuts(cell, TV1, -8.7, 6.1, 6.9, 7.2)
    rect(cell, TM1, -9.2, C_TM1_BOTTOM, 7.4, C_TM1_BOTTOM + 1.7)

    # CAPACITORS
    cell.add(gdstk.Reference(devices["coupling_cap"], COUPLING_ORIGIN))
    cell.add(gdstk.Reference(devices["tank_cap"], TANK_ORIGIN))
    rect(cell, TM1, -9.2, C_TM1_BOTTOM, STRAP_EAST, TANK_ORIGIN[1] + 1.0)

    # tank ground: the bottom plate's ledge straight down to the plane, under the C port
    rect(cell, M5, *LEDGE)
    stack(cell, M1, M5, LEDGE[0], LEDGE[1] + 0.4, LEDGE[2], LEDGE[3])
    rect(cell, TM1, *C_PORT)

    # BASE FEED
    cell.add(gdstk.Reference(devices["base_res"], BASE_RES_ORIGIN))
    rect(cell, M2, 8.7, base_pad, rx + 0.98, base_pad + 0.5)
    rect(cell, M2, rx + 0.02, feed_pad, rx + 0.98, feed_pad + 0.5)
    for pad in (base_pad, feed_pad):
        cuts(cell, V1, rx + 0.02, pad + 0.1, rx + 0.98, pad + 0.4)
    cuts(cell, V2, rx + 0.02, feed_pad, rx + 0.98, feed_pad + 0.5)
    rect(cell, M3, rx - 0.2, feed_pad, rx + 0.98, feed_pad + 0.5)
    rect(cell, M3, FEED_LINE[0], feed_pad, FEED_LINE[1], EXIT_TOP)
    return cell


def stage_points(devices):
    """Local places of a stage's ports and the end of its feed line."""
    plate = devices.extent("coupling_cap", M5)
    return {
        "C": (TM1, (C_PORT[0] + C_PORT[2]) / 2, C_PORT[3] - 0.5),
        "P": (M5, COUPLING_ORIGIN[0] + plate[0] + 0.3, COUPLING_ORIGIN[1] + plate[1] + 1.0),
        "B": (M2, 8.0, BASE_RES_ORIGIN[1] - 0.3),
        "S": (M3, sum(FEED_LINE) / 2, EXIT_TOP),
    }


# JUNCTION AND GROUND PLANE

def junction_boxes():
    """The TopMetal1 sheet between the stage shares, 8 um clear of every stage's other metal, in core coordinates."""
    halo = 8.0
    inner = STAGE_ORIGINS[3][0] + X_SHARE[0]
    lower = STAGE_ORIGINS[2][1] + X_SHARE[1]
    collector = STAGE_ORIGINS[2][1] + C_TM1_BOTTOM - halo
    return [(-inner, lower, inner, collector), (X_SHARE[0], collector, X_SHARE[2], STAGE_ORIGINS[1][1] + X_SHARE[1])]


def junction(top):
    for box in junction_boxes():
        rect(top, TM1, *box)
    label(top, "X", TM1, *X_PORT)


def keep_outs():
    """Boxes of the core's own Metal1 and Metal2 wiring that the plane clears, in core coordinates."""
    return [tuple(origin[n % 2] + KEEP_OUT[n] for n in range(4)) for origin in STAGE_ORIGINS.values()]


def without(outer, holes):
    """Rectangles that tile the box outer less the boxes holes."""
    xs = sorted({outer[0], outer[2], *(min(max(h[n], outer[0]), outer[2]) for h in holes for n in (0, 2))})
    tiles = []
    for x0, x1 in zip(xs, xs[1:]):
        cuts_y = sorted((max(h[1], outer[1]), min(h[3], outer[3])) for h in holes if h[0] < x1 and h[2] > x0 and h[1] < outer[3] and h[3] > outer[1])
        y = outer[1]
        for y0, y1 in cuts_y + [(outer[3], outer[3])]:
            if y0 > y:
                tiles.append((x0, y, x1, y0))
            y = max(y, y1)
    return tiles


def clear(box, boxes, margin):
    return all(box[2] < k[0] - margin or box[0] > k[2] + margin or box[3] < k[1] - margin or box[1] > k[3] + margin
               for k in boxes)


def plane(top):
    """Metal1 and Metal2 under the whole stage area, stitched by Via1, tied to the ground row below."""
    holes = [gdstk.rectangle(box[:2], box[2:]) for box in keep_outs()]
    sheet = gdstk.boolean(gdstk.rectangle(PLANE[:2], PLANE[2:]), holes, "not")
    for layer in (M1, M2):
        for polygon in sheet:
            for piece in polygon.fracture(max_points=8):
                top.add(gdstk.Polygon(piece.points, layer=layer[0], datatype=layer[1]))
    label(top, "VSS", M2, PLANE[0] + 1.0, PLANE[1] + 1.0)

    # slits where the plane is wider than 30 um, then stitches clear of them
    slits = [(x + box[0], y + box[1], x + box[2], y + box[3]) for x, y in STAGE_ORIGINS.values() for box in STAGE_SLITS]
    slits += JUNCTION_SLITS
    stages = [(x + STAGE_BOX[0], y + STAGE_BOX[1], x + STAGE_BOX[2], y + STAGE_BOX[3]) for x, y in STAGE_ORIGINS.values()]
    length, width, pitch = SLIT
    inside = (PLANE[0] + 1.5, PLANE[1] + 1.5, PLANE[2] - 1.5, PLANE[3] - 1.5)
    for i in range(int((PLANE[2] - PLANE[0]) / pitch) + 1):
        for j in range(int((PLANE[3] - PLANE[1]) / pitch) + 1):
            x, y = PLANE[0] + 2.0 + i * pitch, PLANE[1] + 2.0 + j * pitch
            box = (x, y, x + length, y + width) if (i + j) % 2 else (x, y, x + width, y + length)
            inner = box[0] >= inside[0] and box[1] >= inside[1] and box[2] <= inside[2] and box[3] <= inside[3]
            if inner and clear(box, keep_outs() + stages + slits, 1.5):
                slits.append(box)
    for box in slits:
        for layer in (M1, M2):
            rect(top, (layer[0], SLIT_TYPE), *box)

    block, pitch = STITCH
    ledges = [(x + LEDGE[0], y + LEDGE[1], x + LEDGE[2], y + LEDGE[3]) for x, y in STAGE_ORIGINS.values()]
    for i in range(int((PLANE[2] - PLANE[0]) / pitch)):
        for j in range(int((PLANE[3] - PLANE[1]) / pitch)):
            box = (PLANE[0] + 1.0 + i * pitch, PLANE[1] + 1.0 + j * pitch)
            box = (*box, box[0] + block, box[1] + block)
            if box[2] < PLANE[2] - 1.0 and box[3] < PLANE[3] - 1.0 and clear(box, keep_outs(), 1.0) \
                    and clear(box, slits, 0.4) and clear(box, ledges, 0.3):
                cuts(top, V1, *box)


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

    # plane down to the ground row
    rect(top, M1, left, row[1], right, PLANE[1] + 0.5)

    # switch feeds on Metal4 over the plane, from the tops of the stages and clear of every stage's halo
    points = stage_points(devices)
    for stage, origin in STAGE_ORIGINS.items():
        _, x, y = points["S"]
        x, y = shifted(origin, x, y)
        channel, height = FEED_TURNS[stage]
        stack(top, M3, M4, x - 0.5, y - 1.0, x + 0.5, y)
        wire(top, M4, [(x, y - 0.5), (x, y + 1.6), (channel, y + 1.6), (channel, SWITCH_Y + height),
                       (SWITCH_X[stage], SWITCH_Y + height), (SWITCH_X[stage], SWITCH_Y + 5.45)], 0.5)
        stack(top, M2, M4, SWITCH_X[stage] - 0.25, SWITCH_Y + 5.2, SWITCH_X[stage] + 0.25, SWITCH_Y + 5.6)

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
    junction(top)
    plane(top)
    south(top, devices)
    for cell in top.dependencies(True):
        devices.add(cell)
    devices.add(top)
    return top


# RF PATHS FOR THE FIELD SOLVER

def rf_paths():
    """Each RF path of the core as solid boxes over a solid Metal1 return, with vertical ports, in core coordinates.

    Via arrays become one block of their via layer, the six emitters of a stage are joined on Metal2, and a MIM is
    shorted by a TopVia1 block, so every path is a loop of metal that the solver can take as drawn. The return is
    the plane's Metal2 with its keep-outs over a solid Metal1, the two joined by Via1 wherever both lie, as the
    dense stitching joins them, and without slits.
    """
    names = {M1: "Metal1", M2: "Metal2", M3: "Metal3", M4: "Metal4", M5: "Metal5", TM1: "TopMetal1",
             V1: "Via1", V2: "Via2", V3: "Via3", V4: "Via4", TV1: "TopVia1"}
    low, high = HBT_ROWS

    def box(layer, x0, y0, x1, y1, origin=(0.0, 0.0)):
        return {"layer": list(layer), "name": names[layer],
                "box": [snap(x0 + origin[0]), snap(y0 + origin[1]), snap(x1 + origin[0]), snap(y1 + origin[1])]}

    def port(name, top, x, y, origin):
        """A port from the plane up to the path: from Metal1 where the plane's Metal2 is kept out, else from Metal2."""
        edge = [snap(x + origin[0]), snap(y + origin[1] - 0.5), snap(x + origin[0] + 0.1), snap(y + origin[1] + 0.5)]
        touched = [k for k in keep_outs() if not clear(edge, [k], 0.0)]
        if any(edge[0] < k[0] or edge[1] < k[1] or edge[2] > k[2] or edge[3] > k[3] for k in touched):
            raise ValueError(f"port {name} at {edge} straddles the edge of a keep-out")
        return {"name": name, "low": list(M1 if touched else M2), "high": list(top), "box": edge}

    def ground(rects, margin=10.0):
        x0 = max(min(r["box"][0] for r in rects) - margin, PLANE[0])
        y0 = max(min(r["box"][1] for r in rects) - margin, PLANE[1])
        x1 = min(max(r["box"][2] for r in rects) + margin, PLANE[2])
        y1 = min(max(r["box"][3] for r in rects) + margin, PLANE[3])
        tiles = without((x0, y0, x1, y1), keep_outs())
        return [box(M1, x0, y0, x1, y1)] + [box(layer, *tile) for tile in tiles for layer in (V1, M2)]

    sheet = [box(TM1, *X_SHARE, origin) for origin in STAGE_ORIGINS.values()]
    sheet += [box(TM1, *X_COVER, origin) for origin in STAGE_ORIGINS.values()]
    sheet += [box(TM1, *junction) for junction in junction_boxes()]
    tank = (TANK_ORIGIN[0], TANK_ORIGIN[1], TANK_ORIGIN[0] + 17.6, TANK_ORIGIN[1] + 17.6)

    paths = {}
    for stage, origin in STAGE_ORIGINS.items():
        # emitters up their stacks to the sheet, and along it to the L_e port
        rects = [box(M2, HBT_COLUMNS[0] - 0.925, low - 0.785, HBT_COLUMNS[-1] + 0.925, high + 0.77, origin)]
        for x0 in HBT_COLUMNS:
            for y0 in HBT_ROWS:
                for layer in (V2, M3, V3, M4, V4, M5, TV1):
                    rects.append(box(layer, x0 - 0.925, y0 - 0.785, x0 + 0.925, y0 + 0.77, origin))
        rects += sheet
        ports = [port("1", M2, 0.0, 0.0, origin), port("2", TM1, X_PORT[0], X_PORT[1], (0.0, 0.0))]
        paths[f"emitter_{stage}"] = {"carried_by": None, "about": f"stage {stage} emitters to the L_e port on X",
                                     "rects": ground(rects) + rects, "ports": ports}

        # collector ladder to the tank's top plate
        rects = [box(M3, -8.7, high + RUNG, 6.9, 7.2, origin), box(M3, -8.7, low + RUNG, 6.9, 0.3, origin),
                 box(M3, POST[0], low + RUNG, POST[1], 7.2, origin), box(V3, -8.7, 6.1, 6.9, 7.2, origin),
                 box(M4, -8.7, 6.1, 6.9, 7.2, origin), box(V4, -8.7, 6.1, 6.9, 7.2, origin), box(M5, -8.7, 6.1, 6.9, 7.2, origin),
                 box(TV1, -8.7, 6.1, 6.9, 7.2, origin), box(TM1, -9.2, C_TM1_BOTTOM, 7.4, C_TM1_BOTTOM + 1.7, origin),
                 box(TM1, -9.2, C_TM1_BOTTOM, STRAP_EAST, TANK_ORIGIN[1] + 1.0, origin), box(TM1, *tank, origin)]
        ports = [port("1", M3, 0.0, (low + 1.3) / 2, origin), port("2", TM1, -5.0, TANK_ORIGIN[1] + 0.5, origin)]
        paths[f"collector_{stage}"] = {"carried_by": None, "about": f"stage {stage} collectors to the tank's top plate",
                                       "rects": ground(rects) + rects, "ports": ports}

        # C port through the shorted tank MIM and the ledge to the plane
        rects = [box(TM1, *tank, origin), box(TM1, *C_PORT, origin), box(TV1, *tank, origin),
                 box(M5, tank[0] - 0.6, tank[1] - 0.6, tank[2] + 0.6, tank[3] + 0.6, origin), box(M5, *LEDGE, origin)]
        ledge = (LEDGE[0], LEDGE[1] + 0.4, LEDGE[2], LEDGE[3])
        rects += [box(layer, *ledge, origin) for layer in (V4, M4, V3, M3, V2, M2, V1)]
        ports = [port("1", TM1, (C_PORT[0] + C_PORT[2]) / 2, C_PORT[3] - 0.6, origin)]
        paths[f"tank_{stage}"] = {"carried_by": "L_d", "about": f"stage {stage} C port through the tank MIM to the plane",
                                  "rects": ground(rects) + rects, "ports": ports}

        # base ladders and riser to the B port
        rx, ry = BASE_RES_ORIGIN
        rects = [box(M2, -6.9, high - 2.6, 8.7, high - 1.025, origin), box(M2, -6.9, low - 2.6, 8.7, low - 1.025, origin),
                 box(M2, 7.3, low - 2.6, 8.7, ry - 0.03, origin)]
        ports = [port("1", M2, 0.0, high - 1.8, origin), port("2", M2, 7.9, ry - 0.6, origin)]
        paths[f"base_{stage}"] = {"carried_by": "L_b", "about": f"stage {stage} bases to the B port",
                                  "rects": ground(rects) + rects, "ports": ports}

        # coupling MIM's bottom plate to the P port
        plate = (COUPLING_ORIGIN[0] - 0.6, COUPLING_ORIGIN[1] - 0.6, COUPLING_ORIGIN[0] + 7.9, COUPLING_ORIGIN[1] + 7.9)
        rects = [box(M5, *plate, origin)]
        ports = [port("1", M5, plate[0] + 3.6, plate[1] + 4.25, origin), port("2", M5, plate[0] + 0.2, plate[1] + 1.0, origin)]
        paths[f"coupling_{stage}"] = {"carried_by": "L_b", "about": f"stage {stage} coupling MIM to the P port",
                                      "rects": ground(rects) + rects, "ports": ports}
    return paths


def main():
    parser = argparse.ArgumentParser(description="Draw gt_core from the kit's cells and the PCells made beforehand.")
    parser.add_argument("--cells", default="build/layout/cells", help="folder of the PCell GDS files")
    parser.add_argument("--out", default="build/layout/gt_core.gds")
    parser.add_argument("--paths", metavar="JSON", help="write the RF paths for the field solver there and stop")
    arguments = parser.parse_args()
    if arguments.paths:
        Path(arguments.paths).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.paths).write_text(json.dumps({"units": "um", "paths": rf_paths()}, indent=1, sort_keys=True) + "\n")
        print(f"wrote {arguments.paths}")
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
