# ------------------------------------------------------------------------------
# tdc_line.py  Hand-placed layout of the LUZEM delay line
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Device sizes, as in the schematics (w and l in um)
# ------------------------------------------------------------------------------

# name     model   w      l      ng
DELAY_CELL = {
    "MP1": ("pmos", 3.00, 0.13, 1),
    "MN1": ("nmos", 2.00, 0.13, 1),
    "MP2": ("pmos", 3.00, 0.13, 1),
    "MN2": ("nmos", 2.00, 0.13, 1),
    "MIP": ("nmos", 0.30, 0.13, 1),
    "MIN": ("nmos", 0.30, 0.13, 1),
    "MRP": ("pmos", 0.15, 0.13, 1),
    "MRN": ("pmos", 0.15, 0.13, 1),
    "MXP": ("pmos", 0.15, 0.13, 1),
    "MXN": ("pmos", 0.15, 0.13, 1),
    "MT":  ("nmos", 0.50, 0.13, 1),
    "MKP": ("nmos", 0.15, 0.13, 1),
    "MKC": ("nmos", 0.50, 1.00, 1),
    "MTP": ("pmos", 4.00, 0.13, 1),
    "MUP": ("pmos", 0.50, 0.13, 1),
    "MUN": ("pmos", 0.50, 0.13, 1),
    "MLP": ("nmos", 0.30, 0.13, 1),
    "MLN": ("nmos", 0.30, 0.13, 1),
    "MHP": ("nmos", 0.50, 0.13, 1),
    "MHN": ("nmos", 0.50, 0.13, 1),
    "MFP": ("nmos", 0.15, 0.13, 1),
    "MFN": ("nmos", 0.15, 0.13, 1),
}

SEGMENT_GATE = {
    "MPH": ("pmos", 36.00, 0.13, 12),
    "MNF": ("nmos", 18.00, 0.13, 6),
}

TAP_BUFFER = {
    "MPA": ("pmos", 0.15, 0.13, 1),
    "MNA": ("nmos", 0.15, 0.13, 1),
    "MPH": ("pmos", 0.30, 0.13, 1),
    "MNH": ("nmos", 0.30, 0.13, 1),
    "MPY": ("pmos", 0.60, 0.13, 1),
    "MNY": ("nmos", 0.30, 0.13, 1),
}

# Fingers drawn where they differ from the schematic. Netgen merges the
# parallel fingers, so MTP is drawn as two 2 um fingers to fit its band.
DRAWN_FINGERS = {"MTP": 2}

# ------------------------------------------------------------------------------
# Line organisation
# ------------------------------------------------------------------------------

CELLS          = 75
FIRST_TAP_CELL = 2
TAPS           = 72
SEGMENT_SIZES  = [9, 9, 9, 8, 8, 8, 8, 8, 8]
SLICE_TAPS     = 9
PITCH          = 5.60
EDGE_GAP       = 0.15   # segment straps stop short of the cell edge

# ------------------------------------------------------------------------------
# Layers and rules (um)
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
}

SPACING = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "GatPoly": 0.18,
           "Via1": 0.22, "Via2": 0.22, "Cont": 0.18}

LINE_PITCH  = 0.50   # horizontal Metal2 net lines
LINE_HALF   = 0.10
VIA_HALF    = 0.095
LAND_X      = 0.105  # Metal1 landing under Via1 on a strip
LAND_Y      = 0.145
END         = 0.145  # line end beyond a via centre
MIN_LINE    = 0.75   # Metal2 and Metal3 minimum area at 0.2 um width
GATE_CLEAR  = 0.40   # first gate line from the Activ edge
SD_CLEAR    = 0.40   # first source or drain line from the strip end


def snap(value):
    return round(value * 200.0) / 200.0


# ------------------------------------------------------------------------------
# Kit PCells
# ------------------------------------------------------------------------------

def load_kit():
    base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
    os.environ.setdefault("KLAYOUT_PATH", base)
    for folder in ("python", "python/pycell4klayout-api/source/python"):
        path = os.path.join(base, folder)
        if path not in sys.path:
            sys.path.append(path)
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


def um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text + "u"


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

class Drawing:
    """Net-tagged shapes of one cell, with Metal2 lines gathered by net and y."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.shapes = {}
        self.lines = {}
        self.limits = (EDGE_GAP, PITCH - EDGE_GAP)

    def box(self, layer, net, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.shapes.setdefault((layer, net), []).append(box)

    def square(self, layer, net, x, y, half):
        self.box(layer, net, x - half, y - half, x + half, y + half)

    def via1(self, net, x, y):
        self.square("Via1", net, x, y, VIA_HALF)

    def via2(self, net, x, y):
        self.square("Via2", net, x, y, VIA_HALF)

    def point(self, net, x, y):
        self.lines.setdefault((net, snap(y)), []).append(x)

    def span(self, net, y, x0, x1):
        self.box("Metal2", net, x0, y - LINE_HALF, x1, y + LINE_HALF)

    def column(self, net, x, ys):
        """Metal3 riser with a Via2 at each y, onto lines drawn elsewhere."""
        low, high = min(ys), max(ys)
        if high - low < MIN_LINE - 2 * END:
            high = low + MIN_LINE - 2 * END
        self.box("Metal3", net, x - LINE_HALF, low - END, x + LINE_HALF, high + END)
        for y in ys:
            self.via2(net, x, y)

    def riser(self, net, x, ys):
        """Metal3 riser that also extends the Metal2 line of its net at each y."""
        self.column(net, x, ys)
        for y in ys:
            self.point(net, x, y)

    def pin(self, layer, net, x0, y0, x1, y1):
        self.box(layer, net, x0, y0, x1, y1)
        self.box(layer + ".pin", net, x0, y0, x1, y1)
        text = db.DText(net, db.DTrans(db.DVector(snap((x0 + x1) / 2), snap((y0 + y1) / 2))))
        text.size = 0.2
        self.cell.shapes(self.layout.layer(*LAYERS[layer + ".pin"])).insert(text)

    def finish(self):
        for (net, y), xs in self.lines.items():
            x0, x1 = min(xs) - END, max(xs) + END
            if x1 - x0 < MIN_LINE:
                middle = (x0 + x1) / 2
                x0, x1 = middle - MIN_LINE / 2, middle + MIN_LINE / 2
                if self.limits and x0 < self.limits[0]:
                    x0, x1 = self.limits[0], self.limits[0] + MIN_LINE
                if self.limits and x1 > self.limits[1]:
                    x0, x1 = self.limits[1] - MIN_LINE, self.limits[1]
            self.span(net, y, x0, x1)
        for (layer, net), boxes in self.shapes.items():
            shapes = self.cell.shapes(self.layout.layer(*LAYERS[layer]))
            region = db.Region()
            for box in boxes:
                region.insert(box.to_itype(self.layout.dbu))
            shapes.insert(region.merged())
        return self.cell

    def check(self):
        """Spacing between nets on the routing layers, before the kit's DRC."""
        dbu = self.layout.dbu
        problems = []
        for layer, space in SPACING.items():
            regions = {}
            for (shape_layer, net), boxes in self.shapes.items():
                if shape_layer == layer:
                    region = db.Region([box.to_itype(dbu) for box in boxes]).merged()
                    regions[net] = region
            nets = sorted(regions)
            grown = {net: regions[net].sized(int(round(space / dbu / 2)) - 1) for net in nets}
            for index, first in enumerate(nets):
                for second in nets[index + 1:]:
                    clash = grown[first] & grown[second]
                    if not clash.is_empty():
                        problems.append(f"{self.cell.name} {layer} {first}/{second} near "
                                        f"{clash.bbox().to_dtype(dbu)}")
        return problems


VARIANTS = {}


def pcell(layout, spec, fingers=None):
    """One kit MOS variant, created once per size."""
    model, width, length, ng = spec
    key = (model, width, length, fingers or ng)
    if key not in VARIANTS:
        params = {"w": um(width), "l": um(length), "ng": str(fingers or ng)}
        VARIANTS[key] = layout.create_cell(model, "SG13_dev", params)
    return VARIANTS[key]


def active_width(layout, spec, fingers=None):
    master = pcell(layout, spec, fingers)
    return db.Region(master.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).bbox().width() * layout.dbu


class Device:
    """One kit MOS PCell, its source and drain strips and its gate fingers."""

    def __init__(self, drawing, name, spec, x, y, fingers=None):
        self.drawing, self.name = drawing, name
        layout = drawing.layout
        master = pcell(layout, spec, fingers)
        trans = db.DCplxTrans(db.DVector(x, y))
        drawing.cell.insert(db.DCellInstArray(master.cell_index(), trans))

        def boxes(layer):
            found = []
            for shape in master.shapes(layout.layer(*LAYERS[layer])).each():
                if shape.is_box() or shape.is_polygon():
                    found.append(shape.dbbox().transformed(trans))
            return found

        strips = {}
        for box in boxes("Metal1"):
            strips[(box.left, box.right)] = strips.get((box.left, box.right), db.DBox()) + box
        self.strips = sorted(strips.values(), key=lambda box: box.left)
        fingers_found = {}
        for box in boxes("GatPoly"):
            fingers_found[(box.left, box.right)] = box
        self.fingers = sorted(fingers_found.values(), key=lambda box: box.left)
        active = db.DBox()
        for box in boxes("Activ"):
            active += box
        self.active = active

    @property
    def left(self):
        return self.active.left

    @property
    def right(self):
        return self.active.right

    def terminal(self, which):
        first = 0 if which == "S" else 1
        return self.strips[first::2]

    def sd(self, which, net, y):
        """Extend the strips of S or D in Metal1 to a Metal2 line at y."""
        for strip in self.terminal(which):
            x = (strip.left + strip.right) / 2
            self.drawing.box("Metal1", net, strip.left, min(strip.bottom, y), strip.right, max(strip.top, y))
            self.drawing.box("Metal1", net, x - LAND_X, y - LAND_Y, x + LAND_X, y + LAND_Y)
            self.drawing.via1(net, x, y)
            self.drawing.point(net, x, y)

    def gate(self, net, y, pad_x=None, line=True):
        """Run the gate fingers in poly to a contact pad on a Metal2 line at y."""
        d = self.drawing
        for finger in self.fingers:
            if y > finger.top:
                d.box("GatPoly", net, finger.left, finger.bottom, finger.right, y + 0.15)
            else:
                d.box("GatPoly", net, finger.left, y - 0.15, finger.right, finger.top)
        xs = [(finger.left + finger.right) / 2 for finger in self.fingers]
        if pad_x is not None:
            xs = [pad_x]
            side = self.fingers[0]
            d.box("GatPoly", net, min(pad_x, side.left), y - 0.15, max(pad_x, side.right), y + 0.15)
        left = min(min(xs) - 0.15, self.fingers[0].left)
        right = max(max(xs) + 0.15, self.fingers[-1].right)
        d.box("GatPoly", net, left, y - 0.15, right, y + 0.15)
        d.box("Metal1", net, min(xs) - 0.15, y - 0.16, max(xs) + 0.15, y + 0.16)
        for x in xs:
            d.square("Cont", net, x, y, 0.08)
            d.via1(net, x, y)
            if line:
                d.point(net, x, y)


def ptap(drawing, net, x, y, length=0.9):
    """Substrate tie centred on (x, y), contacts stacked along y."""
    d = drawing
    d.box("Activ", net, x - 0.15, y - length / 2, x + 0.15, y + length / 2)
    d.box("pSD", net, x - 0.20, y - length / 2 - 0.1, x + 0.20, y + length / 2 + 0.1)
    contact_ys(d, net, x, y, length)


def ntap(drawing, net, x, y, length=0.9):
    """Well tie centred on (x, y); the caller provides the NWell."""
    d = drawing
    d.box("Activ", net, x - 0.15, y - length / 2, x + 0.15, y + length / 2)
    d.box("NWell", net, x - 0.45, y - length / 2 - 0.3, x + 0.45, y + length / 2 + 0.3)
    contact_ys(d, net, x, y, length)


def contact_ys(d, net, x, y, length):
    count = max(1, int((length - 0.14 + 0.18) / 0.34))
    first = y - (count - 1) * 0.17
    for index in range(count):
        d.square("Cont", net, x, first + index * 0.34, 0.08)
    d.box("Metal1", net, x - 0.13, y - length / 2 + 0.02, x + 0.13, y + length / 2 - 0.02)


# ------------------------------------------------------------------------------
# Tap buffer
# ------------------------------------------------------------------------------

TAP_LINES = {
    "VSS": 0.30, "Y_N": 0.80, "M": 1.30, "X_N": 1.80,
    "HOLD": 2.90, "A": 3.40, "X": 3.90,
    "X_P": 5.30, "Y_P": 5.80, "VDD": 6.30,
}
TAP_HEIGHT  = 6.60
TAP_RISERS  = {"A": 1.20, "X": 2.80, "Y": 4.40}
TAP_NMOS_Y  = 2.20
TAP_PMOS_Y  = 4.30


def tap_buffer(layout):
    d = Drawing(layout, "tap_buffer")
    s = TAP_BUFFER
    lines = TAP_LINES
    columns = [0.40, 1.50, 2.60]

    # devices
    mnh = Device(d, "MNH", s["MNH"], columns[0], TAP_NMOS_Y)
    mna = Device(d, "MNA", s["MNA"], columns[1], TAP_NMOS_Y)
    mny = Device(d, "MNY", s["MNY"], columns[2], TAP_NMOS_Y)
    mph = Device(d, "MPH", s["MPH"], columns[0], TAP_PMOS_Y)
    mpa = Device(d, "MPA", s["MPA"], columns[1], TAP_PMOS_Y)
    mpy = Device(d, "MPY", s["MPY"], columns[2], TAP_PMOS_Y)

    # pull-down stack and output stage
    mnh.sd("S", "VSS", lines["VSS"])
    mnh.sd("D", "M", lines["M"])
    mna.sd("S", "M", lines["M"])
    mna.sd("D", "X", lines["X_N"])
    mny.sd("S", "VSS", lines["VSS"])
    mny.sd("D", "Y", lines["Y_N"])
    mph.sd("S", "VDD", lines["VDD"])
    mph.sd("D", "X", lines["X_P"])
    mpa.sd("S", "VDD", lines["VDD"])
    mpa.sd("D", "X", lines["X_P"])
    mpy.sd("S", "VDD", lines["VDD"])
    mpy.sd("D", "Y", lines["Y_P"])

    # gates
    for device in (mnh, mph):
        device.gate("HOLD", lines["HOLD"])
    for device in (mna, mpa):
        device.gate("A", lines["A"])
    for device in (mny, mpy):
        device.gate("X", lines["X"])

    # risers
    d.riser("X", TAP_RISERS["X"], [lines["X_N"], lines["X"], lines["X_P"]])
    d.riser("Y", TAP_RISERS["Y"], [lines["Y_N"], lines["Y_P"]])
    d.point("A", TAP_RISERS["A"], lines["A"])

    # rails across the pitch
    for net in ("VSS", "HOLD", "VDD"):
        d.span(net, lines[net], 0.0, PITCH)

    # ties and well
    ptap(d, "VSS", 4.60, 1.30)
    d.box("Metal1", "VSS", 4.47, lines["VSS"] - LAND_Y, 4.73, 1.30)
    d.via1("VSS", 4.60, lines["VSS"])
    ntap(d, "VDD", 4.60, 4.90)
    d.box("Metal1", "VDD", 4.47, 4.90, 4.73, lines["VDD"] + LAND_Y)
    d.via1("VDD", 4.60, lines["VDD"])
    d.box("NWell", "VDD", 0.0, TAP_PMOS_Y - 0.31, PITCH, TAP_HEIGHT)
    return d


# ------------------------------------------------------------------------------
# Delay cell
# ------------------------------------------------------------------------------

# The sampler is drawn as a left half and its mirror image about the cell
# centre, so the input pair and both latch sides are mirror-symmetric. The two
# inverters are translated, not mirrored, so both rails run exactly one pitch
# from a drain to the next gate and see the same wire.

CENTRE = PITCH / 2
MIRROR_NETS = {"OUT_P": "OUT_N", "IN_N": "IN_P", "DP": "DN", "SAMPLE_P": "SAMPLE_N"}
MIRROR_NETS.update({value: key for key, value in MIRROR_NETS.items()})
MIRROR_NAMES = {"MHP": "MHN", "MLP": "MLN", "MFP": "MFN", "MIP": "MIN",
                "MRP": "MRN", "MXP": "MXN", "MUP": "MUN"}

# risers (Metal3 columns) of the delay cell
# Output risers are kept away from the sampler outputs (kickback) and sit
# between a supply and a latch node on either side.
RISERS = {
    "VSS": 0.25, "OUT_P": 0.90, "RUN_LINK": 0.90, "DP": 1.60, "SAMPLE_P": 2.10,
    "RUN_B": 2.55, "K": 2.80, "RUN": 3.05, "SAMPLE_N": 3.50, "DN": 4.00, "OUT_N": 4.70,
    "VDD": 5.35,
}

VL_RISERS    = (1.35, 4.25)
VH_RISER     = 2.10
INVERTER_X   = 0.60
INVERTER_GAP = 0.80
RAIL_GAP     = 0.26   # break between two rail nets, the same on both rails
SEGMENT_NETS = ("RUN", "RUN_B", "VH", "VL")


def band_height(*names):
    """Tallest finger of a band; fingers under 0.3 um keep the 0.3 um contact heads."""
    heights = []
    for name in names:
        _, width, _, ng = DELAY_CELL[name]
        heights.append(width / DRAWN_FINGERS.get(name, ng))
    return max(0.30, max(heights))


def mirrored(net):
    return MIRROR_NETS.get(net, net)


class Bands:
    """Running y cursor: bands of devices with gate lines above and
    source and drain lines below."""

    def __init__(self, start):
        self.y = start

    def lines(self, count, first_gap=GATE_CLEAR):
        ys = [self.y + first_gap + LINE_PITCH * index for index in range(count)]
        self.y = ys[-1]
        return ys

    def band(self, height):
        bottom = self.y + SD_CLEAR
        self.y = bottom + height
        return bottom


class DelayCell:

    def __init__(self, layout):
        self.d = Drawing(layout, "delay_cell")
        self.y = {}

    def pair(self, name, x, y):
        """Place a left-half device and its mirror image."""
        d = self.d
        spec = DELAY_CELL[name]
        left = Device(d, name, spec, x, y)
        width = left.right - left.left
        right = Device(d, MIRROR_NAMES[name], DELAY_CELL[MIRROR_NAMES[name]],
                       2 * CENTRE - x - width, y)
        return left, right

    def connect(self, pair, term, net, y):
        left, right = pair
        swap = {"S": "D", "D": "S"}
        if term == "G":
            left.gate(net, y)
            right.gate(mirrored(net), y)
        else:
            left.sd(term, net, y)
            right.sd(swap[term], mirrored(net), y)

    def full(self, net, y):
        if net in SEGMENT_NETS:
            self.d.span(net, y, EDGE_GAP, PITCH - EDGE_GAP)
        else:
            self.d.span(net, y, 0.0, PITCH)

    def build(self):
        d = self.d
        s = DELAY_CELL
        y = self.y
        bands = Bands(0.0)

        # C0: second stage outputs
        y["c0_vss"], y["c0_sample"] = bands.lines(2, first_gap=0.30)
        b1 = bands.band(band_height("MHP", "MLP"))
        mh = self.pair("MHP", 0.30, b1)
        ml = self.pair("MLP", 1.50, b1)
        self.connect(mh, "S", "VSS", y["c0_vss"])
        self.connect(ml, "S", "VSS", y["c0_vss"])
        self.connect(mh, "D", "SAMPLE_P", y["c0_sample"])
        self.connect(ml, "D", "SAMPLE_P", y["c0_sample"])
        self.full("VSS", y["c0_vss"])
        ptap(d, "VSS", CENTRE, b1 + 0.25, length=0.5)
        d.box("Metal1", "VSS", CENTRE - 0.13, y["c0_vss"] - LAND_Y, CENTRE + 0.13, b1 + 0.25)
        d.via1("VSS", CENTRE, y["c0_vss"])

        # C1: B1 gates, B2 sources and drains
        # The spare slots keep both cross-coupled lines one pitch from every rail.
        y["c1_d"], y["c1_sn"], y["c1_sp"], _, y["c1_run"], y["c1_k"] = bands.lines(6)
        self.connect(mh, "G", "DP", y["c1_d"])
        ml[0].gate("SAMPLE_N", y["c1_sn"])
        ml[1].gate("SAMPLE_P", y["c1_sp"])
        b2 = bands.band(band_height("MFP", "MKC"))
        mf = self.pair("MFP", 0.30, b2)
        mkc = Device(d, "MKC", s["MKC"], CENTRE - active_width(d.layout, s["MKC"]) / 2, b2)
        # MFP and MFN pull the losing first-stage node to RUN, which is at VSS
        # once stopped and lets go of it when RUN rises for the next flush.
        self.connect(mf, "S", "RUN", y["c1_run"])
        self.connect(mf, "D", "DP", y["c1_k"])
        mkc.sd("S", "K", y["c1_k"])
        mkc.sd("D", "K", y["c1_k"])
        self.full("RUN", y["c1_run"])

        # C2: B2 gates, B3 sources and drains
        y["c2_s"], y["c2_run"], y["c2_vss"], y["c2_t"], y["c2_d"] = bands.lines(5)
        self.connect(mf, "G", "SAMPLE_P", y["c2_s"])
        mkc.gate("RUN", y["c2_run"])
        self.full("RUN", y["c2_run"])
        b3 = bands.band(band_height("MIP", "MKP", "MT"))
        mi = self.pair("MIP", 0.30, b3)
        mkp = Device(d, "MKP", s["MKP"], 1.60, b3)
        mt = Device(d, "MT", s["MT"], 2.70, b3)
        self.connect(mi, "S", "T", y["c2_t"])
        self.connect(mi, "D", "DP", y["c2_d"])
        mkp.sd("S", "VSS", y["c2_vss"])
        mkp.sd("D", "K", y["c2_d"])
        mt.sd("S", "K", y["c2_d"])
        mt.sd("D", "T", y["c2_t"])
        self.full("VSS", y["c2_vss"])

        # C3: B3 gates, B4 sources and drains
        y["c3_run"], y["c3_out"], y["c3_run_b"], y["c3_vdd"], y["c3_d"] = bands.lines(5)
        self.connect(mi, "G", "OUT_P", y["c3_out"])
        mkp.gate("RUN", y["c3_run"])
        mt.gate("RUN_B", y["c3_run_b"])
        self.full("RUN", y["c3_run"])
        self.full("RUN_B", y["c3_run_b"])
        b4 = bands.band(band_height("MRP", "MXP"))
        mr = self.pair("MRP", 0.30, b4)
        mx = self.pair("MXP", 1.50, b4)
        self.connect(mr, "S", "VDD", y["c3_vdd"])
        self.connect(mx, "S", "VDD", y["c3_vdd"])
        self.connect(mr, "D", "DP", y["c3_d"])
        self.connect(mx, "D", "DP", y["c3_d"])
        self.full("VDD", y["c3_vdd"])
        # Close the pSD gap between neighbouring cells (pSD.b).
        d.box("pSD", "VDD", 0.0, b4 - 0.30, PITCH, b4 + 0.60)

        # C4: B4 gates, B5 sources and drains
        y["c4_run_b"], y["c4_dn"], y["c4_dp"], y["c4_vdd"], y["c4_s"], y["c4_sample"] = bands.lines(6)
        self.connect(mr, "G", "RUN_B", y["c4_run_b"])
        mx[0].gate("DN", y["c4_dn"])
        mx[1].gate("DP", y["c4_dp"])
        self.full("RUN_B", y["c4_run_b"])
        b5 = bands.band(band_height("MUP", "MTP"))
        mu = self.pair("MUP", 0.40, b5)
        fingers = DRAWN_FINGERS["MTP"]
        mtp = Device(d, "MTP", s["MTP"], CENTRE - active_width(d.layout, s["MTP"], fingers) / 2, b5,
                     fingers=fingers)
        self.connect(mu, "S", "S", y["c4_s"])
        self.connect(mu, "D", "SAMPLE_P", y["c4_sample"])
        mtp.sd("S", "VDD", y["c4_vdd"])
        mtp.sd("D", "S", y["c4_s"])
        self.full("VDD", y["c4_vdd"])
        for x in (1.675, PITCH - 1.675):
            ntap(d, "VDD", x, b5 + 0.60, length=0.9)
            d.box("Metal1", "VDD", x - 0.13, y["c4_vdd"] - LAND_Y, x + 0.13, b5 + 0.60)
            d.via1("VDD", x, y["c4_vdd"])
        d.box("NWell", "VDD", 0.0, b4 - 0.31, PITCH, b5 + band_height("MUP", "MTP") + 0.31)

        # C5: B5 gates
        y["c5_sp"], y["c5_sn"], _, y["c5_run"] = bands.lines(4)
        mu[0].gate("SAMPLE_N", y["c5_sn"])
        mu[1].gate("SAMPLE_P", y["c5_sp"])
        mtp.gate("RUN", y["c5_run"])
        self.full("RUN", y["c5_run"])

        # inverters
        self.inverters(bands.y + 0.40)

        # risers
        d.riser("VSS", RISERS["VSS"], [y["c0_vss"], y["c2_vss"], y["top_vss"]])
        d.riser("DP", RISERS["DP"], [y["c1_d"], y["c1_k"], y["c2_d"], y["c3_d"], y["c4_dp"]])
        d.riser("DN", RISERS["DN"], [y["c1_d"], y["c1_k"], y["c2_d"], y["c3_d"], y["c4_dn"]])
        d.riser("SAMPLE_P", RISERS["SAMPLE_P"],
                [y["c0_sample"], y["c1_sp"], y["c2_s"], y["c4_sample"], y["c5_sp"]])
        d.riser("SAMPLE_N", RISERS["SAMPLE_N"],
                [y["c0_sample"], y["c1_sn"], y["c2_s"], y["c4_sample"], y["c5_sn"]])
        d.riser("K", RISERS["K"], [y["c1_k"], y["c2_d"]])

        # Stubs that give each member of the mirrored riser pairs the same length
        d.box("Metal3", "SAMPLE_P", RISERS["SAMPLE_P"] - LINE_HALF, y["c5_sp"],
              RISERS["SAMPLE_P"] + LINE_HALF, y["c5_sn"] + END)
        d.box("Metal3", "RUN_B", RISERS["RUN_B"] - LINE_HALF, y["c3_run"] - END,
              RISERS["RUN_B"] + LINE_HALF, y["c3_run_b"])
        d.riser("RUN", RISERS["RUN"], [y["c3_run"], y["c5_run"], y["top_run"]])
        d.riser("RUN", RISERS["RUN_LINK"], [y["c1_run"], y["c2_run"], y["c3_run"]])
        d.riser("RUN_B", RISERS["RUN_B"], [y["c3_run_b"], y["c4_run_b"], y["top_run_b"]])
        d.riser("VDD", RISERS["VDD"], [y["c3_vdd"], y["c4_vdd"], y["top_vdd"]])
        d.box("Metal3", "VDD", RISERS["VDD"] - LINE_HALF, 0.0, RISERS["VDD"] + LINE_HALF, y["c3_vdd"])

        # sampler output stubs for the buffers below
        for net in ("SAMPLE_P", "SAMPLE_N"):
            d.box("Metal3", net, RISERS[net] - LINE_HALF, y["c0_sample"] - MIN_LINE + END,
                  RISERS[net] + LINE_HALF, y["c0_sample"] + END)
        self.height = y["top_run"] + 0.30
        return d

    def inverters(self, bottom):
        d = self.d
        s = DELAY_CELL
        y = self.y
        top_nmos = bottom + s["MN1"][1]
        pmos_y = top_nmos + INVERTER_GAP
        y["vl"] = bottom + 0.60
        y["rail_b"] = top_nmos - 0.10
        y["gate"] = top_nmos + INVERTER_GAP / 2
        y["rail_a"] = y["gate"] + 0.50
        y["vh"] = pmos_y + max(0.50, s["MP1"][1] - 1.00)
        top_pmos = pmos_y + s["MP1"][1]
        top_lines = ["top_vdd", "top_vss", "top_vl", "top_vh", "top_run_b", "top_run"]
        for index, key in enumerate(top_lines):
            y[key] = top_pmos + 0.40 + LINE_PITCH * index

        # one inverter per rail: (output, input, rail y, pmos, nmos)
        sides = [("OUT_P", "IN_N", y["rail_a"], "MP2", "MN2", INVERTER_X),
                 ("OUT_N", "IN_P", y["rail_b"], "MP1", "MN1", INVERTER_X + CENTRE)]
        for output, data_in, rail, pmos_name, nmos_name, x in sides:
            nmos = Device(d, nmos_name, s[nmos_name], x, bottom)
            pmos = Device(d, pmos_name, s[pmos_name], x, pmos_y)
            nmos.sd("S", "VL", y["vl"])
            pmos.sd("S", "VH", y["vh"])
            drain = nmos.terminal("D")[0]
            d.box("Metal1", output, drain.left, drain.bottom, drain.right, pmos_y + 0.20)
            nmos.sd("D", output, rail)
            finger = nmos.fingers[0]
            pad_x = x - 0.25
            d.box("GatPoly", data_in, finger.left, top_nmos, finger.right, pmos_y)
            nmos.gate(data_in, y["gate"], pad_x=pad_x, line=False)
            jog_end = y["gate"] + (END if rail < y["gate"] else -END)
            d.box("Metal2", data_in, pad_x - LINE_HALF, min(jog_end, rail - LINE_HALF),
                  pad_x + LINE_HALF, max(jog_end, rail + LINE_HALF))
            d.span(data_in, rail, 0.0, pad_x + END)
            d.span(output, rail, pad_x + END + RAIL_GAP, PITCH)
            tap = RISERS[output]
            d.point(output, tap, rail)
        d.riser("OUT_P", RISERS["OUT_P"], [y["c3_out"], y["rail_a"]])
        d.riser("OUT_N", RISERS["OUT_N"], [y["c3_out"], y["rail_b"]])
        # Extend the OUT_N riser by the rail spacing to load both rails alike.
        d.box("Metal3", "OUT_N", RISERS["OUT_N"] - LINE_HALF, y["rail_b"],
              RISERS["OUT_N"] + LINE_HALF, y["rail_a"] + END)

        for net in ("VL", "VH"):
            self.full(net, y[net.lower()])
        for net in ("VL", "VH", "VDD", "VSS", "RUN_B", "RUN"):
            self.full(net, y["top_" + net.lower()])

        # Gated rails up to the top straps, in every cell alike. VL rises on
        # both sides so that the two output risers have the same neighbour.
        for x in VL_RISERS:
            d.riser("VL", x, [y["vl"], y["top_vl"]])
        d.riser("VH", VH_RISER, [y["vh"], y["top_vh"]])

        # well tie between the two pmos
        ntap(d, "VDD", 2.50, pmos_y + 1.00, length=0.9)
        d.box("Metal1", "VDD", 2.50 - 0.13, pmos_y + 1.00, 2.50 + 0.13, y["top_vdd"] + LAND_Y)
        d.via1("VDD", 2.50, y["top_vdd"])
        d.box("NWell", "VDD", 0.0, pmos_y - 0.31, PITCH, top_pmos + 0.31)


def delay_cell(layout):
    cell = DelayCell(layout)
    drawing = cell.build()
    drawing.height = cell.height
    drawing.ys = cell.y
    return drawing


# ------------------------------------------------------------------------------
# Segment gate
# ------------------------------------------------------------------------------

GATE_WIDTH  = 2 * PITCH
GATE_LINES  = {"VSS": 1.30, "VL": 2.70, "RUN": 3.90, "RUN_B": 4.50, "VDD": 5.80, "VH": 7.20}
GATE_NMOS_Y = 0.50
GATE_PMOS_Y = 4.90
GATE_HEIGHT = 8.60


def segment_gate(layout):
    d = Drawing(layout, "segment_gate")
    d.limits = (0.0, GATE_WIDTH)
    s = SEGMENT_GATE
    lines = GATE_LINES
    centre = GATE_WIDTH / 2

    pmos = Device(d, "MPH", s["MPH"], centre - active_width(layout, s["MPH"]) / 2, GATE_PMOS_Y)
    nmos = Device(d, "MNF", s["MNF"], centre - active_width(layout, s["MNF"]) / 2, GATE_NMOS_Y)

    nmos.sd("S", "VSS", lines["VSS"])
    nmos.sd("D", "VL", lines["VL"])
    nmos.gate("RUN", lines["RUN"])
    pmos.sd("S", "VDD", lines["VDD"])
    pmos.sd("D", "VH", lines["VH"])
    pmos.gate("RUN_B", lines["RUN_B"])
    for net, y in lines.items():
        d.span(net, y, 0.0, GATE_WIDTH)

    # ties and well
    tie_x = nmos.right + 0.60
    ptap(d, "VSS", tie_x, lines["VSS"], length=0.9)
    d.via1("VSS", tie_x, lines["VSS"])
    tie_x = pmos.right + 0.60
    ntap(d, "VDD", tie_x, lines["VDD"], length=0.9)
    d.via1("VDD", tie_x, lines["VDD"])
    d.box("NWell", "VDD", 0.0, GATE_PMOS_Y - 0.31, GATE_WIDTH, GATE_HEIGHT)
    return d


def segment_gate_leaf(layout):
    core = segment_gate(layout)
    problems = core.check()
    core.finish()
    core.cell.name = "segment_gate_core"
    pins = [(net, "Metal2", 0.3, y) for net, y in GATE_LINES.items()]
    return labelled_leaf(layout, core, "segment_gate", pins), problems


# ------------------------------------------------------------------------------
# Tap pair: the read buffer (xtap) below the balance buffer (xbal)
# ------------------------------------------------------------------------------

TAP_PAIR_HEIGHT = 2 * TAP_HEIGHT
SAMPLE_RISERS   = {"SAMPLE_P": RISERS["SAMPLE_P"], "SAMPLE_N": RISERS["SAMPLE_N"]}
HOLD_RISER      = 1.20


def tap_pair(layout, buffer_cell, read, sample_y, sample_vss):
    """Two buffers under one delay cell; read names the sampler output of xtap."""
    other = "SAMPLE_N" if read == "SAMPLE_P" else "SAMPLE_P"
    d = Drawing(layout, f"tap_pair_{read.lower()}")
    for y in (0.0, TAP_HEIGHT):
        d.cell.insert(db.DCellInstArray(buffer_cell.cell_index(), db.DTrans(db.DVector(0.0, y))))
    lines = TAP_LINES
    top = TAP_PAIR_HEIGHT + sample_y

    # sampler outputs down to the buffer inputs
    # Both risers and both input lines are drawn at full length whichever
    # buffer they feed, so SAMPLE_P and SAMPLE_N carry the same wire.
    far = max(SAMPLE_RISERS.values()) + END
    for net, base in ((read, 0.0), (other, TAP_HEIGHT)):
        x = SAMPLE_RISERS[net]
        a_y = base + lines["A"]
        d.box("Metal2", net, TAP_RISERS["A"], a_y - LINE_HALF, far, a_y + LINE_HALF)
        d.box("Metal3", net, x - LINE_HALF, lines["A"] - END, x + LINE_HALF, top + END)
        d.via2(net, x, a_y)

    # hold, supplies and the tap output
    d.column("HOLD", HOLD_RISER, [lines["HOLD"], TAP_HEIGHT + lines["HOLD"]])
    d.column("VSS", RISERS["VSS"], [lines["VSS"], TAP_HEIGHT + lines["VSS"], TAP_PAIR_HEIGHT + sample_vss])
    d.column("VDD", RISERS["VDD"], [lines["VDD"], TAP_HEIGHT + lines["VDD"]])
    d.box("Metal3", "VDD", RISERS["VDD"] - LINE_HALF, lines["VDD"], RISERS["VDD"] + LINE_HALF,
          TAP_PAIR_HEIGHT + sample_vss)
    d.box("Metal3", "Y", TAP_RISERS["Y"] - LINE_HALF, 0.0, TAP_RISERS["Y"] + LINE_HALF, lines["Y_N"])
    return d


# ------------------------------------------------------------------------------
# Line and slice
# ------------------------------------------------------------------------------

# Columns of the leaf cell where the segment gate drops onto the top straps
GATE_DROPS = {"RUN_B": RISERS["RUN_B"], "VL": VL_RISERS[0], "VH": VH_RISER, "RUN": RISERS["RUN"],
              "VSS": RISERS["VSS"], "VDD": RISERS["VDD"]}
BRIDGED = {"c2_run": "RUN", "c3_run": "RUN", "c5_run": "RUN", "top_run": "RUN",
           "c3_run_b": "RUN_B", "c4_run_b": "RUN_B", "top_run_b": "RUN_B",
           "vh": "VH", "top_vh": "VH", "vl": "VL", "top_vl": "VL"}


def segments(sizes):
    start = 0
    for index, size in enumerate(sizes):
        yield index, start, size
        start += size


def build_row(layout, name, sizes, first_tap_cell, taps):
    cells = sum(sizes)
    core = delay_cell(layout)
    problems = core.check()
    core.finish()
    ys = core.ys
    buffer = tap_buffer(layout)
    problems += buffer.check()
    buffer.finish()
    pairs = {}
    for read in ("SAMPLE_P", "SAMPLE_N"):
        pair = tap_pair(layout, buffer.cell, read, ys["c0_sample"], ys["c0_vss"])
        problems += pair.check()
        pairs[read] = pair.finish()
    gate = segment_gate(layout)
    problems += gate.check()
    gate.finish()

    top = Drawing(layout, name)
    top.limits = None
    row_y = TAP_PAIR_HEIGHT
    row_top = row_y + core.height
    gate_y = row_top + 0.20

    # unit array: one row, no mirroring
    for column in range(cells):
        x = column * PITCH
        top.cell.insert(db.DCellInstArray(core.cell.cell_index(), db.DTrans(db.DVector(x, row_y))))
        tap = column - first_tap_cell
        if 0 <= tap < taps:
            read = "SAMPLE_P" if tap % 2 == 0 else "SAMPLE_N"
            top.cell.insert(db.DCellInstArray(pairs[read].cell_index(), db.DTrans(db.DVector(x, 0.0))))
            top.pin("Metal3", f"TAP{tap}", x + TAP_RISERS["Y"] - LINE_HALF, 0.0,
                    x + TAP_RISERS["Y"] + LINE_HALF, 0.20)

    # segment straps, gates at the leaf points
    for index, start, size in segments(sizes):
        for column in range(start + 1, start + size):
            x = column * PITCH
            for key, net in BRIDGED.items():
                top.box("Metal2", f"{net}{index}", x - 0.20, row_y + ys[key] - LINE_HALF,
                        x + 0.20, row_y + ys[key] + LINE_HALF)
        leaf = (start + size / 2) * PITCH
        top.cell.insert(db.DCellInstArray(gate.cell.cell_index(),
                                          db.DTrans(db.DVector(leaf - GATE_WIDTH / 2, gate_y))))
        leaf_x = int(start + size / 2) * PITCH
        for net, column_x in GATE_DROPS.items():
            x = leaf_x + column_x
            top.column(f"{net}{index}", x, [gate_y + GATE_LINES[net], row_y + ys["top_" + net.lower()]])
        for net in ("RUN", "RUN_B"):
            x = leaf_x + GATE_DROPS[net]
            label = f"{net}{index}"
            top.box("Metal3", label, x - LINE_HALF, gate_y + GATE_LINES[net], x + LINE_HALF, gate_y + GATE_HEIGHT)
            top.pin("Metal3", label, x - LINE_HALF, gate_y + GATE_HEIGHT - 0.20, x + LINE_HALF,
                    gate_y + GATE_HEIGHT)

    # ports at the row start and the hold input
    for net, key in (("CLK_N", "rail_a"), ("CLK_P", "rail_b"), ("VDD", "top_vdd"), ("VSS", "top_vss")):
        y = row_y + ys[key]
        top.pin("Metal2", net, 0.0, y - LINE_HALF, 0.20, y + LINE_HALF)
    x = first_tap_cell * PITCH + HOLD_RISER
    top.box("Metal3", "HOLD", x - LINE_HALF, 0.0, x + LINE_HALF, TAP_LINES["HOLD"] + END)
    top.via2("HOLD", x, TAP_LINES["HOLD"])
    problems += top.check()
    top.pin("Metal3", "HOLD", x - LINE_HALF, 0.0, x + LINE_HALF, 0.20)
    top.finish()
    return top.cell, problems


def tdc_line(layout):
    assert sum(SEGMENT_SIZES) == CELLS == FIRST_TAP_CELL + TAPS + 1
    return build_row(layout, "tdc_line", SEGMENT_SIZES, FIRST_TAP_CELL, TAPS)


def tdc_slice(layout):
    return build_row(layout, "tdc_slice", [FIRST_TAP_CELL + SLICE_TAPS], FIRST_TAP_CELL, SLICE_TAPS)


# ------------------------------------------------------------------------------
# Leaf tops for checking one cell alone
# ------------------------------------------------------------------------------

def labelled_leaf(layout, core, name, pins):
    top = layout.create_cell(name)
    top.insert(db.DCellInstArray(core.cell.cell_index(), db.DTrans()))
    labels = Drawing(layout, name + "_labels")
    for net, layer, x, y in pins:
        labels.pin(layer, net, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    labels.finish()
    top.insert(db.DCellInstArray(labels.cell.cell_index(), db.DTrans()))
    top.flatten(1, True)
    return top


def delay_cell_leaf(layout):
    core = delay_cell(layout)
    problems = core.check()
    core.finish()
    core.cell.name = "delay_cell_core"
    y = core.ys
    pins = [("IN_N", "Metal2", 0.15, y["rail_a"]), ("IN_P", "Metal2", 0.15, y["rail_b"]),
            ("OUT_P", "Metal2", PITCH - 0.15, y["rail_a"]), ("OUT_N", "Metal2", PITCH - 0.15, y["rail_b"]),
            ("RUN", "Metal2", CENTRE, y["top_run"]), ("RUN_B", "Metal2", CENTRE, y["top_run_b"]),
            ("VDD", "Metal2", CENTRE, y["top_vdd"]), ("VSS", "Metal2", CENTRE, y["top_vss"]),
            ("SAMPLE_P", "Metal2", 1.50, y["c0_sample"]), ("SAMPLE_N", "Metal2", 4.10, y["c0_sample"]),
            ("VH", "Metal2", CENTRE, y["vh"]), ("VL", "Metal2", CENTRE, y["vl"])]
    return labelled_leaf(layout, core, "delay_cell", pins), problems


def tap_buffer_leaf(layout):
    core = tap_buffer(layout)
    problems = core.check()
    core.finish()
    core.cell.name = "tap_buffer_core"
    lines = TAP_LINES
    pins = [("A", "Metal2", TAP_RISERS["A"], lines["A"]),
            ("HOLD", "Metal2", 0.3, lines["HOLD"]),
            ("Y", "Metal3", TAP_RISERS["Y"], lines["Y_N"]),
            ("VDD", "Metal2", 0.3, lines["VDD"]),
            ("VSS", "Metal2", 0.3, lines["VSS"])]
    return labelled_leaf(layout, core, "tap_buffer", pins), problems


# ------------------------------------------------------------------------------
# Schematic check
# ------------------------------------------------------------------------------

SCHEMATICS = {"delay_cell": DELAY_CELL, "segment_gate": SEGMENT_GATE, "tap_buffer": TAP_BUFFER}


def microns(text):
    scale = {"u": 1.0, "n": 1e-3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def schematic_differences(folder):
    """Sizes in the xschem netlists that differ from the tables above."""
    differences = []
    for cell, table in SCHEMATICS.items():
        path = os.path.join(folder, cell + ".spice")
        if not os.path.exists(path):
            differences.append(f"{path} missing (run make netlists)")
            continue
        found = {}
        for line in open(path):
            words = line.split()
            if not words or not words[0].upper().startswith("XM") or len(words) < 6:
                continue
            model = "pmos" if "pmos" in words[5] else "nmos"
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            found[words[0][1:]] = (model, round(microns(params["w"]), 4), round(microns(params["l"]), 4),
                                   int(params.get("ng", "1")))
        for name in sorted(set(found) | set(table)):
            drawn = table.get(name)
            if drawn is not None:
                drawn = (drawn[0], round(drawn[1], 4), round(drawn[2], 4), drawn[3])
            if found.get(name) != drawn:
                differences.append(f"{cell} {name}: schematic {found.get(name)}, drawn {drawn}")
    return differences


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

BUILDERS = {
    "tdc_line": tdc_line,
    "tdc_slice": tdc_slice,
    "delay_cell": delay_cell_leaf,
    "segment_gate": segment_gate_leaf,
    "tap_buffer": tap_buffer_leaf,
}


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "tdc_line"
    path = sys.argv[2] if len(sys.argv) > 2 else f"build/layout/{name}.gds"
    differences = schematic_differences("build/xschem")
    for difference in differences:
        print("schematic changed:", difference)
    if differences:
        return 1
    load_kit()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    VARIANTS.clear()
    top, problems = BUILDERS[name](layout)
    for problem in problems:
        print("spacing:", problem)
    layout.cleanup()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    print(f"{name}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um -> {path}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
