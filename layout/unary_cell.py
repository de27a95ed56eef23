import pya

GATPOLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# tile of one unit with its select pair, in um from the select pair's lower left corner
PITCH_X, PITCH_Y = 2.70, 6.40
UNIT_X, UNIT_Y = 1.02, 0.27
ON_Y = 1.54
COLUMNS, ROWS = 7, 6

# row tracks on Metal2, tile-relative
TRACK = {"dump": 0.50, "vdda": 1.27, "cascode_source": 2.04, "on_fixed": 3.25, "on_select": 3.85,
         "vbu": -0.75, "off_fixed": -1.35, "off_select": -1.95}

# Metal3 trunks
TRUNK = {"VDDA": -3.40, "vbu": -2.60, "DUMP": -1.80, "cascode_source": -1.00,
         "cascode_drain": 19.90, "VSSA": 20.70, "VDDA_right": 21.50}
LEFT_EDGE, RIGHT_EDGE = -5.20, 23.30

# spares in the 4 x 5 array, (row, column) from the lower left; 0 to 3 and 4 to 7 each centre on the array
SPARES = {(0, 1): 0, (3, 3): 1, (1, 0): 2, (2, 4): 3, (0, 3): 4, (3, 1): 5, (1, 4): 6, (2, 0): 7}

CASCODE_AT = (3.86, -3.00)
SWITCHES_AT = {"park": (0.60, -8.50), "data_p": (4.60, -8.50), "data_n": (8.60, -8.50), "test": (12.60, -8.50)}
SWITCH_NETS = {"data_p": ("gp", "IOUTP"), "data_n": ("gn", "IOUTN"), "park": ("prkb", "DUMP"), "test": ("tstb", "IOUT_TEST")}


class Drawing:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.devices = {}

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABEL[layer])).insert(pya.DText(text, x, y))

    def device(self, x, y, w, l, fingers=1):
        key = (w, l, fingers)
        if key not in self.devices:
            self.devices[key] = self.layout.create_cell("pmos", "SG13_dev", {"w": w, "l": l, "ng": str(fingers)})
        self.top.insert(pya.DCellInstArray(self.devices[key].cell_index(), pya.DTrans(x, y)))

    def via1(self, x, y):
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.box(METAL2, x - 0.145, y - 0.10, x + 0.145, y + 0.10)

    def via2(self, x, y):
        self.box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL2, x - 0.145, y - 0.10, x + 0.145, y + 0.10)
        self.box(METAL3, x - 0.10, y - 0.145, x + 0.10, y + 0.145)

    def track(self, y, x1, x2):
        self.box(METAL2, x1, y - 0.15, x2, y + 0.15)

    def gate_contact(self, x1, x2, y):
        count = max(1, int((x2 - x1 + 0.18) / 0.38))
        span = count * 0.16 + (count - 1) * 0.22
        start = (x1 + x2 - span) / 2
        for n in range(count):
            left = start + n * 0.38
            self.box(CONT, left, y - 0.08, left + 0.16, y + 0.08)
        self.box(METAL1, start - 0.05, y - 0.08, start + span + 0.05, y + 0.08)


def strip(x0, index, l):
    return x0 + 0.15 + index * (l + 0.38)


def unit(drawing, x, y):
    drawing.device(x + UNIT_X, y + UNIT_Y, "2u", "0.7u")
    drawing.box(GATPOLY, x + UNIT_X + 0.34, y - 0.13, x + UNIT_X + 1.04, y + UNIT_Y)
    drawing.gate_contact(x + UNIT_X + 0.37, x + UNIT_X + 1.01, y + 0.02)


def dummy(drawing, x, y):
    unit(drawing, x, y)
    left, right = x + UNIT_X + 0.07, x + UNIT_X + 1.31
    drawing.box(METAL1, left, y - 0.06, right, y + 0.10)
    drawing.box(METAL1, left, y - 0.06, left + 0.16, y + UNIT_Y)
    drawing.box(METAL1, right - 0.16, y - 0.06, right, y + UNIT_Y)
    drawing.via1(x + UNIT_X + 1.23, y + TRACK["vdda"])


def tile(drawing, x, y, spare):
    unit(drawing, x, y)
    drawing.device(x, y, "1u", "0.13u")
    drawing.device(x, y + ON_Y, "1u", "0.13u")

    # unit drain to both select sources
    drawing.box(METAL1, x + 0.58, y + UNIT_Y, x + UNIT_X + 0.23, y + UNIT_Y + 2.0)

    # select gates: off below, on above
    drawing.box(GATPOLY, x + 0.255, y - 0.43, x + 0.555, y - 0.13)
    drawing.gate_contact(x + 0.255, x + 0.555, y - 0.28)
    drawing.box(GATPOLY, x + 0.255, y + ON_Y + 1.13, x + 0.555, y + ON_Y + 1.43)
    drawing.gate_contact(x + 0.255, x + 0.555, y + ON_Y + 1.28)
    off = TRACK["off_fixed" if spare is None else "off_select"]
    on = TRACK["on_fixed" if spare is None else "on_select"]
    drawing.box(METAL1, x + 0.30, y - 0.28, x + 0.51, y + off)
    drawing.via1(x + 0.405, y + off)
    drawing.box(METAL1, x + 0.30, y + ON_Y + 1.28, x + 0.51, y + on)
    drawing.via1(x + 0.405, y + on)

    # unit gate down to vbu
    drawing.box(METAL1, x + UNIT_X + 0.59, y + 0.02, x + UNIT_X + 0.80, y + TRACK["vbu"])
    drawing.via1(x + UNIT_X + 0.695, y + TRACK["vbu"])

    drawing.via1(x + 0.15, y + TRACK["dump"])
    drawing.via1(x + 0.15, y + TRACK["cascode_source"])
    drawing.via1(x + UNIT_X + 1.23, y + TRACK["vdda"])


def fingers(drawing, x, y, w, l, count):
    # gate bar and pad below on the left, sources wired below, drains above
    width = w / count
    drawing.device(x, y, f"{w:g}u", f"{l:g}u", count)
    last = x + 0.34 + l + (count - 1) * (l + 0.38)
    drawing.box(GATPOLY, x - 0.47, y - 0.40, last, y - 0.17)
    drawing.box(GATPOLY, x - 0.47, y - 0.47, x - 0.17, y - 0.17)
    drawing.box(CONT, x - 0.40, y - 0.40, x - 0.24, y - 0.24)
    drawing.box(METAL1, x - 0.55, y - 0.60, x - 0.17, y - 0.20)
    for index in range(count + 1):
        centre = strip(x, index, l)
        if index % 2 == 0:
            drawing.box(METAL1, centre - 0.08, y - 1.0, centre + 0.08, y)
            drawing.via1(centre, y - 0.85)
        else:
            drawing.box(METAL1, centre - 0.08, y + width, centre + 0.08, y + width + 1.0)
            drawing.via1(centre, y + width + 0.85)
    return (x - 0.36, y - 0.40), (strip(x, 0, l), strip(x, count, l), y - 0.85), (strip(x, 1, l), strip(x, count - 1, l), y + width + 0.85)


def ntap(drawing, x, y):
    cell = drawing.layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
    drawing.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - 0.5, y - 0.5)))
    drawing.via1(x, y)
    drawing.via2(x, y)
    drawing.box(METAL2, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def build(path):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("unary_cell")
    drawing = Drawing(layout, top)
    joints = {name: [] for name in TRUNK}
    width = COLUMNS * PITCH_X

    # unit array in its dummy ring
    fixed = 0
    for row in range(ROWS):
        y = row * PITCH_Y
        for column in range(COLUMNS):
            x = column * PITCH_X
            inner = 0 < row < ROWS - 1 and 0 < column < COLUMNS - 1
            if not inner:
                dummy(drawing, x, y)
                continue
            spare = SPARES.get((row - 1, column - 1))
            tile(drawing, x, y, spare)
            if spare is None:
                fixed += 1
                if fixed == 1:
                    drawing.label(METAL1, "drain1", x + UNIT_X + 0.15, y + UNIT_Y + 1.0)
                continue
            edge = LEFT_EDGE if column < COLUMNS // 2 else RIGHT_EDGE
            for name, track in ((f"selb{spare}", "on_select"), (f"sel{spare}", "off_select")):
                drawing.track(y + TRACK[track], min(edge, x + 0.2), max(edge, x + 0.6))
                drawing.label(METAL2, name, edge + (0.2 if edge < 0 else -0.2), y + TRACK[track])

        drawing.track(y + TRACK["vdda"], TRUNK["VDDA"] - 0.3, TRUNK["VDDA_right"] + 0.3)
        for side in ("VDDA", "VDDA_right"):
            ntap(drawing, TRUNK[side], y + TRACK["vdda"])
            joints[side].append(y + TRACK["vdda"])
        if 0 < row < ROWS - 1:
            for track, trunk in (("dump", "DUMP"), ("cascode_source", "cascode_source"), ("vbu", "vbu"), ("off_fixed", "VDDA")):
                drawing.track(y + TRACK[track], TRUNK[trunk] - 0.3, width)
                joints[trunk].append(y + TRACK[track])
            drawing.track(y + TRACK["on_fixed"], 0, TRUNK["VSSA"] + 0.3)
            joints["VSSA"].append(y + TRACK["on_fixed"])

    # cascode in fingers of 1 um, the geometry of the bias's vbc diode
    gate, sources, drains = fingers(drawing, *CASCODE_AT, 1.0 * 16, 0.3, 16)
    drawing.label(METAL1, "vbc", *gate)
    drawing.track(sources[2], TRUNK["cascode_source"] - 0.3, sources[1] + 0.2)
    joints["cascode_source"].append(sources[2])
    drawing.track(drains[2], drains[0] - 0.2, TRUNK["cascode_drain"] + 0.3)
    joints["cascode_drain"].append(drains[2])

    # Switch quad in one row, 4 fingers of 2 um each: each finger is a device of its own in the extracted
    # netlist, and 16 fingers of 0.5 um made 64 of the cell's 162 devices.
    for name, (x, y) in SWITCHES_AT.items():
        gate_net, output = SWITCH_NETS[name]
        gate, sources, drains = fingers(drawing, x, y, 0.5 * 16, 0.13, 4)
        drawing.label(METAL1, gate_net, *gate)
        drawing.track(sources[2], sources[0] - 0.2, TRUNK["cascode_drain"] + 0.3)
        if name in ("data_p", "park"):
            joints["cascode_drain"].append(sources[2])
        if output == "DUMP":
            drawing.track(drains[2], TRUNK["DUMP"] - 0.3, drains[1] + 0.2)
            joints["DUMP"].append(drains[2])
        else:
            drawing.track(drains[2], drains[0] - 0.2, drains[1] + 0.2)
            drawing.label(METAL2, output, (drains[0] + drains[1]) / 2, drains[2])

    # well taps below the switches
    bottom_tap = -10.0
    for side in ("VDDA", "VDDA_right"):
        ntap(drawing, TRUNK[side], bottom_tap)
        joints[side].append(bottom_tap)

    # trunks
    for name, x in TRUNK.items():
        low, high = min(joints[name]), max(joints[name])
        drawing.box(METAL3, x - 0.25, low - 0.3, x + 0.25, high + 0.3)
        for y in joints[name]:
            drawing.via2(x, y)
        drawing.label(METAL3, name.removesuffix("_right"), x, (low + high) / 2)

    # One well under everything. Its edge stays 1.8 um from each tap's centre, so that the tap's
    # buried layer lies inside the one that the deck derives from the well (NBL.a).
    top_tap = (ROWS - 1) * PITCH_Y + TRACK["vdda"]
    drawing.box(NWELL, LEFT_EDGE, bottom_tap - 1.8, RIGHT_EDGE, top_tap + 1.8)

    layout.write(path)


# klayout -zz -r layout/unary_cell.py -rd output=FILE.gds
build(output)
