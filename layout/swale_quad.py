# swale switch quad layout

import math
import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# Transistor unit (w and l in um) and counts
UNIT_W = 10
UNIT_L = 0.45
UNIT_FINGERS = 4
INJ_UNITS = 30
CROSS_UNITS = 40
DUMMIES = 1

# Resistors and capacitors, w and l in um
RDEG = (20, 4.4)
RBIAS = (2, 3.6)
CCOUP = (38.3, 38.3)
CNEU = (10.95, 10.95)
CVBX = (36.5, 36.5)
CENV = (57.7, 57.7)

# Wires and spacing in um
UNIT_GAP = 0.6
GATE_BUS = 0.8
BUS = 1.0
BUS_GAP = 0.6
TRUNK = 1.6
TM1 = 2.0
RING = 1.0
GAP = 3.0

# Largest MIM the kit allows in one device (MIM.g), um2
MIM_MAX = 5625

OUT = Path(__file__).resolve().parent.parent / "build/layout/swale_quad.gds"
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "ThickGateOx": (44, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0)}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("swale_quad")


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def place(cell, x, y, mirror=False):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, x, y)))


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def via(x, y, bottom, upper, columns=1, rows=1):
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows), x, y)


def label(layer, name, x, y, port=True):
    number = LAYERS[layer][0]
    if port:
        top.shapes(layout.layer(number, 2)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(layout.layer(number, 2 if port else 25)).insert(db.DText(name, x, y))


def boxes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda b: b.left)


def decap(size, edge, below):
    """Draw a decoupling MIM as a row of squares on the axis, below or above edge, and return its outline.

    A capacitor larger than MIM_MAX is split into equal squares, which LVS adds up by area.
    """
    units = math.ceil(size[0] * size[1] / MIM_MAX)
    side = round(math.sqrt(size[0] * size[1] / units), 2)
    pitch = side + 1.2 + GAP
    y = edge - side / 2 - 0.6 if below else edge + side / 2 + 0.6
    plates = [cap((side, side), (k - (units - 1) / 2) * pitch, y) for k in range(units)]
    box("Metal5", plates[0].center().x, y - 1, plates[-1].center().x, y + 1)
    box("TopMetal1", plates[0].center().x, y - TM1 / 2, plates[-1].center().x, y + TM1 / 2)
    return plates[0] + plates[-1]


def cap(size, x, y):
    """Place a MIM centred on (x, y) and return its Metal5 plate."""
    cell = pcell("cmim", w=f"{size[0]}u", l=f"{size[1]}u")
    place(cell, x - size[0] / 2, y - size[1] / 2)
    return cell.dbbox().moved(x - size[0] / 2, y - size[1] / 2)


# Measure the transistor unit
unit = pcell("nmosHV", w=f"{UNIT_W}u", l=f"{UNIT_L}u", ng=str(UNIT_FINGERS))
active = boxes(unit, "Activ")[0]
strips = [strip.center().x for strip in boxes(unit, "Metal1")]
fingers = boxes(unit, "GatPoly")
HEIGHT = active.height()
PITCH = active.width() + UNIT_GAP
OFFSET = GATE_BUS / 2 + 0.2
HALF = OFFSET + 1.15
BUS_FIRST = HEIGHT + 0.8 + BUS / 2
REACH = HALF + BUS_FIRST + 3 * (BUS + BUS_GAP) + BUS / 2 + 0.6 + RING


def array(yc, units, gates, drains, sources):
    """Draw a two-row checkerboard of units with dummies at the row ends, centred on (0, yc)."""
    columns = units + 2 * DUMMIES
    left = -columns * PITCH / 2 + UNIT_GAP / 2
    oxide = (left - 0.27, left + columns * PITCH - UNIT_GAP + 0.27)
    ring = (oxide[0] - 0.6 - RING, oxide[1] + 0.6 + RING)
    buses = {}

    # Cover the array with thick oxide so the unit rims merge
    box("ThickGateOx", oxide[0], yc - HALF - HEIGHT - 0.52, oxide[1], yc + HALF + HEIGHT + 0.52)

    for row, sign in ((0, 1), (1, -1)):
        def y(local):
            return yc + sign * (HALF + local)

        def local_box(layer, x1, y1, x2, y2):
            box(layer, x1, min(y(y1), y(y2)), x2, max(y(y1), y(y2)))

        # Draw the source and drain buses
        nets = [sources[0], sources[1], drains[0], drains[1]]
        levels = [BUS_FIRST + k * (BUS + BUS_GAP) for k in range(4)]
        for net, level in zip(nets, levels):
            local_box("Metal3", ring[0], level - BUS / 2, ring[1], level + BUS / 2)
            buses.setdefault(net, []).append(y(level))
            if net == "vss":
                for x in ((ring[0] + ring[0] + RING) / 2, (ring[1] + ring[1] - RING) / 2):
                    via(x, y(level), "Metal1", "Metal3", 2, 2)

        for column in range(columns):
            x0 = left - active.left + column * PITCH
            dummy = column < DUMMIES or column >= columns - DUMMIES
            side = (column - DUMMIES + row) % 2
            strap = (fingers[0].left, fingers[-1].right) if not dummy else (strips[0] - 0.13, strips[-1] + 0.13)
            place(unit, x0, y(0), mirror=sign < 0)

            # Join the gate fingers
            local_box("GatPoly", x0 + fingers[0].left, -0.62, x0 + fingers[-1].right, fingers[0].bottom)
            local_box("Metal1", x0 + strap[0], -0.53, x0 + strap[1], -0.27)
            for finger in fingers:
                via(x0 + finger.center().x, y(-0.4), "GatPoly", "Metal1")

            # Tie dummies to the ring
            if dummy:
                for strip in strips:
                    local_box("Metal1", x0 + strip - 0.13, -0.53, x0 + strip + 0.13, HEIGHT + 0.6)
                end = ring[0] + RING if column < DUMMIES else ring[1] - RING
                local_box("Metal1", min(end, x0 + strap[0]), HEIGHT + 0.3, max(end, x0 + strap[1]), HEIGHT + 0.6)
                continue

            # Strap sources and drains up to their buses
            for k, strip in enumerate(strips):
                level = levels[side + (k % 2) * 2]
                xs = x0 + strip
                local_box("Metal1", xs - 0.13, 0, xs + 0.13, HEIGHT)
                local_box("Metal2", xs - 0.13, 0, xs + 0.13, level + BUS / 2)
                via(xs, y(HEIGHT / 2), "Metal1", "Metal2", 1, int((HEIGHT + 0.12) / 0.41))
                via(xs, y(level), "Metal2", "Metal3", 1, 2)

            # Drop the gate to its bus
            # The two rows drop their gates at different x, so stubs that cross to the far bus never meet.
            xg = x0 + active.center().x + (0.6 if row else -0.6)
            target = (OFFSET if side == row else -OFFSET) - HALF
            local_box("Metal1", xg - 0.13, target, xg + 0.13, -0.27)
            via(xg, y(target), "Metal1", "Metal2", 1, 2)

    # Draw the gate buses
    for net, level in zip(gates, (yc + OFFSET, yc - OFFSET)):
        box("Metal2", ring[0] + RING, level - GATE_BUS / 2, ring[1] - RING, level + GATE_BUS / 2)
        buses[net] = [level]

    # Surround the array with substrate ties
    tap = pcell("ptap1", w=f"{ring[1] - ring[0]:.2f}u", l=f"{RING}u")
    place(tap, ring[0], yc + REACH - RING)
    place(tap, ring[0], yc - REACH)
    side_tap = pcell("ptap1", w=f"{RING}u", l=f"{2 * REACH - 2 * RING - 1.2:.2f}u")
    place(side_tap, ring[0], yc - REACH + RING + 0.6)
    place(side_tap, ring[1] - RING, yc - REACH + RING + 0.6)
    for x1, y1, x2, y2 in ((ring[0], yc + REACH - RING, ring[1], yc + REACH), (ring[0], yc - REACH, ring[1], yc - REACH + RING),
                           (ring[0], yc - REACH, ring[0] + RING, yc + REACH), (ring[1] - RING, yc - REACH, ring[1], yc + REACH)):
        box("Metal1", x1, y1, x2, y2)
    return buses


def trunk(net, x, y1, y2, buses):
    box("Metal4", x - TRUNK / 2, min(y1, y2), x + TRUNK / 2, max(y1, y2))
    for level in buses.get(net, []):
        via(x, level, "Metal3", "Metal4", 3, 2)


def resistor(kind, size, x, y):
    """Place a straight resistor centred on (x, y) with Metal1 pads past both heads; return the pad centres."""
    cell = pcell(kind, w=f"{size[0]}u", l=f"{size[1]}u")
    place(cell, x - size[0] / 2, y - size[1] / 2)
    heads = sorted(boxes(cell, "Metal1"), key=lambda head: head.bottom)
    low, high = heads[0].moved(x - size[0] / 2, y - size[1] / 2), heads[-1].moved(x - size[0] / 2, y - size[1] / 2)
    box("Metal1", low.left, low.bottom - 1.2, low.right, low.top)
    box("Metal1", high.left, high.bottom, high.right, high.top + 1.2)
    return (x, low.bottom - 0.6), (x, high.top + 0.6)


# Place the arrays from the top down
inj_y = 0
mid_top = inj_y - REACH
cross_y = mid_top - max(CNEU[1] + 7.2, RDEG[1] + 6) - REACH
cross_bottom = cross_y - REACH
inj = array(inj_y, INJ_UNITS, ("gp", "gn"), ("dp", "dn"), ("vss", "vss"))
cross = array(cross_y, CROSS_UNITS, ("xgp", "xgn"), ("dp", "dn"), ("xsp", "xsn"))
x_rdeg = GAP / 2 + RDEG[0] / 2
x_drain = GAP / 2 + RDEG[0] + GAP + CNEU[0] / 2 + 0.6
x_cross_gate = GAP / 2 + CCOUP[0] / 2 + 0.6

# Put the envelope decoupling above the injection array, tied to its ring
env = decap(CENV, inj_y + REACH + GAP, below=False)
box("Metal5", -0.5, inj_y + REACH - RING / 2, 0.5, env.center().y)
via(0, inj_y + REACH - RING / 2, "Metal1", "Metal5", 3, 2)
label("TopMetal1", "env", 0, env.center().y)

# Join the two rings
box("Metal1", -0.5, cross_y + REACH - RING, 0.5, mid_top)

# Run the drain trunks and place the neutralisation caps between the arrays
cneu_y = mid_top - 3.6 - CNEU[1] / 2
for sign, drain, gate in ((-1, "dp", "gn"), (1, "dn", "gp")):
    x = sign * x_drain
    plate = cap(CNEU, x, cneu_y)
    ccoup_top = cross_bottom - GAP
    trunk(drain, x, inj_y + REACH - RING - 0.6, ccoup_top - 2.4, {drain: inj[drain] + cross[drain]})
    box("Metal5", x - TRUNK / 2, plate.bottom - 2.4, x + TRUNK / 2, plate.bottom)
    via(x, plate.bottom - 1.4, "Metal4", "Metal5", 2, 2)
    tap = x - sign * 1.9
    via(tap, inj[gate][0], "Metal2", "TopMetal1", 2, 2)
    box("TopMetal1", tap - TM1 / 2, plate.center().y, tap + TM1 / 2, inj[gate][0] + 0.82)
    label("Metal2", gate, tap + sign * 3, inj[gate][0])
    label("Metal4", drain, x, inj_y)

# Degenerate the cross sources into the injection ring
for sign, source in ((-1, "xsp"), (1, "xsn")):
    x = sign * x_rdeg
    low, high = resistor("rsil", RDEG, x, mid_top - 1.2 - 0.33 - RDEG[1] / 2 - 1.2)
    box("Metal1", x - RDEG[0] / 2 + 0.02, high[1], x + RDEG[0] / 2 - 0.02, mid_top)
    via(x, low[1], "Metal1", "Metal4", 3, 2)
    trunk(source, x, low[1] + 0.3, cross_y - REACH + RING, cross)
    label("Metal4", source, x, cross_y, port=False)

# Couple each cross gate from the far drain, below the cross array
ccoup_y = cross_bottom - GAP - 2.4 - CCOUP[1] / 2 - 0.6
vbx = decap(CVBX, ccoup_y - CCOUP[1] / 2 - 0.6 - 3 * GAP - RBIAS[1], below=True)
for sign, drain, gate in ((-1, "dp", "xgn"), (1, "dn", "xgp")):
    x = sign * x_cross_gate
    plate = cap(CCOUP, x, ccoup_y)
    box("Metal5", sign * x_drain - TRUNK / 2, plate.top, sign * x_drain + TRUNK / 2, plate.top + 2.4)
    via(sign * x_drain, plate.top + 1.4, "Metal4", "Metal5", 2, 2)
    via(x, cross[gate][0], "Metal2", "TopMetal1", 2, 2)
    box("TopMetal1", x - TM1 / 2, plate.center().y, x + TM1 / 2, cross[gate][0] + 0.82)
    label("Metal2", gate, x + sign * 3, cross[gate][0], port=False)

    # Bias the gates from vbx
    low, high = resistor("rppd", RBIAS, sign * 4, plate.bottom - 1.5 * GAP - RBIAS[1] / 2)
    via(*high, "Metal1", "TopMetal1", 2, 2)
    via(*low, "Metal1", "TopMetal1", 2, 2)
    box("TopMetal1", high[0] - TM1 / 2, high[1], high[0] + TM1 / 2, plate.bottom + 3)
    box("TopMetal1", low[0] - TM1 / 2, vbx.top - 3, low[0] + TM1 / 2, low[1])

# Tie the bias decoupling to the cross ring
box("Metal5", -0.5, vbx.center().y, 0.5, cross_bottom + RING / 2)
via(0, cross_bottom + RING / 2, "Metal1", "Metal5", 3, 2)
label("TopMetal1", "vbx", 0, vbx.center().y)
label("Metal1", "vss", 0, inj_y + REACH - RING / 2)

# Write the GDS
OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
size = top.dbbox()
print(f"wrote {OUT}, {size.width():.1f} x {size.height():.1f} um")
