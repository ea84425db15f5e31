import sys
from pathlib import Path

import gdstk

# DEVICE SIZES (um)
NMOS_W = 160
NMOS_NF = 16
PMOS_W = 40
PMOS_NF = 4
GATE_L = 0.35
CAP_W = 30
CAP_L = 105
FLYING_UNITS = 16
OUTPUT_UNITS = 32
INPUT_UNITS = 16
BANK_UNITS = 8          # units in each half row of every capacitor
STAGES = 4

# GDS LAYERS
NWELL, DNWELL = (64, 20), (64, 18)
DIFF, TAP, POLY, LICON = (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA1 = (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, VIA3, MET4 = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM, NSDM, PSDM, NPC, LVTN = (89, 44), (93, 44), (94, 20), (95, 20), (125, 44)
LI_TEXT, MET2_TEXT = (67, 5), (69, 5)
PIN = {MET3: (70, 16), MET4: (71, 16)}

# RULES AND PITCHES (nm)
L = round(GATE_L * 1000)
SD = 290                # source/drain strip between gates
PITCH = SD + L
TAP_GAP = 300           # diff to tap ring, so the implants meet half way
TAP_WIDTH = 410
TAP_BELOW = 1200        # bottom tap row under the poly bar, 0.235 from its licons in Magic
HOLE_MARGIN = 300       # tap ring to the n-well edge
RING = 2000             # outer n-well ring band, dnwell edge 500 in from its outside
MIDDLE = 1200           # n-well strip between the two islands
PMOS_TO_DNWELL = 5000   # nwell.7 asks 4500
TRACK = 400
CAP_SPACE = 1200
CAP_ENCLOSURE = 200
CENTRE_GAP = 3000
TRUNK = 5000
TRUNK_GAP = 2000
ROW_GAP = 4000          # strip n-well to a plate, and room for the via stacks

cell = gdstk.Cell("pump")


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))


def label(layer, text, x, y):
    cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=layer[1]))


def pin(layer, text, x, y, half=500):
    box(PIN[layer], x - half, y - half, x + half, y + half)
    label(PIN[layer], text, x, y)


def fill(start, stop, size, space):
    """Lower edges of as many cuts as fit in [start, stop], centred."""
    count = max(1, (stop - start + space) // (size + space))
    used = count * size + (count - 1) * space
    first = start + (stop - start - used) // 2
    first -= first % 5
    return [first + n * (size + space) for n in range(count)]


def cuts(layer, size, space, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    for x in fill(x0, x1, size, space):
        for y in fill(y0, y1, size, space):
            box(layer, x, y, x + size, y + size)


def tap_ring(x0, y0, x1, y1, width, with_metal):
    """Tap ring on its outer box, with licons, li and (optionally) met1 on the two side columns."""
    for bx0, by0, bx1, by1 in ((x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1),
                               (x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1)):
        box(TAP, bx0, by0, bx1, by1)
        box(LI, bx0 + 60, by0 + 60, bx1 - 60, by1 - 60)
    inset = (width - 170) // 2
    for x in (x0 + inset, x1 - width + inset):
        for y in fill(y0 + inset, y1 - inset, 170, 170):
            box(LICON, x, y, x + 170, y + 170)
    for y in (y0 + inset, y1 - width + inset):
        for x in fill(x0 + width + 170, x1 - width - 170, 170, 170):
            box(LICON, x, y, x + 170, y + 170)
    if with_metal:
        for x in (x0 + inset, x1 - width + inset):
            for y in fill(y0 + inset, y1 - inset, 170, 190):
                box(MCON, x, y, x + 170, y + 170)
            box(MET1, x - 60, y0 + inset - 60, x + 230, y1 - inset + 60)


def mos(x0, y0, width, fingers, nmos, mirrored=False):
    """One multi-finger switch with its own tap ring; gate and body join on li. Returns its columns,
    sources counted from the left edge, or from the right one when mirrored."""
    finger = round(width * 1000 / fingers)
    span = (fingers + 1) * SD + fingers * L
    box(DIFF, x0, y0, x0 + span, y0 + finger)

    # gates and the poly bar under them
    for n in range(fingers):
        gx = x0 + n * PITCH + SD
        box(POLY, gx, y0 - 570, gx + L, y0 + finger + 130)
        box(LICON, gx + (L - 170) // 2, y0 - 475, gx + (L + 170) // 2, y0 - 305)
    box(POLY, x0 + SD, y0 - 570, x0 + span - SD, y0 - 200)
    box(NPC, x0 + SD + (L - 170) // 2 - 100, y0 - 575, x0 + span - SD - (L - 170) // 2 + 100, y0 - 205)
    box(LVTN, x0 + SD - 180, y0 - 180, x0 + span - SD + 180, y0 + finger + 180)

    # source and drain columns
    columns = []
    licons = fill(y0 + 200, y0 + finger - 200, 170, 170)
    mcons = fill(licons[0], licons[-1] + 170, 170, 190)
    for n in range(fingers + 1):
        cx = x0 + n * PITCH + 60
        for y in licons:
            box(LICON, cx, y, cx + 170, y + 170)
        box(LI, cx, licons[0] - 80, cx + 170, licons[-1] + 250)
        for y in mcons:
            box(MCON, cx, y, cx + 170, y + 170)
        box(MET1, cx - 45, mcons[0] - 60, cx + 215, mcons[-1] + 230)
        columns.append(cx + 85)

    # tap ring, tied to the gate
    rx0, ry0 = x0 - TAP_GAP - TAP_WIDTH, y0 - TAP_BELOW
    rx1, ry1 = x0 + span + TAP_GAP + TAP_WIDTH, y0 + finger + TAP_GAP + TAP_WIDTH
    tap_ring(rx0, ry0, rx1, ry1, TAP_WIDTH, True)
    box(LI, rx0 + 60, ry0 + 60, rx1 - 60, y0 - 305)

    # implants meet half way between diff and tap
    inner = (x0 - 150, ry0 + TAP_WIDTH + 150, x0 + span + 150, y0 + finger + 150)
    outer = gdstk.boolean(gdstk.rectangle(((rx0 - 150) / 1000, (ry0 - 150) / 1000), ((rx1 + 150) / 1000, (ry1 + 150) / 1000)),
                          gdstk.rectangle((inner[0] / 1000, inner[1] / 1000), (inner[2] / 1000, inner[3] / 1000)), "not",
                          layer=(PSDM if nmos else NSDM)[0], datatype=(PSDM if nmos else NSDM)[1])
    cell.add(*outer)
    box(NSDM if nmos else PSDM, *inner)
    if not nmos:
        box(NWELL, rx0 - HOLE_MARGIN, ry0 - HOLE_MARGIN, rx1 + HOLE_MARGIN, ry1 + HOLE_MARGIN)

    inset = (TAP_WIDTH - 170) // 2 + 85
    if mirrored:
        columns.reverse()
    return {"sources": sorted(columns[0::2]), "drains": sorted(columns[1::2]), "taps": (rx0 + inset, rx1 - inset),
            "box": (rx0, ry0, rx1, ry1), "span": span, "finger": finger}


def via1(x, y):
    box(VIA1, x - 75, y - 75, x + 75, y + 75)


def via2(x, y):
    box(VIA2, x - 100, y - 100, x + 100, y + 100)


def stack_2_to_4(x, y):
    """met2 to met4 through a met3 pad, two by two cuts each."""
    box(MET2, x - 500, y - 500, x + 500, y + 500)
    cuts(VIA2, 200, 200, x - 400, y - 400, x + 400, y + 400)
    box(MET3, x - 600, y - 600, x + 600, y + 600)
    cuts(VIA3, 200, 200, x - 400, y - 400, x + 400, y + 400)
    box(MET4, x - 600, y - 600, x + 600, y + 600)


def track(y, x0, x1):
    box(MET2, x0, y - TRACK // 2, x1, y + TRACK // 2)


# PLACEMENT ACROSS A STRIP
nmos_span = (NMOS_NF + 1) * SD + NMOS_NF * L
pmos_span = (PMOS_NF + 1) * SD + PMOS_NF * L
ring_width = nmos_span + 2 * (TAP_GAP + TAP_WIDTH)
hole_width = ring_width + 2 * HOLE_MARGIN
nmos_x = MIDDLE // 2 + HOLE_MARGIN + TAP_WIDTH + TAP_GAP       # xnb's diff; xna mirrored
well_x = MIDDLE // 2 + hole_width + RING                         # outer edge of the stage's n-well
pmos_x = well_x - 500 + PMOS_TO_DNWELL + HOLE_MARGIN + TAP_WIDTH + TAP_GAP   # xpb's diff
stack_x = well_x + (PMOS_TO_DNWELL - 500) // 2
finger_min = min(NMOS_W * 1000 // NMOS_NF, PMOS_W * 1000 // PMOS_NF)
finger_max = max(NMOS_W * 1000 // NMOS_NF, PMOS_W * 1000 // PMOS_NF)
track_in, track_out, track_gate, track_drain = (round(finger_min * f / 100) * 100 for f in (0.12, 0.34, 0.56, 0.78))
hole_y0, hole_y1 = -TAP_BELOW - HOLE_MARGIN, finger_max + TAP_GAP + TAP_WIDTH + HOLE_MARGIN
strip_y0, strip_y1 = hole_y0 - RING, hole_y1 + RING


def strip(y, name, node_out, down_to, up_to):
    """The four switches of one stage, with diff bottoms at y; its input line reaches down_to, its output line up_to."""
    # deep n-well, its ring and the two p-well holes
    holes = [gdstk.rectangle((sign * MIDDLE / 2000, (y + hole_y0) / 1000), (sign * (MIDDLE / 2 + hole_width) / 1000, (y + hole_y1) / 1000))
             for sign in (-1, 1)]
    outer = gdstk.rectangle((-well_x / 1000, (y + strip_y0) / 1000), (well_x / 1000, (y + strip_y1) / 1000))
    cell.add(*gdstk.boolean(outer, holes, "not", layer=NWELL[0], datatype=NWELL[1]))
    box(DNWELL, -well_x + 500, y + strip_y0 + 500, well_x - 500, y + strip_y1 - 500)

    # n-taps on the ring and the middle strip
    tx0, ty0, tx1, ty1 = -well_x + 795, y + strip_y0 + 795, well_x - 795, y + strip_y1 - 795
    tap_ring(tx0, ty0, tx1, ty1, TAP_WIDTH, True)
    box(NSDM, tx0 - 150, ty0 - 150, tx1 + 150, ty0 + TAP_WIDTH + 150)
    box(NSDM, tx0 - 150, ty1 - TAP_WIDTH - 150, tx1 + 150, ty1 + 150)
    box(NSDM, tx0 - 150, ty0, tx0 + TAP_WIDTH + 150, ty1)
    box(NSDM, tx1 - TAP_WIDTH - 150, ty0, tx1 + 150, ty1)
    box(TAP, -205, ty0, 205, ty1)
    box(NSDM, -355, ty0, 355, ty1)
    box(LI, -145, ty0 + 60, 145, ty1 - 60)
    for licon in fill(ty0 + TAP_WIDTH + 170, ty1 - TAP_WIDTH - 170, 170, 170):
        box(LICON, -85, licon, 85, licon + 170)
    middle = fill(y + track_in + 800, ty1 - 120, 170, 190)
    for mcon in middle:
        box(MCON, -85, mcon, 85, mcon + 170)
    box(MET1, -145, middle[0] - 60, 145, up_to)
    label(LI_TEXT, node_out, 0, ty1 - TAP_WIDTH // 2)

    # the four switches, xna and xpa on the left
    devices = {"na": mos(-nmos_x - nmos_span, y, NMOS_W, NMOS_NF, True, True), "nb": mos(nmos_x, y, NMOS_W, NMOS_NF, True),
               "pa": mos(-pmos_x - pmos_span, y, PMOS_W, PMOS_NF, False, True), "pb": mos(pmos_x, y, PMOS_W, PMOS_NF, False)}
    for side, other in (("a", "b"), ("b", "a")):
        for kind in "np":
            bx0, by0, _, _ = devices[kind + side]["box"]
            label(LI_TEXT, f"{name}/{other}", bx0 + 200, by0 + 200)

    # sources
    left, right = devices["pa"]["taps"][0], devices["pb"]["taps"][1]
    track(y + track_out, left - 200, right + 200)
    for column in devices["pa"]["sources"] + devices["pb"]["sources"] + [tx0 + TAP_WIDTH // 2, tx1 - TAP_WIDTH // 2, 0]:
        via1(column, y + track_out)
    track(y + track_in, devices["na"]["sources"][0] - 200, devices["nb"]["sources"][-1] + 200)
    for column in devices["na"]["sources"] + devices["nb"]["sources"] + [0]:
        via1(column, y + track_in)
    box(MET1, -145, down_to, 145, y + track_in + 200)

    # drains, and gates with bodies; a crosses to the right on met3, b to the left on met2
    track(y + track_drain, devices["pa"]["drains"][0] - 200, -1000)
    track(y + track_drain, 1000, devices["pb"]["drains"][-1] + 200)
    box(MET2, 850, y + track_gate - TRACK // 2, 1150, y + track_drain + TRACK // 2)
    track(y + track_gate, devices["pa"]["taps"][0] - 200, 1150)
    track(y + track_gate, 1500, devices["pb"]["taps"][1] + 200)
    for kind in "np":
        for column in devices[kind + "a"]["drains"] + devices[kind + "b"]["drains"]:
            via1(column, y + track_drain)
        # the inner tap columns of the islands lie under the crossing, so they take no via
        for column in devices[kind + "a"]["taps"][:2 if kind == "p" else 1] + devices[kind + "b"]["taps"][0 if kind == "p" else 1:]:
            via1(column, y + track_gate)
    via2(-1150, y + track_drain)
    via2(1750, y + track_gate)
    box(MET3, -1350, y + track_gate - 200, -950, y + track_drain + 200)
    box(MET3, -1350, y + track_gate - 200, 1950, y + track_gate + 200)
    label(MET2_TEXT, f"{name}/a", -stack_x, y + track_drain)
    label(MET2_TEXT, f"{name}/b", stack_x, y + track_drain)
    for sign in (-1, 1):
        stack_2_to_4(sign * stack_x, y + track_drain)


# CAPACITOR ROWS
unit_pitch = CAP_W * 1000 + CAP_SPACE
plate_x0 = CENTRE_GAP // 2


def plate_end(units):
    return plate_x0 + units * CAP_W * 1000 + (units - 1) * CAP_SPACE + 2 * CAP_ENCLOSURE


plate_x1 = plate_end(BANK_UNITS)
row_height = CAP_L * 1000 + 2 * CAP_ENCLOSURE
flying_rows = FLYING_UNITS // BANK_UNITS
flying_height = flying_rows * row_height + (flying_rows - 1) * CAP_SPACE


def capacitors(y, rows, units, bus_on_top, joined):
    """Capm units of both halves, rows high and units wide, with a met4 strip down each column of units
    and a met4 bus along the top or bottom edge, split at the centre unless joined. The plate starts at y."""
    height = rows * row_height + (rows - 1) * CAP_SPACE
    for sign in (-1, 1):
        for n in range(units):
            x = plate_x0 + CAP_ENCLOSURE + n * unit_pitch
            x0, x1 = (x, x + CAP_W * 1000) if sign > 0 else (-x - CAP_W * 1000, -x)
            middle = (x0 + x1) // 2
            for row in range(rows):
                bottom = y + CAP_ENCLOSURE + row * (row_height + CAP_SPACE)
                box(CAPM, x0, bottom, x1, bottom + CAP_L * 1000)
                for fraction in (0.15, 0.5, 0.85):
                    cy = bottom + round(CAP_L * 1000 * fraction)
                    cuts(VIA3, 200, 200, middle - 800, cy - 800, middle + 800, cy + 800)
            box(MET4, middle - 1200, y + 100, middle + 1200, y + height - 100)
        bus = (y + height - 3100, y + height - 100) if bus_on_top else (y + 100, y + 3100)
        box(MET4, sign * (plate_x0 + 100), bus[0], sign * (plate_end(units) - 100), bus[1])
    if joined:
        box(MET4, -plate_x0 - 100, bus[0], plate_x0 + 100, bus[1])
    return height


# FLOORPLAN, BOTTOM TO TOP
inner_x = plate_x1 + TRUNK_GAP
outer_x = inner_x + TRUNK + TRUNK_GAP
vss_x = outer_x + TRUNK + TRUNK_GAP
edge_x = vss_x + TRUNK

# input capacitor, vin on top, vss below
input_rows = INPUT_UNITS // (2 * BANK_UNITS)
output_rows = OUTPUT_UNITS // (2 * BANK_UNITS)
y = 0
input_y = y
input_height = capacitors(y, input_rows, BANK_UNITS, True, True)
box(MET3, -edge_x, y, edge_x, y + input_height)
y += input_height

# phase buses under the first strip, on met2 across the trunks
vin_stack_y = y + ROW_GAP // 2 + 600
box(MET4, -1500, y - 100, 1500, vin_stack_y + 600)
bus_y = vin_stack_y + 2400
phase_bus = {"phi1": bus_y, "phi2": bus_y + 4000}
y = bus_y + 4000 + 2000 + ROW_GAP - strip_y0

stage_names = [f"xs{n + 1}" for n in range(STAGES)]
nodes = ["vin"] + [f"n{n + 1}" for n in range(STAGES - 1)] + ["vout"]
trunk_y0 = bus_y - 2000
for number, name in enumerate(stage_names):
    cap_y = y + strip_y1 + ROW_GAP
    next_y = cap_y + flying_height + ROW_GAP - strip_y0
    up_to = next_y + track_in + 200 if number < STAGES - 1 else cap_y + flying_height + ROW_GAP // 2
    strip(y, name, nodes[number + 1], vin_stack_y if number == 0 else y + track_in - 200, up_to)
    capacitors(cap_y, flying_rows, BANK_UNITS, False, False)
    for sign in (-1, 1):
        box(MET3, sign * plate_x0, cap_y, sign * plate_x1, cap_y + flying_height)
        box(MET4, sign * (stack_x - 1000), y + track_drain - 600, sign * (stack_x + 1000), cap_y + 1000)

    # stages 1 and 3 take a from phi1 through the outer trunks, stages 2 and 4 from phi2 through the inner ones
    if number % 2 == 0:
        for sign in (-1, 1):
            box(MET3, sign * plate_x1, cap_y, sign * (plate_x1 + 1000), cap_y + flying_height)
            box(MET2, sign * plate_x1, cap_y + 2000, sign * (outer_x + TRUNK), cap_y + flying_height - 2000)
            cuts(VIA2, 200, 200, sign * (plate_x1 + 100), cap_y + 2100, sign * (plate_x1 + 900), cap_y + flying_height - 2100)
            cuts(VIA2, 200, 200, sign * (outer_x + 200), cap_y + 2100, sign * (outer_x + TRUNK - 200), cap_y + flying_height - 2100)
    else:
        for sign in (-1, 1):
            box(MET3, sign * plate_x1, cap_y, sign * inner_x, cap_y + flying_height)
    y = next_y
trunk_y1 = cap_y + flying_height

# phase trunks: phi1 outer left and inner right, phi2 the mirror
for sign in (-1, 1):
    box(MET3, sign * inner_x, trunk_y0, sign * (inner_x + TRUNK), trunk_y1)
    box(MET3, sign * outer_x, trunk_y0, sign * (outer_x + TRUNK), trunk_y1)
for phase, (left, right) in (("phi1", (outer_x, inner_x)), ("phi2", (inner_x, outer_x))):
    by = phase_bus[phase]
    box(MET2, -(left + TRUNK), by - 1500, right + TRUNK, by + 1500)
    cuts(VIA2, 200, 200, -(left + TRUNK) + 200, by - 1300, -left - 200, by + 1300)
    cuts(VIA2, 200, 200, right + 200, by - 1300, right + TRUNK - 200, by + 1300)
pin(MET3, "phi1", -(outer_x + TRUNK // 2), trunk_y0 + 1000)
pin(MET3, "phi2", outer_x + TRUNK // 2, trunk_y0 + 1000)

# vin from the input plate to the first strip
stack_2_to_4(0, vin_stack_y)
box(MET1, -400, vin_stack_y - 400, 400, vin_stack_y + 400)
cuts(VIA1, 150, 170, -300, vin_stack_y - 300, 300, vin_stack_y + 300)
pin(MET4, "vin", 0, input_y + input_height - 1600)

# output capacitor above the last stage
output_y = cap_y + flying_height + ROW_GAP
vout_stack_y = output_y - ROW_GAP // 2
stack_2_to_4(0, vout_stack_y)
box(MET1, -400, vout_stack_y - 400, 400, vout_stack_y + 400)
cuts(VIA1, 150, 170, -300, vout_stack_y - 300, 300, vout_stack_y + 300)
output_height = capacitors(output_y, output_rows, BANK_UNITS, False, True)
box(MET3, -edge_x, output_y, edge_x, output_y + output_height)
box(MET4, -1500, vout_stack_y - 600, 1500, output_y + 1000)
pin(MET4, "vout", 0, output_y + 1600)

# vss trunks join the two capacitor blocks and tie the substrate
for sign in (-1, 1):
    box(MET3, sign * vss_x, input_y, sign * edge_x, output_y + output_height)
pin(MET3, "vss", -(vss_x + TRUNK // 2), input_y + input_height + 2000)

# substrate taps under the vss trunks
for sign in (-1, 1):
    x0, x1 = sorted((sign * (vss_x + 1000), sign * (edge_x - 1000)))
    y0, y1 = trunk_y0, trunk_y0 + 1000
    box(TAP, x0, y0, x1, y1)
    box(PSDM, x0 - 150, y0 - 150, x1 + 150, y1 + 150)
    cuts(LICON, 170, 170, x0 + 120, y0 + 120, x1 - 120, y1 - 120)
    box(LI, x0 + 40, y0 + 40, x1 - 40, y1 - 40)
    cuts(MCON, 170, 190, x0 + 120, y0 + 120, x1 - 120, y1 - 120)
    box(MET1, x0, y0, x1, y1)
    cuts(VIA1, 150, 170, x0 + 150, y0 + 150, x1 - 150, y1 - 150)
    box(MET2, x0, y0, x1, y1)
    cuts(VIA2, 200, 200, x0 + 150, y0 + 150, x1 - 150, y1 - 150)

out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/pump.gds")
out.parent.mkdir(parents=True, exist_ok=True)
library = gdstk.Library(unit=1e-6, precision=1e-9)
library.add(cell)
library.write_gds(out)
