import os

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# layer, figure, wide line width, narrow line width, parallel run, rule space
SPACE_RULES = [
    ("Metal1", "m1_e", 0.5, 0.16, 3.0, 0.22),
    ("Metal1", "m1_f", 12.0, 12.0, 12.0, 0.6),
    ("Metal2", "m2_e", 0.5, 0.2, 3.0, 0.24),
    ("Metal2", "m2_f", 12.0, 12.0, 12.0, 0.6),
    ("Metal3", "m3_e", 0.5, 0.2, 3.0, 0.24),
    ("Metal3", "m3_f", 12.0, 12.0, 12.0, 0.6),
    ("Metal4", "m4_e", 0.5, 0.2, 3.0, 0.24),
    ("Metal4", "m4_f", 12.0, 12.0, 12.0, 0.6),
    ("Metal5", "m5_e", 0.5, 0.2, 3.0, 0.24),
    ("Metal5", "m5_f", 12.0, 12.0, 12.0, 0.6),
    ("TopMetal2", "tm2_br", 6.0, 6.0, 60.0, 5.0),
]

FIGURES = ["lu_b"] + [rule[1] for rule in SPACE_RULES]


class Case:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("case")
        self.name = name

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def tie(self, x, y):
        self.box("Activ", x, y, x + 1, y + 1)
        self.box("pSD", x - 0.03, y - 0.03, x + 1.03, y + 1.03)
        self.box("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)

    def lines(self, layer, x, y, wide, narrow, run, space):
        self.box(layer, x, y, x + wide, y + run)
        self.box(layer, x + wide + space, y, x + wide + space + narrow, y + run)

    def write(self, folder):
        path = os.path.join(folder, self.name + ".gds")
        self.layout.write(path)
        return path


def tie_group(case, x, y, diagonal, straight):
    # The diagonal N+ box lies 3-4-5 from the tie, so only a Euclidean distance gives its answer.
    case.tie(x, y)
    corner_x, corner_y = x + 1 + 0.6 * diagonal, y + 1 + 0.8 * diagonal
    case.box("Activ", corner_x - 3, corner_y - 3, corner_x, corner_y)
    case.box("Activ", x - straight, y, x - straight + 2, y + 1)


def clean(folder, swapped):
    """Every rule met, with two unequal margins a rule; the worst is the answer."""
    case = Case("clean_swapped" if swapped else "clean")
    tie_group(case, 0, 0, *((12.0, 15.0) if swapped else (15.0, 12.0)))

    # N+ in a well needs no substrate tie
    case.box("NWell", 60, 0, 63, 3)
    case.box("Activ", 61, 1, 62, 2)

    y = 40.0
    for layer, _, wide, narrow, run, space in SPACE_RULES:
        spaces = [space + 0.03, space + 0.08] if wide < 1 else [space + 0.05, space + 0.15]
        if swapped:
            spaces.reverse()
        x = 0.0
        for gap in spaces:
            case.lines(layer, x, y, wide, narrow, run, gap)
            x += wide + narrow + gap + 10.0
        y += run + 10.0

    # at the thresholds themselves: not wider than 0.39 um, and a run of exactly 1 um
    case.lines("Metal2", 100, 0, 0.39, 0.2, 3.0, 0.21)
    case.lines("Metal2", 100, 10, 0.5, 0.2, 1.0, 0.21)
    expected = {"lu_b": 5.0}
    for _, figure, wide, *_ in SPACE_RULES:
        expected[figure] = 0.03 if wide < 1 else 0.05
    return case.write(folder), expected


def failing(folder, figure):
    """One rule missed by 10 nm."""
    case = Case("fail_" + figure)
    if figure == "lu_b":
        case.tie(0, 0)
        case.box("Activ", 10, 0, 21.01, 1)
    else:
        layer, _, wide, narrow, run, space = next(rule for rule in SPACE_RULES if rule[1] == figure)
        case.lines(layer, 0, 0, wide, narrow, run, space - 0.01)
    return case.write(folder), {figure: -0.01}


def garbled(folder):
    path, _ = clean(folder, False)
    with open(path, "rb") as stream:
        data = stream.read()
    garbled_path = os.path.join(folder, "garbled.gds")
    with open(garbled_path, "wb") as stream:
        stream.write(data[: len(data) // 2])
    return garbled_path


def noise(folder):
    path = os.path.join(folder, "noise.gds")
    with open(path, "wb") as stream:
        stream.write(bytes((k * 37 + 11) % 256 for k in range(4096)))
    return path


def two_tops(folder):
    case = Case("two_tops")
    case.tie(0, 0)
    other = case.layout.create_cell("other")
    other.shapes(case.layout.layer(*LAYERS["Metal1"])).insert(db.DBox(0, 0, 1, 1))
    return case.write(folder)
