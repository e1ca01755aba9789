# ronhold_core drawn from the SG13G2 PCells, in um; run by `make layout`

import klayout.db as db

output = globals().get("output", "build/gds/ronhold_core.gds")

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "mim": (36, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = ["v1", "v2", "v3", "v4", "tv1"]

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("ronhold_core")
half = layout.create_cell("ronhold_half")


def layer(name):
    return layout.layer(*LAYERS[name])


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, name, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
    cell.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hline(cell, name, x1, x2, y, width):
    box(cell, name, x1, y - width / 2, x2, y + width / 2)


def vline(cell, name, x, y1, y2, width):
    box(cell, name, x - width / 2, y1, x + width / 2, y2)


def label(cell, name, text, x, y):
    number = LAYERS[name][0]
    cell.shapes(layout.layer(number, 25)).insert(db.DText(text, x, y))
    cell.shapes(layer(name)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


# via stacks

def cut_array(cell, cut, x, y, columns, rows):
    size, pitch = (0.42, 0.84) if cut == "tv1" else (0.19, 0.48)
    x, y = snap(x), snap(y)
    width, height = size + (columns - 1) * pitch, size + (rows - 1) * pitch
    for i in range(columns):
        for j in range(rows):
            left, bottom = x - width / 2 + i * pitch, y - height / 2 + j * pitch
            box(cell, cut, left, bottom, left + size, bottom + size)
    return width, height


def via(cell, x, y, low, high, columns=1, rows=1, bare=False):
    """Stack cuts from metal `low` up to `high` (names from METALS), with landing pads on every level.
    A bare stack leaves out the lowest pad, for a cut that lands on a 0.26 um gate bar."""
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last):
        cut = CUTS[level]
        width, height = cut_array(cell, cut, x, y, columns, rows)
        if cut == "tv1":
            pads = [(METALS[level], 0.1, 0.1), (METALS[level + 1], 0.42, 1.64)]
        else:
            pads = [(METALS[level], 0.06, 0.4), (METALS[level + 1], 0.06, 0.4)]
        if bare and level == first:
            pads = pads[1:]
        for metal, margin, least in pads:
            w, h = max(width + 2 * margin, least), max(height + 2 * margin, least)
            box(cell, metal, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


# PCells and their geometry

def place(cell, name, params, x, y, rotation=0, mirror=False):
    device = layout.create_cell(name, "SG13_dev", params)
    trans = db.DCplxTrans(1, rotation, mirror, x, y)
    cell.insert(db.DCellInstArray(device.cell_index(), trans))
    return device, trans


def boxes(device, trans, name):
    region = db.Region(device.begin_shapes_rec(layer(name)))
    region.merge()
    found = [polygon.bbox().to_dtype(layout.dbu).transformed(trans) for polygon in region.each()]
    return sorted(found, key=lambda b: (b.left, b.bottom))


def mos(cell, kind, width, length, fingers, x, y, gate_side=1):
    """A MOS PCell with its active's lower left at (x, y) and the gates tied by a poly bar above (or below) it."""
    params = {"w": f"{width}u", "l": f"{length}u", "ng": str(fingers)}
    device, trans = place(cell, kind, params, x, y)
    active = boxes(device, trans, "activ")[0]
    stripes = [b for b in boxes(device, trans, "m1") if b.height() >= active.height() - 1e-6]
    gates = boxes(device, trans, "gatpoly")
    edge = active.top if gate_side > 0 else active.bottom
    box(cell, "gatpoly", gates[0].left, edge + gate_side * 0.13, gates[-1].right, edge + gate_side * 0.55)
    for gate in gates:
        middle = gate.center().x
        box(cell, "cont", middle - 0.08, edge + gate_side * 0.26, middle + 0.08, edge + gate_side * 0.42)
    left, right = gates[0].center().x - 0.3, gates[-1].center().x + 0.3
    low, high = sorted((edge + gate_side * 0.21, edge + gate_side * 0.47))
    bar = db.DBox(left, low, right, high)
    box(cell, "m1", bar.left, bar.bottom, bar.right, bar.top)
    return {"active": active, "stripes": stripes, "gates": gates, "bar": bar}


def stripe_to(cell, stripe, y):
    """Run a source stripe on Metal1 out of the active to a bus at y."""
    box(cell, "m1", stripe.left, min(y, stripe.bottom), stripe.right, max(y, stripe.top))


def stripe_via(cell, stripe, y):
    """Via1 on a 0.16 um stripe, whose Metal1 is widened to hold it."""
    x = stripe.center().x
    box(cell, "m1", x - 0.105, y - 0.2, x + 0.105, y + 0.2)
    cut_array(cell, "v1", x, y, 1, 1)


def npn(cell, fingers, x, y, flip=False):
    """npn13G2 with the emitter on its Metal2 block; flipped about its x axis, the collector faces down."""
    device, trans = place(cell, "npn13G2", {"Nx": fingers}, x, y, 0, flip)
    strips = sorted(boxes(device, trans, "m1"), key=lambda b: b.center().y)
    strips = [strips[0], strips[-1]]
    base, collector = strips[::-1] if flip else strips
    return {"e": boxes(device, trans, "m2")[0], "b": base, "c": collector,
            "bbox": device.dbbox().transformed(trans)}


def tap(cell, kind, length, height, x, y):
    place(cell, kind, {"w": f"{length}u", "l": f"{height}u"}, x, y)


# floorplan of the n half, with x growing away from the axis
BUS_Y = 0.55            # label point of the gnd bus
BUS = (-2.1, 0.9)       # gnd bus, stacked Metal1 to Metal4
GATE_Y = 12.34          # vbn bar on Metal1, over the tail gates
TAIL_X = 12.0
Q3_Y, Q1_Y = 17.0, 25.6
INNER_X, OUTER_X = 24.0, 40.5
CKN_Y, CKP_Y = 13.3, 14.0
VCAS_Y = 15.0
VCC_SPINE, SPINE_WIDTH = 18.7, 4.4
VCC_EDGE = 73.0
RAIL_Y, RAIL_WIDTH = 55.3, 3.0
S_Y = [52.5, 53.2, 53.9, 54.6]

# shared collector node: one bar through both Q1 collectors, TopMetal1 over it out to XCQ
CQ_BAR = (21.9, 24.58)
CQ_LOW_TOP = 24.0       # Metal4 part of the bar, held clear of the input feeder
CQ_PORT_WIDTH = 6.0     # TopMetal1 tongue from XCQ's top plate down to the bottom edge

# drivers under XCQ's edge; each base is fed across the axis from the other half's port,
# through that half's lag
DRIVER_Y = 28.2
QD_X = 5.0
# the Metal4 runs at FEED_Y, CROSS_A_Y and CROSS_B_Y are 0.4 um wide on a 0.64 um pitch: 0.24 um
# of space, which lines wider than 0.39 um need beside a run of more than 1 um (M4.e)
FEED_Y, CROSS_A_Y, CROSS_B_Y, DRIVE_Y = 25.2, 25.84, 26.48, 27.06
IN_END, DRIVE_END = 1.5, 3.0
DRIVE_RUN_Y = 30.1      # driver emitter out to the switches and the mirror on Metal4
PORT_X = 17.5           # port line up from the bottom edge on Metal5
LAG_LENGTH = 0.8
BRIDGE_LENGTH, BRIDGE_Y = 2.3, 27.3
LAG_X, LAG_Y = 15.3, 26.0
LAG_CAP = (14.55, 27.8)
DROP_LENGTH = 4.0
DROP_X, DROP_Y = 15.87, 30.5
MIRROR_X, MIRROR_Y = 57.3, 15.8
MIRROR_WIDTH, MIRROR_FINGERS = 200, 16
MIRROR_GROUND_X, MIRROR_DRAIN_X = 67.5, 56.2
FIXED_UNIT = 1.2

PITCH = 3.3
GRID_X, GRID_Y = 11.5, 32.0          # lower left of the dummy ring
INTERIOR_COLUMNS, ROWS = 9, 4         # CH takes five columns, the array four
ARRAY_X = GRID_X + PITCH * 6          # first array column
UNIT = 1.2
BITS = [[3, 3, 3, 3], [2, "f", 1, 2], [2, 1, 0, 2], [3, 3, 3, 3]]   # rows from the bottom
TRACK = {(1, 2): -0.8, (1, "f"): 0.0, (1, 1): 0.8, (2, 2): -0.8, (2, 1): 0.0, (2, 0): 0.8}

SWITCH_X = [54.0, 57.0, 61.5, 69.5]   # SP columns; SN0 to SN2 share theirs
SN_SIZES = [(8, 2), (16, 4), (32, 8), (64, 16)]
SP_WIDTHS = [1, 1, 2, 4]
SN_Y, SP_Y = 37.0, 44.0
SN3_Y = 31.2            # SN3 below the driver bus, its last gate under SP3's
SN3_X = SWITCH_X[3] - 15 * 0.83
TAP_Y = 29.55
FAR_X = [x - 0.7 for x in SWITCH_X[:3]] + [64.0]  # far-plate collectors on Metal3, fp3 clear of the S3 line
DRV_X = 52.5

# axis column: XCQ over the bias and the drivers, CCAS over the trim buffers
XCQ_SIZE, XCQ_Y = 26.0, 5.5
CCAS_SIZE, CCAS_Y = 20.0, 34.9
RCAB_Y = 6.0
VCAS_LANDING_Y = 33.65


def stack(cell, x, y, low, high, columns, rows):
    """Cut arrays from `low` up to `high` without pads, for plates drawn apart."""
    for level in range(METALS.index(low), METALS.index(high)):
        cut_array(cell, CUTS[level], x, y, columns, rows)


def strap_vias(cell, strip, y, rows=1, step=0.48):
    """A row (or rows) of Via1 along a collector strip."""
    for index in range(int((strip.width() - 0.4) / step)):
        cut_array(cell, "v1", strip.left + 0.3 + step * index, y, 1, rows)


def draw_tail(cell):
    tail = mos(cell, "nmosHV", 600, 0.5, 60, TAIL_X, 2.0)
    keep = mos(cell, "nmosHV", 5, 0.5, 1, 66.6, 7.0)
    box(cell, "tgo", 0, 1.4, 68.4, 12.6)
    tap(cell, "ptap1", 67.0, 0.6, 1.0, BUS_Y - 0.3)
    hline(cell, "m1", 0, 68.0, GATE_Y, 0.26)

    # gnd bus on four levels; both tails and the drivers' pull-downs return through it
    for metal in ("m1", "m2", "m3", "m4"):
        box(cell, metal, 0, BUS[0], 68.3, BUS[1])
    for step in range(22):
        stack(cell, 1.5 + 3.0 * step, (BUS[0] + BUS[1]) / 2, "m1", "m4", 2, 5)

    # sources down to the bus, drains up to two Metal2 straps
    for index, stripe in enumerate(tail["stripes"]):
        if index % 2 == 0:
            stripe_to(cell, stripe, BUS_Y)
        else:
            for y in (4.8, 8.8):
                stripe_via(cell, stripe, y)
    for y in (4.8, 8.8):
        hline(cell, "m2", tail["stripes"][1].left - 0.1, tail["stripes"][-2].right + 0.1, y, 1.2)
    stripe_to(cell, keep["stripes"][0], BUS_Y)
    return keep["stripes"][1]


def draw_followers(cell, keep_drain):
    q3 = npn(cell, 6, INNER_X, Q3_Y)
    q5 = npn(cell, 6, OUTER_X, Q3_Y)
    q1 = npn(cell, 6, INNER_X, Q1_Y, flip=True)
    q7 = npn(cell, 6, OUTER_X, Q1_Y)

    # tail up to the steering emitters, 1 um columns
    for device in (q3, q5):
        emitter = device["e"]
        for step in range(5):
            x = emitter.left + 0.55 + 2.5 * step
            vline(cell, "m3", x, 4.0, emitter.top, 1.0)
            for y in (4.8, 8.8):
                cut_array(cell, "v2", x, y, 2, 2)
            cut_array(cell, "v2", x, emitter.center().y, 2, 3)

    # steering collectors: two Via1 rows, Metal2 plates grown away from the devices
    for device in (q3, q5):
        strip = device["c"]
        box(cell, "m1", strip.left, strip.bottom, strip.right, 19.0)
        box(cell, "m2", strip.left, strip.bottom, strip.right, 20.4)
        strap_vias(cell, strip, 18.48, rows=2)

    # steering collectors up to the emitters above; one hold riser goes on to the grid
    for lower, upper in ((q3, q1), (q5, q7)):
        for step in range(4):
            x = lower["e"].left + 1.9 + 2.6 * step
            top_y = 31.8 if (lower is q3 and step == 2) else upper["e"].top
            vline(cell, "m3", x, lower["c"].bottom, top_y, 1.0)
            cut_array(cell, "v2", x, 19.2, 2, 3)
            cut_array(cell, "v2", x, upper["e"].center().y, 2, 3)
    hold_x = q3["e"].left + 1.9 + 2.6 * 2
    via(cell, hold_x, 31.5, "m3", "m4", 2, 1)

    # clock bases
    for device, line_y in ((q3, CKP_Y), (q5, CKN_Y)):
        base = device["b"]
        x = base.left - 0.8
        box(cell, "m1", x - 0.25, base.bottom, base.left + 0.1, base.top)
        via(cell, x, base.center().y, "m1", "m3")
        vline(cell, "m3", x, line_y, base.center().y, 0.4)
        via(cell, x, line_y, "m3", "m4")
    hline(cell, "m4", 0, q3["b"].left - 0.6, CKP_Y, 0.4)
    hline(cell, "m4", 0, q5["b"].left - 0.6, CKN_Y, 0.4)

    # cascode node: keep-alive drain along Metal2 to the hold-side collector strap
    strap = q5["c"]
    box(cell, "m2", strap.right - 0.2, strap.bottom, 51.7, strap.top)
    via(cell, 51.5, strap.center().y, "m2", "m3")
    vline(cell, "m3", 51.5, 14.5, strap.center().y, 0.4)
    via(cell, 51.5, 14.5, "m2", "m3")
    drain_x = keep_drain.center().x
    stripe_via(cell, keep_drain, 11.0)
    vline(cell, "m2", drain_x, 10.8, 14.7, 0.4)
    hline(cell, "m2", 51.3, drain_x + 0.2, 14.5, 0.4)

    # cascode bias: Metal4 line under the steering pairs, up on Metal3 into the cascode base
    base = q7["b"]
    box(cell, "m1", base.right - 0.1, base.bottom, 52.9, base.top)
    via(cell, 52.6, base.center().y, "m1", "m3")
    vline(cell, "m3", 52.6, VCAS_Y, base.center().y, 0.4)
    via(cell, 52.6, VCAS_Y, "m3", "m4")
    hline(cell, "m4", 0, 52.8, VCAS_Y, 0.4)

    # input node: follower base, cascode collector and the port landing, sized for Q7's 6 mA
    strip = q7["c"]
    box(cell, "m1", q1["b"].right - 0.1, q1["b"].bottom, strip.left + 0.1, q1["b"].top)
    box(cell, "m1", strip.left, strip.bottom, strip.right, 27.8)
    strap_vias(cell, strip, 27.32, rows=2)
    in_x = (q1["b"].right + strip.left) / 2
    for metal in ("m2", "m3"):
        box(cell, metal, q1["b"].right + 0.075, 26.9, strip.right, 28.8)
    for step in range(16):
        cut_array(cell, "v2", in_x - 1.6 + step, 27.5, 1, 2)
    box(cell, "m4", in_x - 2.3, 26.8, in_x + 2.3, 28.4)
    cut_array(cell, "v3", in_x, 27.6, 7, 2)

    # shared collector: Q1 collector on two Via1 rows into the cq bar
    # Between the hold risers the bar goes up to TopMetal1 in pads only, which keeps cq plates off the risers.
    strip = q1["c"]
    box(cell, "m1", strip.left, 23.6, strip.right, strip.top)
    strap_vias(cell, strip, 24.12, rows=2)
    risers = [q3["e"].left + 1.9 + 2.6 * step for step in range(4)]
    gaps = [risers[0] - 1.375] + [x + 1.3 for x in risers[:3]]
    right = strip.right + 0.1
    box(cell, "m2", 0, CQ_BAR[0], 23.25, CQ_BAR[1])
    box(cell, "m2", 23.0, 23.6, right, CQ_BAR[1])
    box(cell, "m4", 0, CQ_BAR[0], 23.25, CQ_LOW_TOP)
    for x in gaps:
        for metal in ("m2", "m3", "m4"):
            box(cell, metal, x - 0.4, 22.3, x + 0.4, 24.58 if metal == "m2" else 23.6)
        box(cell, "m5", x - 0.73, 22.22, x + 0.73, 23.68)
        stack(cell, x, 22.95, "m2", "m5", 2, 3)
        cut_array(cell, "tv1", x, 22.95, 2, 2)
    for x in (3.0, 10.0):
        box(cell, "m3", x - 0.4, 22.3, x + 0.4, 23.6)
        stack(cell, x, 22.95, "m2", "m4", 2, 3)

    # the same bar beside XCQ, up to its top plate
    x = 15.3
    box(cell, "m3", x - 0.4, 22.3, x + 0.4, 23.6)
    box(cell, "m5", x - 0.73, 22.22, x + 0.73, 23.68)
    stack(cell, x, 22.95, "m2", "m4", 2, 3)
    cut_array(cell, "v4", x, 22.95, 2, 3)
    cut_array(cell, "tv1", x, 22.95, 2, 2)
    box(cell, "tm1", 12.0, CQ_BAR[0], right + 0.2, 24.0)
    return hold_x, in_x


def draw_supply(cell):
    """vcc spine from the rail down to RCAS and the drivers' drop."""
    vline(cell, "m3", VCC_SPINE, 14.4, RAIL_Y + RAIL_WIDTH / 2 - 0.2, SPINE_WIDTH)
    box(cell, "m4", 0, 51.8, VCC_SPINE + SPINE_WIDTH / 2, RAIL_Y + RAIL_WIDTH / 2)
    cut_array(cell, "v3", VCC_SPINE, RAIL_Y, 8, 5)


def unit(cell, x, y, size=UNIT):
    """A cap_cmim centered at (x, y); returns its Metal5 plate."""
    device, trans = place(cell, "cmim", {"w": f"{size}u", "l": f"{size}u"}, x - size / 2, y - size / 2)
    return boxes(device, trans, "m5")[0]


def draw_grid(cell, hold_x):
    left, bottom = GRID_X, GRID_Y
    right = left + PITCH * (INTERIOR_COLUMNS + 2)
    top = bottom + PITCH * (ROWS + 2)
    ring = [(left + PITCH * (i + 0.5), bottom + PITCH / 2) for i in range(INTERIOR_COLUMNS + 2)]
    ring += [(left + PITCH * (i + 0.5), top - PITCH / 2) for i in range(INTERIOR_COLUMNS + 2)]
    ring += [(x, bottom + PITCH * (j + 1.5)) for j in range(ROWS) for x in (left + PITCH / 2, right - PITCH / 2)]

    # dummy ring: both plates on gnd, tied through TopVia1 in the gaps near the corners
    for x, y in ring:
        unit(cell, x, y)
    for metal, half_width in (("m5", 1.2), ("tm1", 0.82)):
        ring_left, ring_right = left + PITCH / 2, right - PITCH / 2
        ring_bottom, ring_top = bottom + PITCH / 2, top - PITCH / 2
        box(cell, metal, ring_left - half_width, ring_bottom - half_width, ring_right + half_width, ring_bottom + half_width)
        box(cell, metal, ring_left - half_width, ring_top - half_width, ring_right + half_width, ring_top + half_width)
        box(cell, metal, ring_left - half_width, ring_bottom, ring_left + half_width, ring_top)
        box(cell, metal, ring_right - half_width, ring_bottom, ring_right + half_width, ring_top)
    for x in (left + PITCH, right - PITCH):
        for y in (bottom + PITCH / 2, top - PITCH / 2):
            cut_array(cell, "tv1", x, y, 1, 1)

    # hold capacitor, its plate tied to the ring on Metal5
    interior_bottom = bottom + PITCH
    hold_left = left + PITCH + 0.25
    size = 11.5
    device, trans = place(cell, "cmim", {"w": f"{size}u", "l": f"{size}u"}, hold_left + 0.6, interior_bottom + 0.85)
    plate = boxes(device, trans, "m5")[0]
    box(cell, "m5", left + PITCH / 2 + 1.0, plate.bottom + 0.5, plate.left + 0.1, plate.top - 0.5)

    # array and fixed unit
    tracks = {}
    for row, bits in enumerate(BITS):
        y = interior_bottom + PITCH * (row + 0.5)
        for column, bit in enumerate(bits):
            x = ARRAY_X + PITCH * (column + 0.5)
            unit(cell, x, y, FIXED_UNIT if bit == "f" else UNIT)
            track_y = y + TRACK.get((row, bit), 0.0)
            cut_array(cell, "v4", x, track_y, 1, 1)
            tracks.setdefault((bit, round(track_y, 3)), []).append(x)
    ends = {0: FAR_X[0], 1: FAR_X[1], 2: FAR_X[2], 3: FAR_X[3], "f": DRV_X}
    for (bit, y), xs in tracks.items():
        hline(cell, "m4", min(xs) - 0.3, ends[bit] + 0.2, y, 0.4)
        via(cell, ends[bit], y, "m3", "m4")

    # top plates: one TopMetal1 sheet over the interior, down to Metal4 through a landing strip beside CH
    inset = PITCH / 2 - 0.82
    box(cell, "tm1", left + PITCH + inset, interior_bottom + inset, right - PITCH - inset, top - PITCH - inset)
    landing = db.DBox(hold_x - 1.7, interior_bottom + 0.3, hold_x + 1.0, top - PITCH - 0.3)
    box(cell, "m5", landing.left, landing.bottom, landing.right, landing.top)
    for step in range(11):
        cut_array(cell, "tv1", hold_x - 0.4, interior_bottom + 1.7 + step * 1.0, 1, 1)
    cut_array(cell, "v4", hold_x, interior_bottom + 1.2, 3, 3)
    box(cell, "m4", hold_x - 1.0, 31.2, hold_x + 1.0, interior_bottom + 2.0)

    # gnd from the ring's corner to the tap row beside the switches
    box(cell, "m5", right - PITCH / 2, bottom + 1.0, 49.0, bottom + 2.3)
    via(cell, 48.6, bottom + PITCH / 2, "m1", "m5")
    hline(cell, "m1", 48.3, 53.9, bottom + PITCH / 2, 0.4)
    box(cell, "m1", 53.5, TAP_Y, 53.9, bottom + PITCH / 2 + 0.2)


def draw_drivers(cell):
    qd = npn(cell, 2, QD_X, DRIVER_Y)

    # driver base from the crossing link
    base = qd["b"]
    via(cell, DRIVE_END, DRIVE_Y, "m1", "m3")
    box(cell, "m1", DRIVE_END, base.bottom, base.left + 0.1, base.top)

    # driver emitter out to the switches and the mirror on Metal4
    emitter = qd["e"]
    box(cell, "m3", emitter.left + 0.1, emitter.bottom + 0.15, emitter.right - 0.1, emitter.top - 0.15)
    cut_array(cell, "v2", emitter.center().x, emitter.center().y, 4, 2)
    cut_array(cell, "v3", emitter.left + 1.2, emitter.center().y, 2, 2)
    box(cell, "m4", emitter.left + 0.2, emitter.bottom + 0.15, emitter.left + 2.2, DRIVE_RUN_Y + 0.4)
    hline(cell, "m4", emitter.left + 0.2, MIRROR_DRAIN_X + 0.3, DRIVE_RUN_Y, 0.5)
    via(cell, DRV_X, DRIVE_RUN_Y, "m3", "m4")
    vline(cell, "m3", DRV_X, DRIVE_RUN_Y, 36.25, 0.4)

    # collector bar across the axis, shared by both drivers, out to the drop resistor
    strip = qd["c"]
    box(cell, "m1", strip.left, strip.bottom, strip.right, 30.1)
    strap_vias(cell, strip, 29.68, rows=2)
    box(cell, "m2", 0, strip.bottom, 11.9, 30.1)
    box(cell, "m3", strip.left - 0.1, strip.bottom, 9.5, 30.1)
    for step in range(5):
        cut_array(cell, "v2", strip.left + 0.5 + 1.1 * step, 29.66, 1, 2)

    # collector drop from the vcc spine
    drop, drop_trans = place(cell, "rppd", {"w": "2u", "l": f"{DROP_LENGTH}u"}, DROP_X, DROP_Y, 90)
    near, far = boxes(drop, drop_trans, "m1")
    box(cell, "m1", near.left, 29.5, near.right, near.top)
    via(cell, near.center().x, 29.7, "m1", "m2")
    box(cell, "m1", far.left, DROP_Y + 0.5, VCC_SPINE - 1.7, DROP_Y + 1.3)
    via(cell, VCC_SPINE - 1.95, DROP_Y + 0.9, "m1", "m3")

    # port up from the bottom edge, into the lag resistor
    vline(cell, "m5", PORT_X, BUS[0], FEED_Y + 0.2, 0.5)
    via(cell, PORT_X, FEED_Y, "m4", "m5")
    lag, lag_trans = place(cell, "rppd", {"w": "1u", "l": f"{LAG_LENGTH}u"}, LAG_X, LAG_Y, 90)
    out, into = boxes(lag, lag_trans, "m1")
    for head in (out, into):
        box(cell, "m1", head.left, FEED_Y, head.right, head.top)
        via(cell, head.center().x, FEED_Y, "m1", "m4")
    hline(cell, "m4", into.center().x - 0.2, PORT_X + 0.2, FEED_Y, 0.4)

    # lagged node to the crossing, and up to the lag capacitor
    hline(cell, "m4", IN_END - 0.2, out.center().x + 0.2, FEED_Y, 0.4)
    via(cell, IN_END, FEED_Y, "m3", "m4")
    link_y = LAG_CAP[1] - 0.35
    vline(cell, "m4", out.center().x, FEED_Y, link_y + 0.2, 0.4)
    hline(cell, "m4", out.center().x - 0.2, LAG_CAP[0] + 0.8, link_y, 0.4)
    via(cell, LAG_CAP[0] + 0.6, link_y, "m4", "m5")

    # lag capacitor: bottom plate on the lagged node, top plate up to the ring on TopMetal1
    place(cell, "cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"}, *LAG_CAP)
    middle = LAG_CAP[0] + UNIT / 2
    box(cell, "tm1", middle - 0.82, LAG_CAP[1] - 0.22, middle + 0.82, GRID_Y + PITCH / 2)

    # pull-down mirror beside the switches, gates below on vbn, sources down to the gnd bus
    mirror = mos(cell, "nmosHV", MIRROR_WIDTH, 0.5, MIRROR_FINGERS, MIRROR_X, MIRROR_Y, gate_side=-1)
    active = mirror["active"]
    box(cell, "tgo", active.left - 0.6, active.bottom - 1.2, active.right + 0.6, active.top + 0.6)
    bar = mirror["bar"]
    box(cell, "m1", bar.left, GATE_Y, bar.left + 0.4, bar.top)
    sources, drains = mirror["stripes"][0::2], mirror["stripes"][1::2]
    source_y, drain_y = active.bottom + 0.8, active.top - 0.8
    for stripe in sources:
        stripe_via(cell, stripe, source_y)
    for stripe in drains:
        stripe_via(cell, stripe, drain_y)
    hline(cell, "m2", sources[0].left - 0.1, sources[-1].right + 0.1, source_y, 0.4)
    via(cell, MIRROR_GROUND_X, source_y, "m2", "m3")
    vline(cell, "m3", MIRROR_GROUND_X, BUS[0], source_y, 1.0)
    hline(cell, "m2", MIRROR_DRAIN_X - 0.2, drains[-1].right + 0.1, drain_y, 0.4)
    via(cell, MIRROR_DRAIN_X, drain_y, "m2", "m3")
    vline(cell, "m3", MIRROR_DRAIN_X, drain_y, DRIVE_RUN_Y, 0.4)
    via(cell, MIRROR_DRAIN_X, DRIVE_RUN_Y, "m3", "m4")


def draw_half(cell):
    keep_drain = draw_tail(cell)
    hold_x, in_x = draw_followers(cell, keep_drain)
    draw_supply(cell)
    draw_grid(cell, hold_x)
    draw_drivers(cell)
    draw_switches(cell)

    # trim buffer gnd onto the dummy ring
    hline(cell, "m2", 9.4, GRID_X + PITCH / 2 + 0.2, 38.75, 0.4)
    via(cell, GRID_X + PITCH / 2, 38.75, "m2", "m5")

    # CCAS and XCQ bottom plates to the ring, and the center gnd column
    box(cell, "m5", 10.4, GRID_Y + 1.0, GRID_X + 1.0, GRID_Y + 5.0)
    box(cell, "m5", 12.0, 31.9, 13.5, 32.7)
    vline(cell, "m3", 3.0, BUS_Y, 17.4, 1.5)
    box(cell, "m4", 2.25, 15.85, 3.75, 17.35)
    stack(cell, 3.0, 16.6, "m3", "m5", 3, 3)
    return in_x


def draw_bias(cell):
    """Cascode bias on the axis: RCAB under XCQ, RCAS across the axis, CCAS over the trim buffers."""
    lower, trans = place(cell, "rppd", {"w": "0.5u", "l": "16.3u"}, 8.3, RCAB_Y - 0.25, 90)
    ground, bias = boxes(lower, trans, "m1")
    box(cell, "m1", ground.left, BUS[1] - 0.2, ground.right, ground.top)
    x = bias.center().x
    cut_array(cell, "v1", x, RCAB_Y, 1, 1)
    hline(cell, "m2", -0.2, x + 0.2, RCAB_Y, 0.4)
    via(cell, 0, RCAB_Y, "m2", "m3")
    vline(cell, "m3", 0, RCAB_Y, VCAS_LANDING_Y, 0.4)
    via(cell, 0, VCAS_Y, "m3", "m4")

    resistor, trans = place(cell, "rppd", {"w": "0.5u", "l": "4.5u"}, 3.0, 14.55, 90)
    heads = boxes(resistor, trans, "m1")
    supply_x = -VCC_SPINE + 1.2
    for head, target in ((heads[-1], 0.0), (heads[0], supply_x)):
        x = head.center().x
        cut_array(cell, "v1", x, 14.8, 1, 1)
        hline(cell, "m2", min(x, target) - 0.2, max(x, target) + 0.2, 14.8, 0.4)
    via(cell, 0, 14.8, "m2", "m3")
    via(cell, supply_x, 14.8, "m2", "m3")

    # CCAS: its top plate reaches a TopVia1 landing between the two capacitors
    place(cell, "cmim", {"w": f"{CCAS_SIZE}u", "l": f"{CCAS_SIZE}u"}, -CCAS_SIZE / 2, CCAS_Y)
    box(cell, "tm1", -0.82, VCAS_LANDING_Y - 0.82, 0.82, CCAS_Y + 1.0)
    via(cell, 0, VCAS_LANDING_Y, "m3", "tm1")


def draw_bypass(cell):
    """XCQ on the axis; its top plate reaches the bottom edge as the cq port."""
    place(cell, "cmim", {"w": f"{XCQ_SIZE}u", "l": f"{XCQ_SIZE}u"}, -XCQ_SIZE / 2, XCQ_Y)

    # The drop and the bleeds sit outside the core, so the strap from them lands on TopMetal1 here.
    box(cell, "tm1", -CQ_PORT_WIDTH / 2, BUS[0], CQ_PORT_WIDTH / 2, XCQ_Y + 2.0)


def draw_switches(cell):
    edge = VCC_EDGE - 0.4
    box(cell, "tgo", 53.2, SN3_Y - 0.9, edge, SN_Y + 4.55)
    box(cell, "tgo", 53.2, SP_Y - 0.62, edge, SP_Y + 4.62)
    box(cell, "nwell", 53.0, 43.0, VCC_EDGE + 0.4, 51.3)
    tap(cell, "ptap1", edge - 54.1, 0.4, 53.5, TAP_Y)
    tap(cell, "ntap1", edge - 54.1, 1.0, 53.5, 49.6)
    hline(cell, "m1", DRV_X - 0.2, edge - 0.2, 36.25, 0.5)
    via(cell, DRV_X, 36.25, "m1", "m3")
    vline(cell, "m3", DRV_X, 36.25, 40.25, 0.4)
    box(cell, "m1", 53.5, 48.6, VCC_EDGE + 0.2, 50.4)
    via(cell, VCC_EDGE, 49.0, "m1", "m3")

    for bit, x in enumerate(SWITCH_X):
        width, fingers = SN_SIZES[bit]
        far = FAR_X[bit]
        strap_y = 33.2 if bit == 3 else 38.9
        high = 46.85 if bit == 3 else 44.5
        vline(cell, "m3", far, strap_y, high, 0.4)

        # NMOS to the driver bus, SN3 on its own row below it with the gates underneath
        if bit == 3:
            sn = mos(cell, "nmosHV", width, 0.45, fingers, SN3_X, SN3_Y, gate_side=-1)
        else:
            sn = mos(cell, "nmosHV", width, 0.45, fingers, x, SN_Y)
        drains = sn["stripes"][1::2]
        for index, stripe in enumerate(sn["stripes"]):
            if index % 2 == 0:
                stripe_to(cell, stripe, 36.25)
            else:
                stripe_via(cell, stripe, strap_y)
        hline(cell, "m2", min(far, drains[0].left) - 0.2, drains[-1].right + 0.1, strap_y, 0.4)
        via(cell, far, strap_y, "m2", "m3")

        # PMOS park to vcc, gate below
        sp = mos(cell, "pmosHV", SP_WIDTHS[bit], 0.45, 1, x, SP_Y, gate_side=-1)
        stripe_to(cell, sp["stripes"][0], 48.8)
        stripe_via(cell, sp["stripes"][1], 44.5)
        hline(cell, "m2", far - 0.2, sp["stripes"][1].right + 0.1, 44.5, 0.4)
        via(cell, far, 44.5, "m2", "m3")

        # select line down to both gates
        gate_x = sp["gates"][0].center().x
        vline(cell, "m3", gate_x, sn["bar"].center().y, S_Y[bit], 0.4)
        via(cell, gate_x, sn["bar"].center().y, "m1", "m3", bare=True)
        via(cell, gate_x, sp["bar"].center().y, "m1", "m3", bare=True)
        via(cell, gate_x, S_Y[bit], "m2", "m3")
        hline(cell, "m2", 0, gate_x + 0.2, S_Y[bit], 0.4)

    vline(cell, "m3", VCC_EDGE, 48.6, RAIL_Y, 0.4)
    via(cell, VCC_EDGE, RAIL_Y, "m3", "m4")
    hline(cell, "m4", 0, VCC_EDGE + 0.2, RAIL_Y, RAIL_WIDTH)


def inverter(cell, x):
    """One trim inverter column: NMOS below, PMOS above, gates joined on Metal1, drains on Metal2."""
    nmos = mos(cell, "nmosHV", 1, 0.45, 1, x, 39.5)
    pmos = mos(cell, "pmosHV", 2, 0.45, 1, x, 44.0, gate_side=-1)
    stripe_to(cell, nmos["stripes"][0], 38.75)
    stripe_to(cell, pmos["stripes"][0], 46.75)
    box(cell, "m1", x + 0.2, nmos["bar"].bottom, x + 0.665, pmos["bar"].top)
    stripe_via(cell, nmos["stripes"][1], 40.0)
    stripe_via(cell, pmos["stripes"][1], 45.0)
    drain_x = nmos["stripes"][1].center().x
    vline(cell, "m2", drain_x, 39.8, 45.2, 0.24)
    return drain_x


def draw_trim(cell):
    box(cell, "tgo", -10.0, 37.9, 10.0, 41.2)
    box(cell, "tgo", -10.0, 43.3, 10.0, 46.7)
    box(cell, "nwell", -10.3, 42.9, 10.3, 49.3)
    tap(cell, "ptap1", 19.0, 0.4, -9.5, 38.55)
    tap(cell, "ntap1", 19.0, 1.0, -9.5, 47.6)
    hline(cell, "m1", -9.6, 9.6, 38.75, 0.5)
    box(cell, "m1", -9.6, 46.5, 9.6, 48.4)
    for x in (-9.8, 9.8):
        via(cell, x, 47.0, "m1", "m3")
        vline(cell, "m3", x, 47.0, RAIL_Y, 0.4)
        via(cell, x, RAIL_Y, "m3", "m4")
    hline(cell, "m2", -9.6, 9.6, 38.75, 0.4)
    for side in (-1, 1):
        via(cell, side * 9.4, 38.75, "m1", "m2")

    for bit in range(4):
        first_x, second_x = -9.1 + 2.4 * 2 * bit, -9.1 + 2.4 * (2 * bit + 1)
        middle = inverter(cell, first_x)
        out = inverter(cell, second_x)
        label(cell, "m1", f"trim{bit}", first_x + 0.43, 42.2)

        # inverted bit into the second inverter
        via(cell, middle, 42.2, "m2", "m3")
        hline(cell, "m3", middle - 0.2, second_x + 0.5, 42.2, 0.4)
        box(cell, "m2", second_x + 0.2, 41.9, second_x + 0.45, 42.5)
        cut_array(cell, "v2", second_x + 0.32, 42.2, 1, 1)
        cut_array(cell, "v1", second_x + 0.32, 42.2, 1, 1)

        # select line up to the bus over both arrays
        via(cell, out, 45.0, "m2", "m3")
        vline(cell, "m3", out, 45.0, S_Y[bit], 0.4)
        via(cell, out, S_Y[bit], "m2", "m3")


def draw_crossing(cell):
    """Each driver base follows the other half's port; both links use Metal3 jogs and Metal4 runs."""
    for side, run_y in ((-1, CROSS_A_Y), (1, CROSS_B_Y)):
        start, end = side * IN_END, -side * DRIVE_END
        vline(cell, "m3", start, FEED_Y, run_y, 0.4)
        via(cell, start, run_y, "m3", "m4")
        hline(cell, "m4", min(start, end) - 0.2, max(start, end) + 0.2, run_y, 0.4)
        via(cell, end, run_y, "m3", "m4")
        vline(cell, "m3", end, run_y, DRIVE_Y, 0.4)

    # bridge between the two driver bases, under the axis
    bridge, trans = place(cell, "rppd", {"w": "0.5u", "l": f"{BRIDGE_LENGTH}u"}, BRIDGE_LENGTH / 2, BRIDGE_Y, 90)
    for head in boxes(bridge, trans, "m1"):
        side = 1 if head.center().x > 0 else -1
        box(cell, "m1", head.left if side > 0 else -DRIVE_END - 0.2, DRIVE_Y - 0.2,
            DRIVE_END + 0.2 if side > 0 else head.right, head.top)


def main():
    # one half drawn once and placed twice, mirrored about x = 0 for the p side
    in_x = draw_half(half)
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.R0, 0, 0)))
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90, 0, 0)))
    draw_bias(top)
    draw_bypass(top)
    draw_trim(top)
    draw_crossing(top)

    # ports; each input is labelled on its landing beside Q7, where the stage ahead delivers Q7's current
    for text, metal, x, y in (
        ("inp", "m4", -in_x, 27.6), ("inn", "m4", in_x, 27.6),
        ("holdp", "m4", -30.175, 33.0), ("holdn", "m4", 30.175, 33.0),
        ("ckp", "m4", 0, CKP_Y), ("ckn", "m4", 0, CKN_Y),
        ("dinp", "m5", -PORT_X, BUS[0] + 0.3), ("dinn", "m5", PORT_X, BUS[0] + 0.3),
        ("vbn", "m1", 8.0, GATE_Y), ("vcc", "m4", 0, RAIL_Y), ("gnd", "m1", 0, BUS_Y),
        ("cq", "tm1", 0, BUS[0] + 0.3),
    ):
        label(top, metal, text, x, y)

    layout.write(output)


main()
