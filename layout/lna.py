import math
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from sukfe.extracted import flatten, read_schematic  # noqa: E402

OUT = os.path.join(ROOT, "build/gds/lna.gds")
PORTS = "vdda vss inp inn outp outn fbp fbn cmo cmi fs ib_ota ib_cm ib_pr".split()

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# stubs of the upper row sit on multiples of GRID, those of the lower row half a step over, so the two never meet
GRID = 1.2
TRACK = 0.6
WIRE = 0.3
CHANNEL = 64
ROW_GAP = 2.2
ARRAY_GAP = 26.0

# devices drawn as two parallel halves, for the common-centroid and interdigitated groups
SPLIT = {"xota.xm1", "xota.xm2", "xcm.xma1", "xcm.xma2", "xcm.xmb1", "xcm.xmb2", "xota.xmcp", "xota.xmcn",
         *(f"xota.xms{side}{n}" for side in "pn" for n in (1, 2, 3))}

# floorplan: rows of groups, each group one well or one substrate tie
UPPER = [
    ["xrp2.xp2", "xrp2.xp1"], ["xrp1.xp2", "xrp1.xp1"],
    ["dummy", "xota.xm1/1", "xota.xm2/1", "xota.xm2/2", "xota.xm1/2", "dummy", "xota.xmr", "xota.xmrf"],
    ["xrn1.xp1", "xrn1.xp2"], ["xrn2.xp1", "xrn2.xp2"],
    ["xcm.xma1/1", "xcm.xma2/1", "xcm.xma2/2", "xcm.xma1/2"],
    ["xcm.xmb1/1", "xcm.xmb2/1", "xcm.xmb2/2", "xcm.xmb1/2"],
    ["xcm.xmpp"], ["xbias.xpf"],
    ["xota.xmpb", "xota.xmt", "xota.xmrb", "xota.xmpn", "xota.xmpc", "xota.xmb6", "xota.xmqp", "xota.xmqn",
     *(f"xota.xmh{side}{n}{half}" for n in (1, 2, 3, 4) for side in "pn" for half in "ab"),
     "xcm.xmb", "xcm.xmta", "xcm.xmtb", "xcm.xmps", "xcm.xfi", "xcm.xsp1", "xcm.xsp2", "xbias.xpd", "xbias.xps"],
    ["xcm.xmx", "xcm.xmy", "xcm.xmpn", "xcm.xfin", "xcm.xsn1", "xcm.xsn2", "xbias.xnf"],
    ["xota.xme1", "xota.xme2", "xota.xme3"],
]
LOWER = [
    ["xota.xmrs1", "xota.xmrs2", "xota.xmrs3"],
    [f"xota.xms{side}{n}/{half}" for n in (1, 2, 3) for side, half in (("p", 1), ("n", 1), ("n", 2), ("p", 2))],
    ["xota.xmcp/1", "xota.xmcn/1", "xota.xmcn/2", "xota.xmcp/2", "xota.xmnp", "xota.xmnn"],
    ["xota.xmd1", "xota.xmd2", "xota.xmd3"],
    ["xota.xmb0", "xota.xmb1", "xota.xmb2", "xota.xmb3", "xota.xmb4"],
]

# channel order: the summing nodes side by side between vdda and a shield tied to vdda, the outputs likewise with
# each output beside the feedback line that the level above joins to it, so every node of a pair has the same
# neighbours over the same length, and cmo kept away from cmi, since the common-mode loop is measured broken
# between them
TRACKS = ["vdda", "sump", "sumn", "sum_shield", "outp", "fbn", "fbp", "outn", "out_shield", "ib_ota", "cmo", "fs",
          "ib_cm", "cmi", "ib_pr", "gate", "vref", "vss"]
SHIELDS = {"sum_shield": ("sump", "sumn"), "out_shield": ("outp", "fbn", "fbp", "outn")}

# capacitor array: 13 by 8 units inside a ring of dummies, the left half rows in the order p n n p p n n p from the
# bottom and the right half rows the other way round, so each side meets the same neighbours and the dummies as often
PITCH = 18.8
UNIT = 16.33
SIDES = "pnnppnnp"
OTHER = {"p": "n", "n": "p"}
# inp and inn spines, this far left of the array and well clear of the outer summing-node spine
INPUTS = {"p": 20.5, "n": 23.0}
CENTRE = 7
# centre column from the bottom: each feedback unit has one feedback unit of the other side and one input unit of
# the other side beside it, and both sides share one centroid
CENTRE_COLUMN = [("i", "n"), ("f", "p"), ("f", "n"), ("i", "p"), ("i", "p"), ("f", "n"), ("f", "p"), ("i", "n")]
FEEDBACK_X = {"p": -3.0, "n": 3.0}
SUMMING_X = {"p": -5.0, "n": 5.0}


ly = db.Layout()
ly.dbu = 0.001
L = {name: ly.layer(*number) for name, number in LAYERS.items()}
top = ly.create_cell("lna")
variants = {}


# schematic
def schematic_devices():
    devices = {}
    for device in flatten(read_schematic(os.path.join(ROOT, "spice")), "lna"):
        values = device["values"]
        size = {key: float(values[key].rstrip("u")) for key in ("w", "l")}
        devices[device["name"]] = dict(model=device["model"], nets=device["nets"], ng=int(values.get("ng", 1)), **size)
    for name in SPLIT:
        whole = devices.pop(name)
        for half in (1, 2):
            devices[f"{name}/{half}"] = dict(whole, w=whole["w"] / 2, ng=max(1, whole["ng"] // 2))
    return devices


# drawing helpers
def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(L[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def route(cell, layer, x1, y1, x2, y2, width=WIRE):
    half = width / 2
    rect(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def vias(cell, x, y, lower, upper):
    for level in range(METALS.index(lower), METALS.index(upper)):
        rect(cell, VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in METALS[level:level + 2]:
            if metal != "Metal1":
                rect(cell, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(text, layer, x, y):
    top.shapes(ly.layer(LAYERS[layer][0], 25)).insert(db.DText(text, x, y))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        values = {key: f"{value:g}u" if isinstance(value, float) else value for key, value in params.items()}
        variants[key] = ly.create_cell(name, "SG13_dev", values)
    return variants[key]


def place(cell, child, x, y, mirror=False):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0, mirror, x, y)))


# one transistor in its own frame: channel side down, gate contact up
DRAIN_BAR, SOURCE_BAR = -0.7, -1.5


def transistor(name, device):
    kind = "pmos" if device["model"].endswith("pmos") else "nmos"
    variant = pcell(kind, w=device["w"], l=device["l"], ng=str(device["ng"]))
    cell = ly.create_cell(name.replace(".", "_").replace("/", "_"))
    place(cell, variant, 0, 0)
    active = db.Region(variant.begin_shapes_rec(L["Activ"])).bbox().to_dtype(ly.dbu)
    poly = db.Region(variant.begin_shapes_rec(L["GatPoly"])).merged()
    fingers = sorted((box.bbox().to_dtype(ly.dbu) for box in poly.each()), key=lambda box: box.left)
    stripes = {}
    for box in db.Region(variant.begin_shapes_rec(L["Metal1"])).merged().each():
        box = box.bbox().to_dtype(ly.dbu)
        stripes[round(box.center().x, 3)] = box.bottom
    stripes = sorted(stripes.items())

    # stub places on the grid, each terminal near its own stripes
    ends = {"s": [x for x, _ in stripes[0::2]], "d": [x for x, _ in stripes[1::2]]}
    centres = {"g": (fingers[0].left + fingers[-1].right) / 2, "s": sum(ends["s"]) / len(ends["s"]),
               "d": sum(ends["d"]) / len(ends["d"])}
    taken, stubs = set(), {}
    for term in ("g", "s", "d"):
        k = min((k for k in range(-3, int(active.right / GRID) + 4) if k not in taken),
                key=lambda k: abs(k * GRID - centres[term]))
        taken.add(k)
        stubs[term] = k * GRID

    # sources and drains: stripes run down to their own bar
    for term, level in (("s", SOURCE_BAR), ("d", DRAIN_BAR)):
        for x in ends[term]:
            bottom = dict(stripes)[x]
            rect(cell, "Metal1", x - 0.08, level, x + 0.08, bottom + 0.1)
            rect(cell, "Metal1", x - 0.15, level - 0.15, x + 0.15, level + 0.15)
            vias(cell, x, level, "Metal1", "Metal2")
        xs = ends[term] + [stubs[term]]
        route(cell, "Metal2", min(xs), level, max(xs), level)
        vias(cell, stubs[term], level, "Metal2", "Metal3")

    # gate: a poly bar over the finger ends with one contact
    above = max(active.top + 0.2, max(box.top for box in fingers) - 0.05)
    gate = stubs["g"]
    rect(cell, "GatPoly", min(fingers[0].left, gate - 0.2), above, max(fingers[-1].right, gate + 0.2), above + 0.5)
    for box in fingers:
        rect(cell, "GatPoly", box.left, box.top - 0.05, box.right, above + 0.1)
    contact = above + 0.25
    rect(cell, "Cont", gate - 0.08, contact - 0.08, gate + 0.08, contact + 0.08)
    rect(cell, "Metal1", gate - 0.15, contact - 0.17, gate + 0.15, contact + 0.17)
    vias(cell, gate, contact, "Metal1", "Metal3")

    lefts = [fingers[0].left - 0.35, active.left - 0.35] + [x - 0.35 for x in stubs.values()]
    rights = [fingers[-1].right + 0.35, active.right + 0.35] + [x + 0.35 for x in stubs.values()]
    return dict(cell=cell, kind=kind, left=min(lefts), right=max(rights), top=contact + 0.4,
                stubs=[(term, x, {"s": SOURCE_BAR, "d": DRAIN_BAR, "g": contact}[term]) for term, x in stubs.items()])


# rows
def build_row(groups, devices, origin, sign, offset, stubs):
    def snap(value):
        return offset + math.ceil((value - offset) / GRID - 1e-6) * GRID

    cursor = offset
    for group in groups:
        drawn = [(name, transistor(name if name != "dummy" else f"dummy_{origin:.0f}_{cursor:.0f}_{n}", devices[name]))
                 for n, name in enumerate(group)]
        kind = drawn[0][1]["kind"]
        bulk = devices[group[0]]["nets"][3] if kind == "pmos" else "vss"
        cursor = snap(cursor)
        tap_x, start = cursor, cursor - 0.6
        cursor += GRID
        for name, part in drawn:
            x = snap(cursor - part["left"])
            place(top, part["cell"], x, origin, mirror=sign < 0)
            nets = dict(zip("dgs", devices[name]["nets"][:3]))
            for term, stub_x, y in part["stubs"]:
                stubs.append((nets[term], x + stub_x, origin + sign * y, sign))
            cursor = x + part["right"] + 0.4
        end = cursor

        # tie strip above the gates, its stub in the slot left of the devices
        level = max(part["top"] for _, part in drawn) + 0.6
        length = round(end - start, 2)
        tie = pcell("ntap1" if kind == "pmos" else "ptap1", w=length, l=1.0)
        bottom = origin + sign * level - (1.0 if sign < 0 else 0)
        place(top, tie, start, bottom)
        vias(top, tap_x, bottom + 0.5, "Metal1", "Metal3")
        stubs.append((bulk, tap_x, bottom + 0.5, sign))
        if kind == "pmos":
            low, high = origin - sign * 0.6, origin + sign * (level + 1.4)
            rect(top, "NWell", start - 0.4, low, end + 0.4, high)
        cursor = end + 4.4
    return cursor


# capacitor array
def unit_origin(column, row, x0, y0):
    return x0 + column * PITCH, y0 + row * PITCH


def capacitor_array(x0, y0, stubs):
    unit = pcell("cmim", w=UNIT, l=UNIT)
    columns, rows = 15, len(SIDES) + 2
    mid = UNIT / 2
    cx = unit_origin(CENTRE, 0, x0, y0)[0] + mid
    right_edge = unit_origin(columns - 1, 0, x0, y0)[0] + UNIT
    top_row = 0.0
    for row in range(rows):
        for column in range(columns):
            ux, uy = unit_origin(column, row, x0, y0)
            place(top, unit, ux, uy)
            if row in (0, rows - 1) or column in (0, columns - 1):
                side = "bottom" if row == 0 else "top" if row == rows - 1 else "left" if column == 0 else "right"
                dummy_short(ux, uy, side)
                continue
            side, rc = SIDES[row - 1], uy + mid
            top_row = max(top_row, rc)
            if column == CENTRE:
                kind, side = CENTRE_COLUMN[row - 1]
                if kind == "f":
                    rect(top, "TopVia2", cx + FEEDBACK_X[side] - 0.45, rc - 0.45, cx + FEEDBACK_X[side] + 0.45, rc + 0.45)
                    vias(top, cx + SUMMING_X[side], rc + 4, "Metal3", "Metal5")
                    continue
                # an input unit joins the half of its row that carries its side
                toward = -1 if side == SIDES[row - 1] else 1
                tv = cx + toward * 7.2
                rect(top, "TopVia2", tv - 0.45, rc + 3.55, tv + 0.45, rc + 4.45)
                vy = rc - 4 if toward < 0 else rc - 5.2
                rect(top, "Via4", cx - 0.095, vy - 0.095, cx + 0.095, vy + 0.095)
                continue
            tv = ux + mid
            rect(top, "TopVia2", tv - 0.45, rc + 3.55, tv + 0.45, rc + 4.45)
            rect(top, "Via4", ux + mid - 0.095, rc - 4.095, ux + mid + 0.095, rc - 3.905)

        if 0 < row < rows - 1:
            left, rc = SIDES[row - 1], uy + mid
            right = OTHER[left]
            # tops: two halves of TopMetal2 out to the spines, the centre column kept for the feedback lines
            rect(top, "TopMetal2", x0 - (6.5 if left == "p" else 10.5), rc + 3, cx - 6.2, rc + 5)
            rect(top, "TopMetal2", cx + 6.2, rc + 3, right_edge + (10.5 if right == "p" else 6.5), rc + 5)
            # bottoms: the left half on its own Metal4 line, the right half's line passing under the left half, both
            # out to the inp and inn spines
            end = unit_origin(columns - 2, 0, x0, y0)[0] + UNIT
            reach = {side: distance + 0.3 for side, distance in INPUTS.items()}
            rect(top, "Metal4", x0 - reach[left], rc - 4.3, cx + 0.3, rc - 3.7)
            rect(top, "Metal4", x0 - reach[right], rc - 5.5, end, rc - 4.9)
            rect(top, "Metal4", cx + PITCH - 0.3, rc - 5.5, end, rc - 3.7)
            vias(top, x0 - INPUTS["p"], rc - (4 if left == "p" else 5.2), "Metal3", "Metal4")

    # spines and centre lines, each dropped to Metal5 below the array
    low = y0 - 6.0
    for x, net in spines(x0, right_edge):
        rect(top, "TopMetal1", x - 1, low - 1, x + 1, top_row + 5)
        for row, side in enumerate(SIDES, 1):
            if "sum" + (side if x < x0 else OTHER[side]) == net:
                rc = y0 + row * PITCH + mid
                rect(top, "TopVia2", x - 0.45, rc + 3.55, x + 0.45, rc + 4.45)
        drop_top_metal1(x, low, net, stubs)
    for side, layer in (("p", "Metal3"), ("n", "Metal4")):
        x = x0 - INPUTS[side]
        rect(top, layer, x - 0.3, low, x + 0.3, top_row - 3.7)
        label("in" + side, layer, x, low + 1)

    # both pairs of lines run the column's full height, so each passes over the same input units
    end = y0 + len(CENTRE_COLUMN) * PITCH + UNIT
    for net, depth in (("fbp", low), ("fbn", low - 4)):
        x = cx + FEEDBACK_X[net[-1]]
        rect(top, "TopMetal2", x - 1, depth - 1, x + 1, end + 1)
        drop_top_metal2(x, depth, net, stubs)
    for net, x, end in (("sump", cx + SUMMING_X["p"], end + 4), ("sumn", cx + SUMMING_X["n"], end + 4)):
        route(top, "Metal3", x, low, x, end)
        vias(top, x, low, "Metal3", "Metal5")
        stubs.append((net, x, low, 0))


def spines(x0, right_edge):
    # both spines on TopMetal1, sump inside on the left and sumn inside on the right, so each node has one inner
    # and one outer spine of the same length
    return ((x0 - 5.5, "sump"), (x0 - 9.5, "sumn"), (right_edge + 5.5, "sumn"), (right_edge + 9.5, "sump"))


def dummy_short(ux, uy, side):
    # a dummy's plates are joined through a tab on the array's outer side, so lvs drops it
    span = {"bottom": (1, -2.6, 3, 0), "top": (1, UNIT, 3, UNIT + 2.6),
            "left": (-2.6, 1, 0, 3), "right": (UNIT, 1, UNIT + 2.6, 3)}[side]
    x1, y1, x2, y2 = span
    rect(top, "TopMetal1", ux + x1, uy + y1, ux + x2, uy + y2)
    grow = {"bottom": (0, 0, 0, 0.1), "top": (0, -0.1, 0, 0), "left": (0, 0, 0.1, 0), "right": (-0.1, 0, 0, 0)}[side]
    rect(top, "Metal5", ux + x1 + grow[0], uy + y1 + grow[1], ux + x2 + grow[2], uy + y2 + grow[3])
    vx, vy = ux + (x1 + x2) / 2, uy + (y1 + y2) / 2
    if side in ("bottom", "left"):
        vx, vy = (vx, uy - 1.8) if side == "bottom" else (ux - 1.8, vy)
    else:
        vx, vy = (vx, uy + UNIT + 1.8) if side == "top" else (ux + UNIT + 1.8, vy)
    rect(top, "TopVia1", vx - 0.21, vy - 0.21, vx + 0.21, vy + 0.21)


def drop_top_metal1(x, y, net, stubs):
    rect(top, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    route(top, "Metal5", x, y, x, y, 0.7)
    stubs.append((net, x, y, 0))


def drop_top_metal2(x, y, net, stubs):
    rect(top, "TopVia2", x - 0.45, y + 0.05, x + 0.45, y + 0.95)
    rect(top, "TopMetal1", x - 1, y - 1.2, x + 1, y + 1.5)
    drop_top_metal1(x, y - 0.4, net, stubs)


# measurements on the drawn shapes
def region(layer):
    return db.Region(top.begin_shapes_rec(L[layer])).merged()


def latch_up():
    well = region("NWell")
    implant = region("pSD")
    nplus = (region("Activ") - implant - well).each()
    ties = [box.bbox() for box in (region("Activ") & implant - well).each()]
    worst = 0.0
    for shape in nplus:
        box = shape.bbox()
        points = [db.Point(x, y) for x in range(box.left, box.right + 1, max(1, box.width() // 20))
                  for y in (box.bottom, box.top)]
        for point in points:
            near = min(math.hypot(max(tie.left - point.x, 0, point.x - tie.right),
                                  max(tie.bottom - point.y, 0, point.y - tie.top)) for tie in ties)
            worst = max(worst, near)
    return worst * ly.dbu


def wide_spacing(layer, width, run, reach):
    shapes = region(layer)
    half = int(round(width / 2 / ly.dbu)) + 1
    wide = shapes.sized(-half).sized(half) & shapes
    if wide.is_empty():
        return None
    run = int(run / ly.dbu) + 1 if run else None
    pairs = shapes.space_check(int(reach / ly.dbu), False, db.Metrics.Projection, None, run)
    spaces = [pair.distance() for pair in pairs.each()
              if any(not wide.interacting(db.Region(edge.bbox().enlarged(2, 2))).is_empty()
                     for edge in (pair.first, pair.second))]
    return min(spaces) * ly.dbu if spaces else None


def main():
    devices = schematic_devices()
    devices["dummy"] = dict(model="sg13_lv_pmos", nets=["cms"] * 4, w=3.0, l=0.5, ng=1)
    stubs = []
    upper_end = build_row(UPPER, devices, ROW_GAP, 1, 0.0, stubs)
    lower_end = build_row(LOWER, devices, -CHANNEL * TRACK - ROW_GAP, -1, GRID / 2, stubs)
    placed = {name for group in UPPER + LOWER for name in group}
    capacitors = sorted(tuple(device["nets"]) for device in devices.values() if device["model"] == "cap_cmim")
    array = [("fbn", "sumn")] * 2 + [("fbp", "sump")] * 2 + [("sumn", "inn")] * 50 + [("sump", "inp")] * 50
    if capacitors != array:
        raise SystemExit("the schematic's capacitors differ from the array")
    missing = {name for name, device in devices.items() if device["model"] != "cap_cmim"} - placed
    if missing:
        raise SystemExit(f"not placed: {sorted(missing)}")

    width = max(upper_end, lower_end)
    array_width = 14 * PITCH + UNIT
    capacitor_array(width / 2 - array_width / 2, ROW_GAP + ARRAY_GAP, stubs)

    # channel: one Metal4 track per net, every stub straight down or up to it
    nets = sorted({net for net, *_ in stubs} - set(TRACKS))
    nets = TRACKS[:-1] + nets + TRACKS[-1:]
    if len(nets) > CHANNEL:
        raise SystemExit(f"{len(nets)} nets exceed the channel")
    track = {net: -TRACK * (n + 1) for n, net in enumerate(nets)}
    extent = {net: [x for name, x, _, _ in stubs if name == net] for net in nets}
    for group in SHIELDS.values():
        span = [x for net in group for x in extent[net]]
        for net in group:
            extent[net] = [min(span), max(span)]

    # each shield runs the length of both its neighbours and joins vdda on Metal3 beyond both ends of every track
    # above it, where no stub passes
    taken = [x for _, x, _, _ in stubs]
    for shield in SHIELDS:
        above = [x for net in nets[1:nets.index(shield)] for x in extent[net]]
        jumpers = []
        for start, step in ((math.floor(min(above) / GRID) - 1, -1), (math.ceil(max(above) / GRID) + 1, 1)):
            k = start
            while any(abs(k * GRID - x) < 0.9 for x in taken):
                k += step
            jumpers.append(k * GRID)
            taken.append(k * GRID)
            route(top, "Metal3", k * GRID, track["vdda"], k * GRID, track[shield])
            for net in ("vdda", shield):
                vias(top, k * GRID, track[net], "Metal3", "Metal4")
        position = nets.index(shield)
        extent[shield] = jumpers + extent[nets[position - 1]] + extent[nets[position + 1]]
        extent["vdda"] += jumpers

    for net in nets:
        xs = extent[net]
        route(top, "Metal4", min(xs) - 0.3, track[net], max(xs) + 0.3, track[net])
        if net in PORTS:
            label(net, "Metal4", min(xs), track[net])
    for net, x, y, sign in stubs:
        if sign == 0:
            route(top, "Metal5", x, y, x, track[net], 0.7)
            rect(top, "Via4", x - 0.095, track[net] - 0.095, x + 0.095, track[net] + 0.095)
        else:
            route(top, "Metal3", x, y, x, track[net])
            vias(top, x, track[net], "Metal3", "Metal4")

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    ly.write(OUT)
    box = top.dbbox()
    print(f"lna: {len(devices) - 1} devices counting halves and capacitors, {len(nets)} nets, "
          f"{box.width():.1f} x {box.height():.1f} um, {box.width() * box.height() / 1e6:.4f} mm2")
    print(f"LU.b worst distance from n+ outside an n-well to a substrate tie: {latch_up():.2f} um (limit 20)")
    classes = [("Metal1", 0.3, 0, 0.22), *((metal, 0.39, 1.0, 0.24) for metal in METALS[1:]),
               *((metal, 10.0, 10.0, 0.6) for metal in METALS), ("TopMetal2", 5.0, 50.0, 5.0)]
    for layer, width, run, rule in classes:
        space = wide_spacing(layer, width, run, rule + 2)
        found = "none drawn" if space is None else f"{space:.3f} um"
        span = f" over a run above {run} um" if run else ""
        print(f"space beside {layer} wider than {width} um{span}: {found} (rule {rule} um)")


main()
