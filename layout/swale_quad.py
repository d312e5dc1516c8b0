# swale switch quad layout

import atexit
import itertools
import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

# Give the kit's PCell loader a temporary folder of its own, because it writes and deletes
# fixed file names there and two drawings at once break each other.
tempfile.tempdir = tempfile.mkdtemp(prefix="swale_quad_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# Transistor unit (w and l in um) and counts
UNIT_W = 10
UNIT_L = 0.45
UNIT_FINGERS = 4
INJ_UNITS = 30
CROSS_UNITS = 35
DUMMIES = 1

# Tier sides from the top of each array
# The Thue-Morse order puts both sides' centroids on the array centre and makes
# the array its own image under a half turn, which swaps p and n exactly.
TIERS = "pnnpnppn"

# Resistors and capacitors, w and l in um
RDEG = (20, 0.5)
RBIAS = (2, 3.6)
RENV = (0.5, 9.46)
CCOUP = (38.2, 38.2)
CNEU = (10, 10)
CVBX = (25.8, 25.8)
CENV = (57.7, 57.7)

# Wires and spacing in um
UNIT_GAP = 0.6
DRAIN_GAP = 1.06
SPINE = 1.6
STRAP_SHORT = 4.0
STACK_MARGIN = 1.3
GATE_BUS = 0.6
SOURCE_FROM = 1.0
SOURCE_BUS = 1.0
BUS_GAP = 0.6
JOIN = 0.8
GATE_LINK = 4.0
GATE_LANDING = 6.0
LANDING = 3.9
RING = 1.0
RISER = 2.5
DRAIN_STRAP = 6.0
GATE_RISER = 3.0
GATE_WIDEN = 4.0
SOURCE_RISER = 6.0
TM1 = 1.64
CLEAR = 8.0
LAND = 3.5
PAD = 6.0
HEAD_PAD = 4.0
GAP = 3.0
CAP_GAP = 8.0
VSS_STRAP = 6.0
VSS_PLATE = 7.0
TM2 = 2.2
VSS_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")

# Largest MIM the kit allows in one device (MIM.g), um2
MIM_MAX = 5625

OUT = Path(__file__).resolve().parent.parent / "build/layout/swale_quad.gds"
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "ThickGateOx": (44, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
          "TopMetal2": (134, 0)}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("swale_quad")


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.R0, x, y)))


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(x, y, bottom, upper, columns=1, rows=1):
    x, y = round(x / 0.005) * 0.005, round(y / 0.005) * 0.005
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows), x, y)


def vias(x1, y1, x2, y2, bottom, upper):
    """Fill a box with vias from bottom to upper, TopVia1 included, since a via_stack holds only one TopVia1."""
    xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
    if bottom != "Metal5":
        via(xc, yc, bottom, "Metal5" if upper == "TopMetal1" else upper,
            max(1, int((x2 - x1 - 0.2) / 0.48) + 1), max(1, int((y2 - y1 - 0.2) / 0.48) + 1))
    if upper == "TopMetal1":
        columns, rows = max(1, int((x2 - x1 - TM1) / 0.84) + 1), max(1, int((y2 - y1 - TM1) / 0.84) + 1)
        for i, j in itertools.product(range(columns), range(rows)):
            via(xc + (i - (columns - 1) / 2) * 0.84, yc + (j - (rows - 1) / 2) * 0.84, "Metal5", "TopMetal1")


def top_vias(x1, y1, x2, y2):
    """Fill a box of TopMetal1 with TopVia2 cuts, leaving the enclosure at its edges."""
    columns, rows = max(1, int((x2 - x1 - 1.9) / 1.96) + 1), max(1, int((y2 - y1 - 1.9) / 1.96) + 1)
    for i, j in itertools.product(range(columns), range(rows)):
        x = round(((x1 + x2) / 2 + (i - (columns - 1) / 2) * 1.96) / 0.005) * 0.005
        y = round(((y1 + y2) / 2 + (j - (rows - 1) / 2) * 1.96) / 0.005) * 0.005
        box("TopVia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)


def label(layer, name, x, y, port=True):
    number = LAYERS[layer][0]
    if port:
        top.shapes(layout.layer(number, 2)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(layout.layer(number, 2 if port else 25)).insert(db.DText(name, x, y))


def boxes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda b: b.left)


def cap(size, x, y):
    """Place a MIM centred on (x, y), split into equal squares past MIM_MAX, and return its Metal5 outline."""
    units = math.ceil(size[0] * size[1] / MIM_MAX)
    if units > 1:
        side = round(math.sqrt(size[0] * size[1] / units), 2)
        size = (side, side)
    pitch = size[0] + 1.2 + GAP
    outline = db.DBox()
    for k in range(units):
        xc = x + (k - (units - 1) / 2) * pitch
        cell = pcell("cmim", w=f"{size[0]}u", l=f"{size[1]}u")
        place(cell, xc - size[0] / 2, y - size[1] / 2)
        outline += cell.dbbox().moved(xc - size[0] / 2, y - size[1] / 2)
    box("Metal5", outline.left, y - 1, outline.right, y + 1)
    box("TopMetal1", outline.left + 2, y - TM1 / 2, outline.right - 2, y + TM1 / 2)
    return outline


def resistor(kind, size, x, y, across=False):
    """Place a straight resistor centred on (x, y), along y or, across, along x.

    Returns the boxes of its two heads, the low one or, across, the left one first.
    """
    cell = pcell(kind, w=f"{size[0]}u", l=f"{size[1]}u")
    if across:
        trans = db.DTrans(db.DTrans.R90, x + size[1] / 2, y - size[0] / 2)
    else:
        trans = db.DTrans(db.DTrans.R0, x - size[0] / 2, y - size[1] / 2)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    heads = sorted((trans * head for head in boxes(cell, "Metal1")),
                   key=lambda head: head.left if across else head.bottom)
    return heads[0], heads[-1]


def tap(x1, y1, x2, y2):
    place(pcell("ptap1", w=f"{x2 - x1:.2f}u", l=f"{y2 - y1:.2f}u"), x1, y1)
    box("Metal1", x1, y1, x2, y2)


# Measure the transistor unit
unit = pcell("nmosHV", w=f"{UNIT_W}u", l=f"{UNIT_L}u", ng=str(UNIT_FINGERS))
active = boxes(unit, "Activ")[0]
strips = [strip.center().x for strip in boxes(unit, "Metal1")]
fingers = boxes(unit, "GatPoly")
SOURCES, DRAINS = strips[0::2], strips[1::2]
HEIGHT = active.height()
PITCH = active.width() + UNIT_GAP
TIER = 2 * HEIGHT + DRAIN_GAP


def rows_for(units, slots, pitch):
    """Spread one side's units over its eight rows with the centroid nearest the array centre.

    Rows are numbered from the top, two to a tier, and each row is a set of slot numbers.
    The other side takes the half-turn image, so a centred p side centres the n side too.
    """
    heights = [(3.5 - t) * pitch + sign * (DRAIN_GAP + HEIGHT) / 2 for t in range(8) for sign in (1, -1)]
    mine = [r for r in range(16) if TIERS[r // 2] == "p"]
    low, extra = divmod(units, 8)
    best = None
    for full in itertools.combinations(mine, extra):
        counts = {r: low + (r in full) for r in mine}
        short = [r for r in mine if counts[r] < slots]
        for shifts in itertools.product(*(range(slots - counts[r] + 1) for r in short)):
            offset = dict(zip(short, shifts))
            rows = {r: set(range(offset.get(r, 0), offset.get(r, 0) + counts[r])) for r in mine}
            y = sum(heights[r] * len(rows[r]) for r in mine)
            x = sum(j - (slots - 1) / 2 for r in mine for j in rows[r])
            score = abs(y) + abs(x) * PITCH
            if best is None or score < best[0]:
                best = (score, rows, x * PITCH / units, y / units)
    rows = best[1]
    for r in mine:
        rows[15 - r] = {slots - 1 - j for j in rows[r]}
    return rows, best[2:]


def reach(between):
    """Return the half height of an array, ring included, for a given space between its tiers."""
    return 3.5 * (TIER + between) + TIER / 2 + between - SOURCE_FROM - SOURCE_BUS + RING


def array(yc, units, between, nets, risers, taps):
    """Draw eight tiers of units centred on (0, yc) and wire them out to the risers.

    A tier is two rows of one side facing a shared drain spine, with gates and sources at the
    rows' outer edges. p drains leave to the left and p gates and sources to the right, n the
    other way round. nets maps "drain", "gate" and "source" to a (p, n) pair, and risers gives
    each riser's distance from the axis. With taps the sources are vss on substrate ties
    between the tiers. Return the ring and the y of every tier.
    """
    pitch = TIER + between
    slots = math.ceil(units / 8)
    rows, centroid = rows_for(units, slots, pitch)
    print(f"{nets['gate'][0]} and {nets['gate'][1]} units: {units} a side in rows of {slots} slots, "
          f"centroids {2 * abs(centroid[0]):.2f} um apart in x and {2 * abs(centroid[1]):.2f} um in y")
    columns = slots + 2 * DUMMIES
    left = -columns * PITCH / 2 + UNIT_GAP / 2
    right = left + columns * PITCH - UNIT_GAP
    ring = db.DBox(left - 0.87 - RING, yc - reach(between), right + 0.87 + RING, yc + reach(between))
    tiers = []

    for t, side in enumerate(TIERS):
        p = side == "p"
        y = yc + (3.5 - t) * pitch
        out = -1 if p else 1
        dummy = left + (columns - 1 if out < 0 else 0) * PITCH + active.width() / 2
        gate_join = dummy + 0.9 * out
        clear = -out * (risers["drain"] + RISER / 2 + 1.0)
        box("ThickGateOx", left - 0.27, y - TIER / 2 - 0.52, right + 0.27, y + TIER / 2 + 0.52)
        reals = {}

        for r, sign in ((2 * t, 1), (2 * t + 1, -1)):
            edge = y + sign * TIER / 2

            def u(d):
                return edge + sign * d

            real = reals[sign] = {j + DUMMIES for j in rows[r]}
            for column in range(columns):
                x0 = left + column * PITCH - active.left
                place(unit, x0, edge - HEIGHT if sign > 0 else edge)
                box("GatPoly", x0 + fingers[0].left, u(0.18), x0 + fingers[-1].right, u(0.62))

                # Tie dummies to the ring side
                if column not in real:
                    for strip in strips:
                        box("Metal1", x0 + strip - 0.08, edge, x0 + strip + 0.08, u(0.53))
                    end = ring.left + RING if column < columns / 2 else ring.right - RING
                    box("Metal1", min(end, x0 + strips[0] - 0.08), u(0.27), max(end, x0 + strips[-1] + 0.08), u(0.53))
                    for finger in fingers:
                        via(x0 + finger.center().x, u(0.4), "GatPoly", "Metal1")
                    continue

                # Contact the gate bar and run the sources out to their bus
                for x in DRAINS:
                    via(x0 + x, u(0.4), "GatPoly", "Metal1", 3, 1)
                    box("Metal1", x0 + x - 0.5, u(0.24), x0 + x + 0.5, u(0.56))
                    via(x0 + x, u(0.4), "Metal1", "Metal3", 2, 1)
                    box("Metal2", x0 + x - 0.4, u(0.1), x0 + x + 0.4, u(0.7))
                for x in SOURCES:
                    box("Metal1", x0 + x - 0.08, edge, x0 + x + 0.08, u(SOURCE_FROM + SOURCE_BUS))
                for x in SOURCES if not taps else []:
                    via(x0 + x, u(SOURCE_FROM + SOURCE_BUS / 2), "Metal1", "Metal5", 1, 2)
                    for layer in ("Metal2", "Metal3", "Metal4"):
                        box(layer, x0 + x - 0.13, u(SOURCE_FROM + 0.15), x0 + x + 0.13, u(SOURCE_FROM + SOURCE_BUS - 0.15))

            # Run the gate bus over the far dummy
            first, last = min(real), max(real)
            near = left + (first if out < 0 else last) * PITCH + active.width() / 2 + 1.13 * out
            box("Metal3", near, u(0.4 - GATE_BUS / 2), gate_join - out * JOIN / 2, u(0.4 + GATE_BUS / 2))

            # Take the source bus straight out to its riser, stacking up once past the drain riser
            if not taps:
                band = (u(SOURCE_FROM), u(SOURCE_FROM + SOURCE_BUS))
                bus = (left + first * PITCH + SOURCES[0] - 0.08, left + last * PITCH + SOURCES[-1] + 0.08)
                bus_end = bus[1] if out < 0 else bus[0]
                wall = ring.right - RING - 0.3 if out < 0 else ring.left + RING + 0.3
                box("Metal1", min(bus[0], wall), band[0], max(bus[1], wall), band[1])
                box("Metal5", bus[0], band[0], bus[1], band[1])
                middle = left + (last if out < 0 else first) * PITCH + SOURCES[1]
                box("Metal2", middle, band[0], -out * (risers["source"] + SOURCE_RISER / 2), band[1])
                vias(min(bus_end, wall), band[0], max(bus_end, wall), band[1], "Metal1", "Metal2")
                for layer in ("Metal3", "Metal4"):
                    box(layer, clear, band[0], -out * (risers["source"] + SOURCE_RISER / 2), band[1])
                vias(min(clear, -out * risers["gate"]), band[0], max(clear, -out * risers["gate"]), band[1], "Metal2", "Metal4")

        # Join the rows' gates over the far dummy and take them out to the gate riser
        box("Metal3", gate_join - JOIN / 2, y - TIER / 2 - 0.4, gate_join + JOIN / 2, y + TIER / 2 + 0.4)
        far = -out * risers["gate"]
        for layer in ("Metal3", "Metal4"):
            box(layer, gate_join - out * JOIN / 2, y - TIER / 2, clear, y + TIER / 2)
            box(layer, clear, y - GATE_LINK / 2, far, y + GATE_LINK / 2)
            box(layer, far - GATE_RISER / 2, y - GATE_LANDING / 2, far + GATE_RISER / 2, y + GATE_LANDING / 2)
        vias(min(gate_join, clear), y - TIER / 2, max(gate_join, clear), y + TIER / 2, "Metal3", "Metal4")
        vias(far - GATE_RISER / 2, y - GATE_LANDING / 2, far + GATE_RISER / 2, y + GATE_LANDING / 2, "Metal3", "TopMetal1")

        # Land both rows' sources on the source riser through one pad
        if not taps:
            far = -out * risers["source"]
            reach_y = TIER / 2 + SOURCE_FROM + SOURCE_BUS
            for layer in ("Metal2", "Metal3", "Metal4"):
                box(layer, far - SOURCE_RISER / 2, y - reach_y, far + SOURCE_RISER / 2, y + reach_y)
            vias(far - SOURCE_RISER / 2, y - reach_y, far + SOURCE_RISER / 2, y + reach_y, "Metal2", "TopMetal1")

        # Stack each drain strip to Metal5 and strap the spine in TopMetal1 up to its riser
        # The stacks stop short of the gate bars and the strap short of the other side's riser, where
        # each would add more capacitance than it saves in resistance.
        used = reals[1] | reals[-1]
        for column in used:
            low = y - TIER / 2 + STACK_MARGIN if column in reals[-1] else y - 0.4
            high = y + TIER / 2 - STACK_MARGIN if column in reals[1] else y + 0.4
            for x in DRAINS:
                vias(left + column * PITCH + x - 0.15, low, left + column * PITCH + x + 0.15, high, "Metal1", "Metal5")
        xs = [left + column * PITCH + x for column in used for x in DRAINS]
        spine_end = (max(xs) if out < 0 else min(xs)) - 0.3 * out
        riser = out * risers["drain"]
        box("Metal5", spine_end, y - SPINE / 2, riser + out * RISER / 2, y + SPINE / 2)
        strap_end = spine_end + out * STRAP_SHORT
        box("TopMetal1", strap_end, y - TM1 / 2, riser, y + TM1 / 2)
        edge = riser - out * RISER / 2
        vias(min(strap_end, edge), y - TM1 / 2, max(strap_end, edge), y + TM1 / 2, "Metal5", "TopMetal1")
        box("Metal5", riser - RISER / 2, y - LANDING / 2, riser + RISER / 2, y + LANDING / 2)
        vias(riser - RISER / 2, y - LANDING / 2, riser + RISER / 2, y + LANDING / 2, "Metal5", "TopMetal1")
        tiers.append(y)

    # Ring the array with substrate ties
    inner = (ring.left + RING, ring.right - RING)
    tap(ring.left, ring.top - RING, ring.right, ring.top)
    tap(ring.left, ring.bottom, ring.right, ring.bottom + RING)
    for x in (ring.left, inner[1]):
        tap(x, ring.bottom + RING + 0.6, x + RING, ring.top - RING - 0.6)
        box("Metal1", x, ring.bottom, x + RING, ring.top)

    # Tie vss sources to strips between the tiers
    if taps:
        for t in range(7):
            y = yc + (3.5 - t) * pitch - TIER / 2 - SOURCE_FROM
            tap(inner[0] + 0.6, y - SOURCE_BUS, inner[1] - 0.6, y)
            box("Metal1", inner[0], y - SOURCE_BUS, inner[1], y)
    return ring, tiers


def riser(x, y1, y2, width):
    box("TopMetal1", x - width / 2, y1, x + width / 2, y2)


def land(x, y, toward):
    """End a drain riser short of a MIM's top plate on a pad dropping to a Metal5 tab that reaches the plate at toward."""
    pad = (x - PAD / 2, y - LAND / 2, x + PAD / 2, y + LAND / 2)
    box("TopMetal1", *pad)
    box("Metal5", pad[0], min(y, toward), pad[2], max(y, toward))
    vias(*pad, "Metal5", "TopMetal1")


def risers_for(units):
    """Return each riser's distance from the axis: the drain over the end dummies, gate and source past the ring."""
    half = (math.ceil(units / 8) + 2 * DUMMIES) * PITCH / 2 - UNIT_GAP / 2
    drain = half - active.width() / 2
    gate = max(drain + RISER / 2 + CLEAR, half + 0.87 + RING + TM1) + GATE_RISER / 2
    return {"drain": drain, "gate": gate, "source": gate + GATE_RISER / 2 + TM1 + SOURCE_RISER / 2}


# Draw the cross pair, then the injection pair above the capacitor band
cross_x = risers_for(CROSS_UNITS)
inj_x = risers_for(INJ_UNITS)
cross_between = 2 * (SOURCE_FROM + SOURCE_BUS) + BUS_GAP
cross_ring, cross = array(0, CROSS_UNITS, cross_between, {"drain": ("dp", "dn"), "gate": ("xgp", "xgn"),
                          "source": ("xsp", "xsn")}, cross_x, taps=False)

# Stack vss over the cross ring's top edge
# The top tier is p, so its outer source bus would otherwise couple to the dn bottom plate with no match on the dp side.
vias(cross_ring.left, cross_ring.top - RING, cross_ring.right, cross_ring.top, "Metal1", "Metal5")
ccoup_bottom = cross_ring.top + 1.5 * LAND + 0.5
ccoup_top = ccoup_bottom + CCOUP[1]
cneu_bottom = ccoup_top + 2.0
cneu_top = cneu_bottom + CNEU[1]
inj_between = 2 * SOURCE_FROM + SOURCE_BUS
inj_y = cneu_top + 0.6 + 2.0 + reach(inj_between)
inj_ring, inj = array(inj_y, INJ_UNITS, inj_between, {"drain": ("dp", "dn"), "gate": ("gp", "gn")},
                      inj_x, taps=True)
rbias_y = cross_ring.bottom - 2.0 - RBIAS[1] / 2
rbias_top = rbias_y + RBIAS[1] / 2 + 0.25

# Place each side's caps in the band
# A narrow coupling cap moves out so that the cross gate riser still lands in its top plate.
for sign, drain, cross_gate, inj_gate in ((-1, "dp", "xgn", "gn"), (1, "dn", "xgp", "gp")):
    x_outer = cross_x["gate"] + GATE_RISER / 2 + 1.0
    ccoup = cap(CCOUP, sign * max(CAP_GAP / 2 + CCOUP[0] / 2, x_outer - CCOUP[0] / 2), ccoup_bottom + CCOUP[1] / 2)
    cneu = cap(CNEU, sign * inj_x["gate"], cneu_bottom + CNEU[1] / 2)
    box("Metal5", cneu.left + 0.6, ccoup.top - 1, cneu.right - 0.6, cneu.bottom + 1)

    # Land the drain risers on the bottom plates and strap both arrays' risers in TopMetal2
    # Each riser spans its array from ring to ring, so that it crosses every source bus and gate link of the other side.
    cross_drain, inj_drain = sign * cross_x["drain"], sign * inj_x["drain"]
    riser(cross_drain, cross_ring.bottom + RING, ccoup_bottom - LAND + 0.8, RISER)
    land(cross_drain, ccoup_bottom - LAND, ccoup.bottom)
    riser(inj_drain, ccoup_top + LAND - 0.8, inj_ring.top - RING, RISER)
    land(inj_drain, ccoup_top + LAND, ccoup.top)
    top_vias(cross_drain - RISER / 2, cross_ring.bottom + RING, cross_drain + RISER / 2, ccoup_bottom - LAND)
    top_vias(inj_drain - RISER / 2, ccoup_top + LAND, inj_drain + RISER / 2, inj_ring.top - RING)
    strap = (inj_drain - sign * RISER / 2, inj_drain - sign * RISER / 2 + sign * DRAIN_STRAP)
    box("TopMetal2", strap[0], cross_ring.bottom + RING, strap[1], ccoup_top + LAND)
    box("TopMetal2", inj_drain - RISER / 2, ccoup_top, inj_drain + RISER / 2, inj_ring.top - RING)
    label("TopMetal2", drain, sum(strap) / 2, ccoup.center().y)

    # Run the gate risers into the top plates
    riser(sign * cross_x["gate"], rbias_top, ccoup_bottom + 2, GATE_RISER)
    riser(sign * inj_x["gate"], cneu_top - 2, inj_ring.top - RING, GATE_RISER)

    # Widen the cross gate riser inward along its array
    x = sign * (cross_x["gate"] - GATE_RISER / 2 - GATE_WIDEN)
    box("TopMetal1", x, min(cross) - GATE_LANDING / 2, sign * cross_x["gate"], ccoup_bottom + 2)
    label("TopMetal1", inj_gate, sign * inj_x["gate"], inj_y)
    label("TopMetal1", cross_gate, sign * cross_x["gate"], 0, port=False)

# Feed a share of the envelope to the cross gates just below the cross pair
# The envelope comes down the axis in TopMetal2, where it crosses both sides' drain straps alike.
renv_y = cross_ring.bottom - 2.2
for sign in (-1, 1):
    x = sign * (cross_x["gate"] - GATE_RISER / 2 - 1.4 - RENV[1] / 2)
    inner, outer = sorted(resistor("rppd", RENV, x, renv_y, across=True), key=lambda head: abs(head.center().x))
    for head in (inner, outer):
        vias(head.left, head.bottom, head.right, head.top, "Metal1", "TopMetal1")
        for layer in ("Metal2", "Metal3", "Metal4"):
            box(layer, head.center().x - 0.3, renv_y - 0.3, head.center().x + 0.3, renv_y + 0.3)
    box("TopMetal1", outer.center().x, renv_y - TM1 / 2, sign * cross_x["gate"], renv_y + TM1 / 2)
    landing = (inner.center().x - TM2 / 2, renv_y - TM2 / 2, inner.center().x + TM2 / 2, renv_y + TM2 / 2)
    box("TopMetal1", *landing)
    box("TopMetal2", *landing)
    top_vias(*landing)
box("TopMetal2", -abs(inner.center().x) - TM2 / 2, renv_y - TM2 / 2, abs(inner.center().x) + TM2 / 2, renv_y + TM2 / 2)

# Bias the cross gates from vbx below the cross pair
vbx_y = rbias_y - RBIAS[1] / 2 - 3.0
rdeg_y = vbx_y - 7.0 - RDEG[1]
vbx = cap(CVBX, 0, rdeg_y - RDEG[1] / 2 - VSS_PLATE - CVBX[1] / 2)
for sign, gate, source in ((-1, "xgn", "xsn"), (1, "xgp", "xsp")):
    low, high = resistor("rppd", RBIAS, sign * cross_x["gate"], rbias_y)
    for head in (low, high):
        vias(head.left + 0.1, head.center().y - 0.1, head.right - 0.1, head.center().y + 0.1, "Metal1", "TopMetal1")
    box("TopMetal1", sign * cross_x["gate"] - TM1 / 2, low.center().y + 0.8, sign * cross_x["gate"] + TM1 / 2, vbx_y - TM1 / 2)
    box("TopMetal1", sign * cross_x["gate"], vbx_y - TM1 / 2, 0, vbx_y + TM1 / 2)

    # Degenerate the sources
    # The source riser, doubled in TopMetal2, lands on a pad as wide as the rsil head, and the far head sits on the vss plate.
    x = sign * (cross_x["source"] + SOURCE_RISER / 2 - RDEG[0] / 2)
    low, high = resistor("rsil", RDEG, x, rdeg_y)
    pad = (x - RDEG[0] / 2 + 0.02, x + RDEG[0] / 2 - 0.02)
    box("Metal1", pad[0], high.bottom, pad[1], high.top + HEAD_PAD)
    box("TopMetal1", pad[0], high.top, pad[1], high.top + HEAD_PAD)
    vias(pad[0] + 0.1, high.top + 0.1, pad[1] - 0.1, high.top + HEAD_PAD - 0.1, "Metal1", "TopMetal1")
    riser(sign * cross_x["source"], high.top + 1.0, cross_ring.top - RING, SOURCE_RISER)
    x = sign * cross_x["source"]
    strap = (x - SOURCE_RISER / 2, high.top + 2.0, x + SOURCE_RISER / 2, cross_ring.top - RING)
    box("TopMetal2", *strap)
    top_vias(*strap)
    tap(pad[0], low.top - 2.6, pad[1], low.top - 1.0)
    box("Metal1", pad[0], low.top - 2.6, pad[1], low.top)
    plate_top = low.top - 1.0
    label("TopMetal1", source, sign * cross_x["source"], 0, port=False)

# Join the rsils' far heads and the bias decoupling on one vss plate
for layer in VSS_LAYERS:
    box(layer, -max(pad), vbx.top, max(pad), plate_top)
vias(-max(pad), vbx.top, max(pad), plate_top, "Metal1", "Metal5")
box("TopMetal1", -TM1 / 2, vbx_y, TM1 / 2, vbx.center().y)
label("TopMetal1", "vbx", 0, vbx.center().y)

# Return the plate to the cross ring and join the two rings
for layer in VSS_LAYERS:
    box(layer, -VSS_STRAP / 2, plate_top, VSS_STRAP / 2, cross_ring.bottom + RING)
vias(-VSS_STRAP / 2, cross_ring.bottom - 2.0, VSS_STRAP / 2, cross_ring.bottom + RING, "Metal1", "Metal5")
for layer in VSS_LAYERS[:-1]:
    box(layer, -VSS_STRAP / 2, cross_ring.top - RING, VSS_STRAP / 2, inj_ring.bottom + RING)
vias(-VSS_STRAP / 2, inj_ring.bottom - 1.0, VSS_STRAP / 2, inj_ring.bottom + RING, "Metal1", VSS_LAYERS[-2])

# Put the envelope decoupling on top, its bottom plate reaching down to the ring
env = cap(CENV, 0, inj_ring.top + GAP + CENV[1] / 2 + 0.6)
box("Metal1", inj_ring.left, inj_ring.top - RING, inj_ring.right, env.bottom)
for layer in VSS_LAYERS[1:]:
    box(layer, inj_ring.left, inj_ring.top + 0.5, inj_ring.right, env.bottom + 0.6)
vias(inj_ring.left, inj_ring.top + 0.5, inj_ring.right, env.bottom, "Metal1", "Metal5")
box("TopMetal2", -TM2 / 2, renv_y - TM2 / 2, TM2 / 2, env.center().y + TM2 / 2)
top_vias(-TM2 / 2, env.center().y - TM2 / 2, TM2 / 2, env.center().y + TM2 / 2)
label("TopMetal1", "env", 0, env.center().y)
label("Metal1", "vss", 0, inj_ring.top - RING / 2)

# Write the GDS
OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
size = top.dbbox()
print(f"wrote {OUT}, {size.width():.1f} x {size.height():.1f} um")
