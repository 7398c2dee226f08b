import os
import pya

output = globals().get("out", "build/gds/bx_readout.gds")

# devices: name, type, drain, gate, source, bulk, finger width, l, fingers
DEVICES = """
MPI   p PDB  PD   VDD  VDD   1     0.5  1
MNI   n PDB  PD   VSS  VSS   0.5   0.13 1
MC0   n NB   IREF P0   VSS   4     0.5  1
MN0   n P0   NB   VSS  VSS   2     6    1
MTN2  n IREF PDB  NCX  VSS   0.5   0.13 1
MTP2  p IREF PD   NCX  VDD   0.5   0.13 1
MDN2  n NCX  PD   VSS  VSS   0.5   0.13 1
MN1   n P1   NB   VSS  VSS   2     6    2
MS1   n P1   PDB  Q1   VSS   2     0.13 1
MC1   n PB   NCX  Q1   VSS   4     0.5  2
MP1   p PB   PB   VDD  VDD   4     2    1
MUP1  p PB   PDB  VDD  VDD   0.5   0.13 1
MN2   n P2   NB   VSS  VSS   2     6    1
MS2   n P2   PDB  Q2   VSS   1     0.13 1
MC2   n VPB  NCX  Q2   VSS   4     0.5  1
MP2   p VPB  VPB  VDD  VDD   4     2    2
MUP2  p VPB  PDB  VDD  VDD   0.5   0.13 1
MP3   p NS   PB   VDD  VDD   4     2    1
MN3   n NS   NS   VSS  VSS   4     3    1
MDN3  n NS   PD   VSS  VSS   0.5   0.13 1
MP4   p SR   PB   VDD  VDD   4     2    1
MN4   n SR   SR   VSS  VSS   0.5   7    1
MR    p VG   VG   SR   VBASE 4     1    1
MN5   n VG   NB   VSS  VSS   2     6    1
MDN5  n VG   PD   VSS  VSS   0.5   0.13 1
MDP   p DLB  PDB  VDD  VDD   0.5   0.13 1
MDN   n DLB  PDB  VSS  VSS   0.15  10   1
MBA1  n PB   PDB  BA1  VSS   1     0.13 1
MBB1  n BA1  DLB  BB1  VSS   1     0.13 1
MBC1  n BB1  NB   BF   VSS   2     0.5  1
MBA2  n VPB  PDB  BA2  VSS   1     0.13 1
MBB2  n BA2  DLB  BB2  VSS   1     0.13 1
MBC2  n BB2  NB   BF   VSS   1     0.5  1
MBF   n BF   PDB  VSS  VSS   3     0.13 2
MT    p T    PB   VDD  VDD   4     2    5
M1    p BSTA VG   T    SUM   4     1    4
M2    p BSTB VG   T    VBASE 4     1    4
M3    n BSTA G    SL   VSS   1.1   2    4
M4    n BSTB G    SL   VSS   1.1   2    4
MR1   n BSTA VDD  G    VSS   0.15  8    1
MR2   n BSTB VDD  G    VSS   0.15  8    1
MFL   n SL   PDB  VSS  VSS   4     0.13 1
MPX   p X    PB   VDD  VDD   4     4    1
MNX   n X    X    VSS  VSS   2     1    1
MNXA  n BSTA X    VSS  VSS   2     1    1
MPY   p Y    PB   VDD  VDD   4     4    1
MNY   n Y    Y    VSS  VSS   2     1    1
MNYB  n BSTB Y    VSS  VSS   2     1    1
M6    n D6   BSTA S6   VSS   1.1   2    7
MF6   n S6   PDB  VSS  VSS   2.8   0.13 1
MC6   n C    NC   D6   VSS   1.1   0.5  7
M5    p C    PB   VDD  VDD   4     2    4
MUC   p C    PDB  VDD  VDD   0.5   0.13 1
MPC   p NC   PB   VDD  VDD   4     4    1
MNC   n NC   NC   NR   VSS   1.1   0.5  1
MNR   n NR   NR   VSS  VSS   1.1   2    1
M7    p OUT  C    VDD  VDD   4     0.3  9
M8    n OUT  NS   VSS  VSS   4     3    12
MRS   n SUM  RST  FB   VSS   1.5   0.3  1
MRI   p RSTB RST  VDD  VDD   0.5   0.13 1
MRJ   n RSTB RST  VSS  VSS   0.3   0.13 1
MRD   n SUM  RSTB SUM  VSS   0.75  0.3  1
MCL   n OUT  PD   VBASE VSS   1     0.13 1
"""

# resistors: name, model, first, second, w, l
RESISTORS = """
RC  rhigh IREF NB 0.5 45
RZ  rppd  CZ   C  0.5 30
"""

# capacitors: name, top plate, bottom plate, w, l
CAPACITORS = """
CD  DLB VSS 8  8
CM1 OUT X   10 10
CM2 OUT CZ  22 22
"""

# 17 units of Cu and one of 3.3 x 3.3 um, after the schematic
FEEDBACK_UNITS = 17
FEEDBACK_FRACTION = 3.3
# FB's Metal4 column, this far right of the units' centres
FEEDBACK_LINE = 2.2

# rows from the bottom: type, then segments of well net and units
# A unit is a device with all its fingers, DEVICE:N for N of its fingers, or dummy:L:W.
ROWS = [
    ("n", [(None, "MNI MTN2 MDN2 MDN3 MDN5 MS1 MS2 MBA1 MBB1 MBA2 MBB2 MBF MBC1 MBC2 MC0 MC1 MC2".split())]),
    ("n", [(None, "MN3 MN4 MDN".split())]),
    ("n", [(None, "dummy:6:2 MN1:1 MN0 MN5 MN2 MN1:1 dummy:6:2".split())]),
    ("p", [("VDD", "MPI MTP2 MUP1 MUP2 MUC MDP MRI MPX MPY MPC".split()),
           ("VDD", "dummy:2:4 MP1 MP3 MP2:1 MP4 MP2:1 dummy:2:4".split()),
           ("VBASE", ["MR"])]),
    ("p", [("VDD", "MT M5".split()), ("SUM", ["M1:2"]), ("VBASE", ["M2"]), ("SUM", ["M1:2"])]),
    ("n", [(None, "dummy:2:1.1 M3:1 M4:1 M3:1 M4:1 M4:1 M3:1 M4:1 M3:1 dummy:2:1.1".split()
            + "MR1 MR2 MFL MNX MNXA MNY MNYB MF6 MNC MNR".split())]),
    ("n", [(None, "dummy:2:1.1 M6 dummy:2:1.1 MC6".split())]),
    ("n", [(None, "M8 MRS MRJ MRD MCL".split())]),
    ("p", [("VDD", ["M7"])]),
    ("r", [(None, "RZ RC".split())]),
    ("c", [(None, "CD CM1 CM2 CF".split())]),
]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("bx_readout")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Metal4.pin": (50, 2), "Metal4.text": (50, 25), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0), "NWell": (31, 0),
    "nBuLay": (32, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    target.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"no PCell {name}")
    return cell


def shapes_of(cell, name, trans):
    region = pya.Region(cell.begin_shapes_rec(layer[name]))
    return sorted((polygon.bbox().to_dtype(layout.dbu).transformed(trans) for polygon in region.merged().each()),
                  key=lambda b: (b.left, b.bottom))


def micron(value):
    return f"{round(value, 4):g}u"


def parse(text):
    return [line.split() for line in text.strip().splitlines()]


devices = {row[0]: row[1:] for row in parse(DEVICES)}
resistors = {row[0]: row[1:] for row in parse(RESISTORS)}
capacitors = {row[0]: row[1:] for row in parse(CAPACITORS)}

# terminals: (row, x, y, net, side); "up" ones reach the channel above their row, "down" ones the one below
terminals = []
GAP = 0.8
TAP_PITCH = 14.0


def via1_pad(x, y, below=0.0):
    box("Metal1", x - 0.145, y - 0.145 - below, x + 0.145, y + 0.145)
    square("Via1", x, y, 0.19)
    square("Metal2", x, y, 0.29)


def place_mos(kind, drain, gate, source, width, length, fingers, x, y):
    model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
    cell = pcell("nmos" if kind == "n" else "pmos",
                 {"model": model, "w": micron(width * fingers), "l": micron(length), "ng": str(fingers)})
    activ = pya.Region(cell.begin_shapes_rec(layer["Activ"])).bbox().to_dtype(layout.dbu)
    trans = pya.DTrans(x - activ.left, y - activ.bottom)
    target.insert(pya.DCellInstArray(cell.cell_index(), trans))
    strips = shapes_of(cell, "Metal1", trans)
    gates = shapes_of(cell, "GatPoly", trans)

    # source and drain strips, alternating from the left
    pads = []
    for index, strip in enumerate(strips):
        net = source if index % 2 == 0 else drain
        xc = strip.center().x
        yc = strip.top - 0.145
        via1_pad(xc, yc, 0.04)
        pads.append(yc - 0.185)
        terminals.append((row_index, xc, yc, net, "up"))

    # poly strap under the fingers, one contact
    gate_bottom = min(g.bottom for g in gates)
    strip_bottom = min(min(s.bottom for s in strips), min(pads))
    pad_top = min(gate_bottom - 0.04, strip_bottom - 0.2)
    cy = pad_top - 0.145
    xc = (gates[0].left + gates[-1].right) / 2
    box("GatPoly", min(gates[0].left, xc - 0.15), cy - 0.15, max(gates[-1].right, xc + 0.15), gate_bottom + 0.01)
    square("Cont", xc, cy, 0.16)
    via1_pad(xc, cy, 0.04)
    terminals.append((row_index, xc, cy, gate, "down"))
    return activ.moved(trans.disp)


def place_tap(kind, net, x, y):
    cell = pcell("ptap1" if kind == "n" else "ntap1", {"w": "1u", "l": "1u"})
    target.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    via1_pad(x + 0.5, y + 0.8)
    terminals.append((row_index, x + 0.5, y + 0.8, net, "up"))
    return pya.DBox(x, y, x + 1, y + 1)


def place_resistor(name, x, y):
    model, first, second, width, length = resistors[name]
    cell = pcell(model, {"w": micron(float(width)), "l": micron(float(length)), "b": "0"})
    bbox = cell.dbbox()
    # lay the body along x
    trans = pya.DTrans(1, False, x + bbox.top, y - bbox.left)
    target.insert(pya.DCellInstArray(cell.cell_index(), trans))
    contacts = shapes_of(cell, "Metal1", trans)
    for net, contact in zip((first, second), contacts):
        c = contact.center()
        via1_pad(c.x, c.y)
        terminals.append((row_index, c.x, c.y, net, "up"))
    return bbox.transformed(trans)


def place_cap(width, length, x, y):
    cell = pcell("cmim", {"model": "cap_cmim", "w": micron(width), "l": micron(length)})
    target.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return shapes_of(cell, "TopMetal1", pya.DTrans(x, y))[0]


def cap_bottom_exit(net, x, y):
    # Metal5 tab below the plate, reached from Metal2
    box("Metal5", x - 0.6, y, x + 0.6, y - 2.2)
    stack = pcell("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2})
    target.insert(pya.DCellInstArray(stack.cell_index(), pya.DTrans(x, y - 1.8)))
    terminals.append((row_index, x, y - 1.8, net, "down"))


def cap_top_exit(net, x, y, depth):
    # TopMetal1 tab past the Metal5 plate, reached from Metal2
    box("TopMetal1", x - 0.82, y, x + 0.82, y - depth)
    stack = pcell("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                                "vt1_columns": 1, "vt1_rows": 1})
    target.insert(pya.DCellInstArray(stack.cell_index(), pya.DTrans(x, y - depth + 0.82)))
    terminals.append((row_index, x, y - depth + 0.82, net, "down"))


def place_capacitor(name, x, y):
    top_net, bottom_net, width, length = capacitors[name]
    width, length = float(width), float(length)
    y0 = y + 5.0
    plate = place_cap(width, length, x + 0.6, y0)
    cap_top_exit(top_net, x + 0.6 + width * 0.3, plate.bottom, plate.bottom - y)
    cap_bottom_exit(bottom_net, x + 0.6 + width * 0.75, y0 - 0.6)
    return pya.DBox(x, y, x + width + 1.2, y0 + length + 0.6)


def place_feedback(x, y):
    # The units stand apart with no dummies between them. A top plate's fringe reaches the next
    # unit's Metal5 plate 1.1 um away (0.034 fF a side at a 5.6 um pitch), and a TopMetal2 strap
    # still couples 0.02 fF to a plate 4 um to its side, so rows are 12 um apart. SUM and FB
    # cross only under a plate, which shields them from each other.
    columns, rows, unit = 4, 5, 4.0
    pitch_x, pitch_y = 8.0, 12.0
    x0, y0 = x + 9.0, y + 7.0

    def centre(column, row):
        return x0 + column * pitch_x + unit / 2, y0 + row * pitch_y + unit / 2

    # places row by row, the top row two short, the fractional unit inside
    places = [(column, row) for row in range(rows) for column in range(columns)][:FEEDBACK_UNITS + 1]
    fraction = (1, 2)
    if len(places) != FEEDBACK_UNITS + 1:
        raise RuntimeError(f"feedback array has {len(places)} places")
    for column, row in places:
        cx, cy = centre(column, row)
        size = FEEDBACK_FRACTION if (column, row) == fraction else unit
        place_cap(size, size, cx - size / 2, cy - size / 2)
        square("TopVia2", cx, cy, 0.9)

    # SUM: a strap along each row and a spine down the left side
    spine_x = x0 - pitch_x + unit / 2
    for row in range(rows):
        last = max(column for column, place_row in places if place_row == row)
        cx, cy = centre(last, row)
        box("TopMetal2", spine_x - 1.0, cy - 1.0, cx + 1.0, cy + 1.0)
    exit_y = y0 - 4.5
    box("TopMetal2", spine_x - 1.0, exit_y - 1.0, spine_x + 1.0, centre(0, rows - 1)[1] + 1.0)
    square("TopVia2", spine_x, exit_y, 0.9)
    square("TopMetal1", spine_x, exit_y, 2.0)
    stack = pcell("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                                "vt1_columns": 1, "vt1_rows": 1})
    target.insert(pya.DCellInstArray(stack.cell_index(), pya.DTrans(pya.DVector(spine_x, exit_y))))
    terminals.append((row_index, spine_x, exit_y, "SUM", "down"))

    # FB: a Metal4 column under the right side of each column of plates, joined below the array
    down = pcell("via_stack", {"b_layer": "Metal4", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2})
    for column in range(columns):
        line_x = centre(column, 0)[0] + FEEDBACK_LINE
        top_row = max(row for place_column, row in places if place_column == column)
        box("Metal4", line_x - 0.15, exit_y - 0.15, line_x + 0.15, centre(column, top_row)[1] + 0.3)
        for row in range(top_row + 1):
            target.insert(pya.DCellInstArray(down.cell_index(), pya.DTrans(pya.DVector(line_x, centre(column, row)[1]))))
    first_x = centre(0, 0)[0] + FEEDBACK_LINE
    last_x = centre(columns - 1, 0)[0] + FEEDBACK_LINE
    box("Metal4", first_x - 0.15, exit_y - 0.15, last_x + 0.15, exit_y + 0.15)
    stack = pcell("via_stack", {"b_layer": "Metal2", "t_layer": "Metal4", "vn_columns": 2, "vn_rows": 2})
    target.insert(pya.DCellInstArray(stack.cell_index(), pya.DTrans(pya.DVector(last_x, exit_y))))
    terminals.append((row_index, last_x, exit_y, "FB", "down"))
    return pya.DBox(x, y, centre(columns - 1, 0)[0] + unit / 2 + 0.6, centre(0, rows - 1)[1] + unit / 2 + 0.6)


def place_unit(kind, well, unit, x, y):
    if unit.startswith("dummy"):
        _, length, width = unit.split(":")
        rail = "VSS" if kind == "n" else well
        return place_mos(kind, rail, rail, rail, float(width), float(length), 1, x, y)
    name, _, count = unit.partition(":")
    if name in resistors:
        return place_resistor(name, x, y)
    if name == "CF":
        return place_feedback(x, y)
    if name in capacitors:
        return place_capacitor(name, x, y)
    _, drain, gate, source, bulk, width, length, fingers = devices[name]
    expected = "VSS" if kind == "n" else well
    if bulk != expected:
        raise RuntimeError(f"{name}: bulk {bulk} placed in {expected}")
    fingers = int(count) if count else int(fingers)
    return place_mos(kind, drain, gate, source, float(width), float(length), fingers, x, y)


def place_row(kind, segments, y):
    x = 0.0
    boxes = []
    for well, units in segments:
        segment = []
        since_tap = TAP_PITCH
        for unit in units:
            if kind in "np" and since_tap >= TAP_PITCH:
                segment.append(place_tap(kind, well or "VSS", x, y))
                x += 1 + GAP
                since_tap = 0.0
            placed = place_unit(kind, well, unit, x, y)
            segment.append(placed)
            since_tap += placed.width() + GAP
            x = placed.right + GAP
        if kind in "np":
            segment.append(place_tap(kind, well or "VSS", x, y))
            x += 1 + GAP
        if kind == "p":
            left = min(b.left for b in segment) - 0.4
            right = max(b.right for b in segment) + 0.4
            height = max(b.top for b in segment) - y
            box("NWell", left, y - 0.4, right, y + height + 0.4)
            box("nBuLay", left, y - 0.4, right, y + height + 0.4)
        boxes.extend(segment)
        x += 4.4 - GAP if kind == "p" else 0.0
    return boxes


# every finger of every device placed once
placed = {}
for _, segments in ROWS:
    for _, units in segments:
        for unit in units:
            name, _, count = unit.partition(":")
            if name in devices:
                placed[name] = placed.get(name, 0) + int(count or devices[name][7])
for name, fields in devices.items():
    if placed.get(name) != int(fields[7]):
        raise RuntimeError(f"{name}: {placed.get(name, 0)} of {fields[7]} fingers placed")

# rows, each in its own cell, then stacked over the channels between them
TRACK = 0.8

# high-impedance nodes get an empty track on either side
SPACED = {"BSTA", "BSTB", "X", "Y", "C", "CZ", "SUM"}
rows = []
for row_index, (kind, segments) in enumerate(ROWS):
    target = layout.create_cell(f"row{row_index}")
    place_row(kind, segments, 0.0)
    rows.append(target)
target = top

offsets = []
tracks = {}
y = 0.0
for index, row in enumerate(rows):
    below = sorted({t[3] for t in terminals if t[0] == index and t[4] == "down"})
    above_previous = sorted({t[3] for t in terminals if t[0] == index - 1 and t[4] == "up"})
    start = y
    for key in [(index - 1, "up", net) for net in above_previous] + [(index, "down", net) for net in below]:
        spaced = key[2] in SPACED
        y += TRACK / 2 if spaced else 0.0
        tracks[key] = y
        y += TRACK * 1.5 if spaced else TRACK
    y = max(y + 0.6, start + 3.6) if index else y + 0.6
    bbox = row.dbbox()
    offsets.append(y - bbox.bottom)
    top.insert(pya.DCellInstArray(row.cell_index(), pya.DTrans(0, offsets[-1])))
    y = offsets[-1] + bbox.top + 0.6
for net in sorted({t[3] for t in terminals if t[0] == len(rows) - 1 and t[4] == "up"}):
    tracks[(len(rows) - 1, "up", net)] = y
    y += TRACK

# Metal2 from every terminal to its track
reach = {}
for index, x, yr, net, side in terminals:
    yt = tracks[(index, side, net)]
    ya = yr + offsets[index]
    box("Metal2", x - 0.145, ya, x + 0.145, yt + (0.145 if yt > ya else -0.145))
    square("Via2", x, yt, 0.19)
    reach.setdefault((index, side, net), []).append(x)

# Metal4 spines join the tracks of one net, each placed near the middle of its terminals
SPINE = 1.2
right = max(row.dbbox().right for row in rows)
spine = {}
spans = {}
for net in sorted({key[2] for key in tracks}):
    ys = [yt for key, yt in tracks.items() if key[2] == net]
    if len(ys) > 1:
        xs = [x for key, found in reach.items() if key[2] == net for x in found]
        spans[net] = (min(ys), max(ys), sum(xs) / len(xs))
for net in sorted(spans, key=lambda n: spans[n][2]):
    low, high, wanted = spans[net]
    for step in range(2000):
        x = round(round(wanted, 1) + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1), 2)
        if x < 0 or x > right:
            continue
        if all(abs(x - spine[other]) >= SPINE or high < spans[other][0] - 1 or low > spans[other][1] + 1
               for other in spine):
            spine[net] = x
            break
    else:
        raise RuntimeError(f"no room for the spine of {net}")
for key, yt in tracks.items():
    xs = reach[key] + ([spine[key[2]]] if key[2] in spine else [])
    box("Metal3", min(xs) - 0.145, yt - 0.145, max(max(xs), min(xs) + 0.4) + 0.145, yt + 0.145)
    if key[2] in spine:
        square("Via3", spine[key[2]], yt, 0.19)
for net, xs in spine.items():
    ys = [yt for key, yt in tracks.items() if key[2] == net]
    box("Metal4", xs - 0.145, min(ys) - 0.145, xs + 0.145, max(max(ys), min(ys) + 0.4) + 0.145)

# port labels
PORTS = "VDD VSS IREF PD VBASE SUM OUT FB RST BSTA BSTB VPB".split()
for net in PORTS:
    if net in spine:
        ys = max(yt for key, yt in tracks.items() if key[2] == net)
        box("Metal4.pin", spine[net] - 0.145, ys - 0.145, spine[net] + 0.145, ys + 0.145)
        top.shapes(layer["Metal4.text"]).insert(pya.DText(net, pya.DTrans(spine[net], ys)))
    else:
        key = next(key for key in tracks if key[2] == net)
        x = max(reach[key])
        box("Metal3.pin", x - 0.145, tracks[key] - 0.145, x + 0.145, tracks[key] + 0.145)
        top.shapes(layer["Metal3.text"]).insert(pya.DText(net, pya.DTrans(x, tracks[key])))

os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
