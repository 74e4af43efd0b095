# summing_stage layout from the SG13_dev PCells: klayout -zz -r layout/summing_stage.py
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import matching  # noqa: E402
from matching import DEVICE_PROPERTY, device_areas  # noqa: E402,F401
from drawing import Drawing, snap  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "summing_stage.gds"

ACTIV, POLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (
    (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0))
NWELL, THICK_OXIDE = (31, 0), (44, 0)
METAL1_TEXT, METAL2_TEXT = (8, 25), (10, 25)

LIMIT_UM = 0.1

# S/D spaces as the HV PCells draw them, between fingers and at the active's ends
SD_INNER, SD_END = 0.38, 0.34
GROUP_GAP = 1.0


def active_width(fingers, length):
    return fingers * length + (fingers - 1) * SD_INNER + 2 * SD_END


# Sink rows. A unit is one row from its own tie strip up to the next one:
# tie 0..1, 36 um fingers 1.5..37.5, gate bar and VBN line above. 36 um
# leaves every N+ point within 18.9 um of a tie (LU.b, 20 um), and the next
# finger that divides 8640 um on the grid, 38.4 um, would not. The lower half
# is the mirror image of the upper one.
SINK_W, SINK_L, SINK_GROUP, END_DUMMY = 36.0, 2.8, 20, 2
UNIT = 38.8
SINK_ACTIVE = 1.5
SINK_STRAPS = (6.0, 15.0, 24.0, 33.0)
SINK_BAR = (37.65, 38.25)
SINK_GATE = (37.8, 38.5)

# Rows from the centre out. ABBA rows put XMSA at the row ends, BAAB rows
# XMSB, and the lower half starts with BAAB so that each sink gets the same
# second moments.
SINKS = {"ABBA": dict(a="XMSA", b="XMSB", straps=("SA", "XA", "XB", "SB")),
         "BAAB": dict(a="XMSB", b="XMSA", straps=("SB", "XB", "XA", "SA"))}
SINK_NETS = {"XMSA": ("SA", "XA"), "XMSB": ("SB", "XB")}
UPPER_SINK_ROWS = ("ABBA", "BAAB", "ABBA", "dummy")
LOWER_SINK_ROWS = ("BAAB", "ABBA", "BAAB", "dummy")

# Degeneration: 8 bars of 4 um for each 32 um resistor, in two rows of the
# same orientation around the mirror. The top head of a bar is its sink's
# source, the bottom head VSS.
BAR_W, BAR_L, BAR_PITCH = 4.0, 30.6, 5.2
UPPER_BARS = ("dummy", "XRSA", "XRSB", "XRSB", "XRSA", "XRSA", "XRSB", "XRSB", "XRSA", "dummy")
LOWER_BARS = ("dummy", "XRSB", "XRSA", "XRSA", "XRSB", "XRSB", "XRSA", "XRSA", "XRSB", "dummy")
RESISTOR_NET = {"XRSA": "SA", "XRSB": "SB"}
BAR_BODY = 2.8  # above the band's own tie strip
BAR_LINES = {"SA": (34.6, 35.2), "SB": (35.7, 36.3)}
RESISTOR_BAND = 37.3

# Centre rows: mirror at y = 0 between the NMOS cascodes above and the
# floor's TF pair below, both bands 25.5 um high
MIRROR_ACTIVE = -10.0
CASCODE_BAND = (16.0, 41.5)
FLOOR_BAND = (-41.5, -16.0)
RESISTOR_BOTTOM = 43.0

# Channel tracks in Metal3, 1 um wide on a 2 um pitch, listed from the array
# outward. XA (XB on the right) sits between the inner tracks, which the centre
# rows reach, and the outer ones, which the small devices reach, so no Metal2
# of one kind crosses Metal2 of the other. Both sides hold the same number of
# tracks so that XA and XB cross the same metal.
INNER = {-1: ("NF2", "NF1", "TF", "VBD", "XF", "VBPC", "VDD", "VBNC", "Y", "VBN", "SA"),
         1: ("NF2", "NF1", "TF", "VBD", "XF", "VBPC", "VDD", "VBNC", "D", "VBN", "SB")}
BOUNDARY = {-1: "XA", 1: "XB"}
OUTER = {-1: ("PF", "VDD", "VBP", "XL", "CA", "MA", "TA", "LD", "VBNC", "XF", "NF1", "NF2"),
         1: ("PF", "VDD", "VBP", "XL", "CB", "MB", "TB", "TF", "NF1", "NF2", "PF2", "TAIL1")}
TRACK_PITCH, TRACK_HALF = 2.0, 0.5


# Small rows: a zone of S/D lines below the devices and one of gate lines
# above, one Metal2 line per net, and a Metal1 stub from every column or bar
SLOT_PITCH, SLOT_HALF = 0.7, 0.15
ROW_GAP = 2.0

# Catch rows sit at the same heights on both sides, mirrored. Devices are
# (name, pmos, w, l, ng, drain, gate, source), from the ring inward, and a
# row's first entry is its well's net (None for NMOS).
CATCH_ROWS = {
    -1: (("VDD", (("XMAT", True, 8, 4, 1, "TA", "VBP", "VDD"), ("XMUA", True, 4, 0.8, 1, "XA", "PF", "VDD"))),
         ("TA", (("XMA1", True, 4, 2, 1, "MA", "XA", "TA"), ("XMA2", True, 4, 2, 1, "CA", "XL", "TA"))),
         (None, (("XMA3", False, 2, 2, 1, "MA", "MA", "VSS"), ("XMA4", False, 2, 2, 1, "CA", "MA", "VSS"),
                 ("XMKA", False, 20, 0.45, 1, "XA", "CA", "VSS")))),
    1: (("VDD", (("XMBT", True, 8, 4, 1, "TB", "VBP", "VDD"), ("XMUB", True, 4, 0.8, 1, "XB", "PF", "VDD"))),
        ("TB", (("XMB1", True, 4, 2, 1, "MB", "XB", "TB"), ("XMB2", True, 4, 2, 1, "CB", "XL", "TB"))),
        (None, (("XMB3", False, 2, 2, 1, "MB", "MB", "VSS"), ("XMB4", False, 2, 2, 1, "CB", "MB", "VSS"),
                ("XMKB", False, 20, 0.45, 1, "XB", "CB", "VSS")))),
}
# the catch and floor levels on the left, the floor's drivers and the boost
# on the right
OTHER_ROWS = {
    -1: (("VDD", (("XMLP", True, 4, 4, 1, "LD", "VBP", "VDD"),)),
         (None, (("XMLD", False, 2, 4, 1, "LD", "LD", "VSS"), ("XMLS", False, 2, 4, 1, "XL", "LD", "VSS"),
                 ("XMFS", False, 10, 4, 1, "XF", "LD", "VSS"))),
         (None, (("XMLC", False, 8, 1, 1, "VDD", "VBNC", "XL"), ("XMFC", False, 4, 1, 1, "VDD", "VBNC", "XF")))),
    1: (("VDD", (("XMFT", True, 32, 4, 4, "TF", "VBP", "VDD"), ("XMF8", True, 4, 2, 1, "PF2", "PF2", "VDD"),
                 ("XMF9", True, 4, 2, 1, "PF", "PF2", "VDD"), ("XMBST", True, 10, 0.5, 1, "TAIL1", "PF", "VDD"))),
        (None, (("XMF4", False, 2, 2, 1, "NF1", "NF1", "VSS"), ("XMF5", False, 2, 2, 1, "NF2", "NF2", "VSS"),
                ("XMF6", False, 8, 2, 1, "PF", "NF1", "VSS"), ("XMF7", False, 8, 2, 1, "PF2", "NF2", "VSS")))),
}
# the floor's input pair on TF with XMF3 between them, below the mirror
FLOOR_DEVICES = (("XMF1", True, 4, 2, 1, "NF1", "XA", "TF"), ("XMF3", True, 8, 2, 1, "NF2", "XF", "TF"),
                 ("XMF2", True, 4, 2, 1, "NF1", "XB", "TF"))

# ports and the inner nets SA and SB
LABELS = ("VDD", "XA", "XB", "Y", "VBN", "VBNC", "VBPC", "VBD", "VBP", "TAIL1", "SA", "SB")


class Stage(Drawing):
    def __init__(self, layout):
        super().__init__(layout, "summing_stage")
        self.metal2 = []  # (net, box), for the labels
        self.tracks = {}  # x -> (net, lowest y, highest y)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        super().box(layer, snap(x1), snap(y1), snap(x2), snap(y2))

    def line(self, net, x1, y1, x2, y2):
        self.box(METAL2, x1, y1, x2, y2)
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.metal2.append((net, db.DBox(x1, y1, x2, y2)))

    def mos(self, pmos, w, l, ng):
        return self.pcell("pmosHV" if pmos else "nmosHV", w=f"{w:g}u", l=f"{l:g}u", ng=ng)

    def track_x(self, side, net, zone="inner"):
        if BOUNDARY[side] == net:
            return side * self.boundary
        names = INNER[side] if zone == "inner" else OUTER[side]
        origin = self.inner if zone == "inner" else self.outer
        return side * (origin + names.index(net) * TRACK_PITCH)

    def to_track(self, net, side, y1, y2, x_from, zone="inner"):
        """Metal2 from x_from to the net's track on one side, with its Via2."""
        x = self.track_x(side, net, zone)
        self.line(net, x_from, y1, x + side * TRACK_HALF, y2)
        self.via2(net, x, y1, y2)

    def via2(self, net, x, y1, y2):
        self.vias(VIA2, x - TRACK_HALF + 0.06, y1 + 0.06, x + TRACK_HALF - 0.06, y2 - 0.06)
        known = self.tracks.get(round(x, 3))
        if known and known[0] != net:
            raise ValueError(f"track at x={x:.2f} is {known[0]}, not {net}")
        self.tracks[round(x, 3)] = (net, min(y1, known[1]) if known else y1, max(y2, known[2]) if known else y2)


def span(y1, y2, sign, base):
    a, b = sign * (base + y1), sign * (base + y2)
    return min(a, b), max(a, b)


def orientation(mirrored, sign=1):
    return {(False, 1): db.DTrans.R0, (True, 1): db.DTrans.M90,
            (False, -1): db.DTrans.M0, (True, -1): db.DTrans.R180}[(mirrored, sign)]


def finger_columns(left, right, fingers, length, mirrored):
    step = length + SD_INNER
    return [right - 0.15 - j * step if mirrored else left + 0.15 + j * step for j in range(fingers + 1)]


def gate_bar(stage, left, right, y_bar, strip):
    """Poly bar over the finger ends at y_bar (low, high), its contacts and a Metal1 strip."""
    bar_left, bar_right = left + SD_END, right - SD_END
    stage.box(POLY, bar_left, y_bar[0], bar_right, y_bar[1])
    contact_y = sum(y_bar) / 2
    stage.vias(CONT, bar_left + 0.07, contact_y - 0.08, bar_right - 0.07, contact_y + 0.08, size=0.16, space=0.34)
    stage.box(METAL1, bar_left, strip[0], bar_right, strip[1])
    return bar_left, bar_right


# Sink rows

def sink_groups(kind):
    groups = [("dummy", END_DUMMY), ("a", SINK_GROUP), ("b", SINK_GROUP)]
    if kind == "dummy":
        groups = [("dummy", fingers) for _, fingers in groups]
    return [(role, fingers, False) for role, fingers in groups] + \
        [(role, fingers, True) for role, fingers in reversed(groups)]


def sink_half():
    widths = [active_width(fingers, SINK_L) for _, fingers, _ in sink_groups("ABBA")]
    return (sum(widths) + GROUP_GAP * (len(widths) - 1)) / 2


def draw_sink_row(stage, kind, base, sign, half_array):
    groups = sink_groups(kind)
    widths = [active_width(fingers, SINK_L) for _, fingers, _ in groups]
    half = sink_half()
    inner = half - widths[0] - GROUP_GAP
    row = SINKS.get(kind)

    def y(value):
        return sign * (base + value)

    tie = stage.pcell("ptap1", w=f"{2 * half_array:.3f}u", l="1u")
    stage.place(tie, db.DTrans(-half_array, min(y(0), y(1))))

    x = -half
    for (role, fingers, mirrored), width in zip(groups, widths):
        left, right = x, x + width
        x = right + GROUP_GAP
        device = None if role == "dummy" else row[role]
        stage.place(stage.mos(False, fingers * SINK_W, SINK_L, fingers),
                    db.DTrans(orientation(mirrored, sign), right if mirrored else left, y(SINK_ACTIVE)), device)
        columns = finger_columns(left, right, fingers, SINK_L, mirrored)
        strip_top = UNIT + 0.5 if role == "dummy" else SINK_GATE[1]
        bar_left, bar_right = gate_bar(stage, left, right, sorted((y(SINK_BAR[0]), y(SINK_BAR[1]))),
                                       sorted((y(SINK_GATE[0]), y(strip_top))))
        if role == "dummy":
            # gate to the next tie, every source and drain to the row's own
            for column in columns:
                stage.box(METAL1, column - 0.08, y(0.5), column + 0.08, y(SINK_ACTIVE))
            continue

        stage.vias(VIA1, bar_left + 0.5, y(SINK_GATE[0] + 0.1), bar_right - 0.5, y(SINK_GATE[1] - 0.1), space=1.81)
        source, drain = SINK_NETS[row[role]]
        for j, column in enumerate(columns):
            centre = SINK_STRAPS[row["straps"].index(source if j % 2 == 0 else drain)]
            stage.box(METAL1, column - 0.15, y(centre - 0.75), column + 0.15, y(centre + 0.75))
            stage.vias(VIA1, column - 0.095, y(centre - 0.7), column + 0.095, y(centre + 0.7))

    if row:
        for net, centre in zip(row["straps"], SINK_STRAPS):
            low, high = sorted((y(centre - 1.0), y(centre + 1.0)))
            side = -1 if net in ("SA", "XA") else 1
            stage.line(net, -inner, low, inner, high)
            stage.to_track(net, side, low, high, -side * inner)
        low, high = sorted((y(SINK_GATE[0]), y(SINK_GATE[1])))
        stage.line("VBN", -inner, low, inner, high)
        for side in (-1, 1):
            stage.to_track("VBN", side, low, high, -side * inner)


# Resistor rows

def draw_resistor_row(stage, bars, bottom, half_array):
    cell = stage.pcell("rppd", w=f"{BAR_W:g}u", l=f"{BAR_L:g}u", b="0")
    tie = stage.pcell("ptap1", w=f"{2 * half_array:.3f}u", l="1u")
    stage.place(tie, db.DTrans(-half_array, bottom))
    body = bottom + BAR_BODY
    centres = [(k - (len(bars) - 1) / 2) * BAR_PITCH for k in range(len(bars))]
    # bottom heads on one VSS bar that rests on the tie strip
    stage.box(METAL1, centres[0] - BAR_W / 2, bottom + 0.5, centres[-1] + BAR_W / 2, body - 0.13)
    head = body + BAR_L + 0.13  # lower edge of the top head's Metal1
    for name, centre in zip(bars, centres):
        stage.place(cell, db.DTrans(centre - BAR_W / 2, body), None if name == "dummy" else name)
        if name == "dummy":
            # top head down the bar's outer side to the VSS bar
            outer = 1 if centre > 0 else -1
            edge = centre + outer * (BAR_W / 2 + 0.6)
            stage.box(METAL1, centre, head, edge + outer * 0.8, head + 0.3)
            stage.box(METAL1, edge, bottom + 0.5, edge + outer * 0.8, head + 0.3)
            continue
        low, high = BAR_LINES[RESISTOR_NET[name]]
        stage.box(METAL1, centre - 1.0, head, centre + 1.0, bottom + high)
        stage.vias(VIA1, centre - 0.9, bottom + low + 0.05, centre + 0.9, bottom + high - 0.05)
    for net, (low, high) in BAR_LINES.items():
        xs = [centre for name, centre in zip(bars, centres) if name != "dummy" and RESISTOR_NET[name] == net]
        side = -1 if net == "SA" else 1
        stage.line(net, min(xs) - 1.0, bottom + low, max(xs) + 1.0, bottom + high)
        stage.to_track(net, side, bottom + low, bottom + high, max(xs) + 1.0 if side < 0 else min(xs) - 1.0)


# Mirror row, the gm_core cross-section with its active centred on y = 0

MIRROR_TAPS = (-12.0, 13.0)
MIRROR_STRAPS = (-7.5, -2.5, 2.5, 7.5)  # VDD, PA, PB, Y|D
MIRROR_BAR = (10.15, 10.75)
MIRROR_STRIP = (10.30, 12.10)
MIRROR_LINES = ((10.40, 11.00), (11.40, 12.00))  # D, VBPC
MIRROR_WELL = (-13.0, 15.0)
MIRROR_ROLES = {"a": ("XMPA", "D", "VDD", "PA"), "b": ("XMPB", "D", "VDD", "PB"),
                "qa": ("XMQA", "VBPC", "PA", "Y"), "qb": ("XMQB", "VBPC", "PB", "D")}
MIRROR_SLOT = {"VDD": 0, "PA": 1, "PB": 2, "Y": 3, "D": 3}
# Single fingers, from the row's end to the centre. Of the twelve places on
# a side XMPA takes 11, 9, 6, 4, 1 and 0 (counted from the centre), which
# gives both devices the same second moment.
MIRROR_ORDER = "ABABBABABBAA"
MIRROR_LEFT = (("qa", 2, 1.0), ("dummy", 2, 6.0)) + tuple((role.lower(), 1, 6.0) for role in MIRROR_ORDER)


def mirror_groups():
    right = [("qb" if role == "qa" else role, fingers, length) for role, fingers, length in MIRROR_LEFT]
    return [group + (False,) for group in MIRROR_LEFT] + [group + (True,) for group in reversed(right)]


def mirror_half():
    widths = [active_width(fingers, length) for _, fingers, length, _ in mirror_groups()]
    return (sum(widths) + GROUP_GAP * (len(widths) - 1)) / 2


def draw_mirror(stage):
    groups = mirror_groups()
    widths = [active_width(fingers, length) for _, fingers, length, _ in groups]
    half = mirror_half()
    spans = {}

    stage.box(THICK_OXIDE, -half - 2.0, MIRROR_WELL[0], half + 2.0, MIRROR_TAPS[1] + 1.5)
    stage.box(NWELL, -half - 2.0, MIRROR_WELL[0], half + 2.0, MIRROR_WELL[1])
    tap = stage.pcell("ntap1", w=f"{2 * half:.3f}u", l="1u")
    for tap_y in MIRROR_TAPS:
        stage.place(tap, db.DTrans(-half, tap_y))
        stage.line("VDD", -half, tap_y, half, tap_y + 1.0)
        stage.vias(VIA1, -half + 0.3, tap_y + 0.3, half - 0.3, tap_y + 0.7)
        for side in (-1, 1):
            stage.to_track("VDD", side, tap_y, tap_y + 1.0, side * half)

    x = -half
    for (role, fingers, length, mirrored), width in zip(groups, widths):
        left, right = x, x + width
        x = right + GROUP_GAP
        name = MIRROR_ROLES[role][0] if role != "dummy" else None
        stage.place(stage.mos(True, fingers * 20.0, length, fingers),
                    db.DTrans(orientation(mirrored), right if mirrored else left, MIRROR_ACTIVE), name)
        columns = finger_columns(left, right, fingers, length, mirrored)
        strip_top = MIRROR_TAPS[1] + 0.5 if role == "dummy" else MIRROR_STRIP[1]
        bar_left, bar_right = gate_bar(stage, left, right, MIRROR_BAR, (MIRROR_STRIP[0], strip_top))
        if role == "dummy":
            for column in columns:
                stage.box(METAL1, column - 0.08, MIRROR_TAPS[0] + 0.5, column + 0.08, MIRROR_ACTIVE)
            continue
        name, gate, source, drain = MIRROR_ROLES[role]
        line = MIRROR_LINES[0] if gate == "D" else MIRROR_LINES[1]
        stage.vias(VIA1, bar_left + 0.3, line[0] + 0.1, bar_right - 0.3, line[1] - 0.1, space=1.81)
        for j, column in enumerate(columns):
            centre = MIRROR_STRAPS[MIRROR_SLOT[source if j % 2 == 0 else drain]]
            stage.box(METAL1, column - 0.15, centre - 0.75, column + 0.15, centre + 0.75)
            stage.vias(VIA1, column - 0.095, centre - 0.7, column + 0.095, centre + 0.7)
        spans[role] = (left, right)

    # straps; Y and D share the top slot at the two ends
    inner = half - widths[0] - GROUP_GAP
    centre = MIRROR_STRAPS[0]
    stage.line("VDD", -inner, centre - 1.0, inner, centre + 1.0)
    for side in (-1, 1):
        stage.to_track("VDD", side, centre - 1.0, centre + 1.0, side * inner)
    for net in ("PA", "PB"):
        centre = MIRROR_STRAPS[MIRROR_SLOT[net]]
        stage.line(net, -half, centre - 1.0, half, centre + 1.0)
    centre = MIRROR_STRAPS[3]
    stage.to_track("Y", -1, centre - 1.0, centre + 1.0, spans["qa"][1])
    stage.to_track("D", 1, centre - 1.0, centre + 1.0, spans["qb"][0])
    low, high = MIRROR_LINES[0]
    stage.line("D", spans["qa"][1] + GROUP_GAP, low, spans["qb"][0] - 0.3, high)
    stage.to_track("D", 1, low, high, spans["qb"][0] - 0.3)
    low, high = MIRROR_LINES[1]
    stage.line("VBPC", -half, low, half, high)
    for side in (-1, 1):
        stage.to_track("VBPC", side, low, high, side * half)


# NMOS cascodes: a dummy, XMCA, XMCB and XMDB, with XMCA and XMCB mirrored
# about the centre line

CASCODE_ACTIVE = 1.5
CASCODE_STRAPS = (5.5, 11.5, 17.5)  # XA|XB, Y|D, DB
CASCODE_BAR = (21.65, 22.25)
CASCODE_STRIP = (21.80, 23.60)
CASCODE_LINES = ((21.90, 22.50), (22.90, 23.50))  # VBNC, VBD
CASCODE_TIES = (0.0, 24.5)
CASCODE_ROLES = {"XMCA": ("VBNC", "XA", "Y"), "XMCB": ("VBNC", "XB", "DB"), "XMDB": ("VBD", "DB", "D")}
CASCODE_SLOT = {"XA": 0, "XB": 0, "Y": 1, "D": 1, "DB": 2}


def draw_cascodes(stage, half_array):
    base = CASCODE_BAND[0]
    width = active_width(4, 1.0)
    placed = (("dummy", -(1.5 * GROUP_GAP + 2 * width), True),
              ("XMCA", -(GROUP_GAP / 2 + width), True),
              ("XMCB", GROUP_GAP / 2, False),
              ("XMDB", 1.5 * GROUP_GAP + width, False))
    tie = stage.pcell("ptap1", w=f"{2 * half_array:.3f}u", l="1u")
    for tie_y in CASCODE_TIES:
        stage.place(tie, db.DTrans(-half_array, base + tie_y))
    stage.box(THICK_OXIDE, -half_array - 0.5, base - 0.5, half_array + 0.5, base + CASCODE_TIES[1] + 1.5)
    columns_of = {}
    for name, left, mirrored in placed:
        right = left + width
        stage.place(stage.mos(False, 80.0, 1.0, 4),
                    db.DTrans(orientation(mirrored), right if mirrored else left, base + CASCODE_ACTIVE),
                    None if name == "dummy" else name)
        columns = finger_columns(left, right, 4, 1.0, mirrored)
        strip_top = CASCODE_TIES[1] + 0.5 if name == "dummy" else CASCODE_STRIP[1]
        bar_left, bar_right = gate_bar(stage, left, right, [base + y for y in CASCODE_BAR],
                                       (base + CASCODE_STRIP[0], base + strip_top))
        if name == "dummy":
            for column in columns:
                stage.box(METAL1, column - 0.08, base + 0.5, column + 0.08, base + CASCODE_ACTIVE)
            continue
        gate, source, drain = CASCODE_ROLES[name]
        line = CASCODE_LINES[0] if gate == "VBNC" else CASCODE_LINES[1]
        stage.vias(VIA1, bar_left + 0.2, base + line[0] + 0.1, bar_right - 0.2, base + line[1] - 0.1)
        for j, column in enumerate(columns):
            net = source if j % 2 == 0 else drain
            centre = base + CASCODE_STRAPS[CASCODE_SLOT[net]]
            stage.box(METAL1, column - 0.15, centre - 0.75, column + 0.15, centre + 0.75)
            stage.vias(VIA1, column - 0.095, centre - 0.7, column + 0.095, centre + 0.7)
            columns_of.setdefault(net, []).append(column)

    for net, side in (("XA", -1), ("XB", 1), ("Y", -1), ("D", 1)):
        centre = base + CASCODE_STRAPS[CASCODE_SLOT[net]]
        near = min(columns_of[net]) - 0.15 if side > 0 else max(columns_of[net]) + 0.15
        stage.to_track(net, side, centre - 1.0, centre + 1.0, near)
    centre = base + CASCODE_STRAPS[2]
    stage.line("DB", min(columns_of["DB"]) - 0.15, centre - 1.0, max(columns_of["DB"]) + 0.15, centre + 1.0)
    low, high = (base + y for y in CASCODE_LINES[0])
    stage.line("VBNC", -1.0, low, 1.0, high)
    for side in (-1, 1):
        stage.to_track("VBNC", side, low, high, 0.0)
    low, high = (base + y for y in CASCODE_LINES[1])
    stage.to_track("VBD", 1, low, high, placed[-1][1])


# Small rows

def row_width(well, devices):
    width = sum(active_width(device[4], device[3]) for device in devices) + GROUP_GAP * (len(devices) - 1)
    return width + (2 * 2.2 if well else 0.0)


def small_row(stage, base, placements, well, destination, shared=()):
    """Devices on one baseline at (device, left, mirrored), with n-taps at
    (None, left, None) for the well; every terminal goes by a Metal1 stub to
    its net's Metal2 line, and each line to the places destination(net)
    gives as (x, "track" or "ring"). Returns the row's top."""
    devices = [device for device, _, _ in placements if device]
    height = max(device[2] / device[4] for device in devices)

    sd_nets, gate_nets = [], []
    for device in devices:
        for net in (device[7], device[5]):
            if net not in sd_nets:
                sd_nets.append(net)
    if well and well not in sd_nets:
        sd_nets.append(well)
    for device in devices:
        group = next((pair for pair in shared if device[6] in pair), (device[6],))
        if group not in gate_nets:
            gate_nets.append(group)

    active = base + len(sd_nets) * SLOT_PITCH + 1.2
    top = active + height
    slot_y = {net: base + 0.3 + k * SLOT_PITCH + SLOT_HALF for k, net in enumerate(sd_nets)}
    gate_y = {net: top + 1.3 + k * SLOT_PITCH + SLOT_HALF for k, group in enumerate(gate_nets) for net in group}
    row_top = top + 1.3 + len(gate_nets) * SLOT_PITCH + 0.3

    terminals = []  # (net, y of its line, x, y where the stub meets the device)
    xs = []
    for device, left, mirrored in placements:
        if device is None:
            stage.place(stage.pcell("ntap1", w="1u", l=f"{height:g}u"), db.DTrans(left, active))
            terminals.append((well, slot_y[well], left + 0.5, active + 0.5))
            xs += [left, left + 1.0]
            continue
        name, pmos, w, l, ng, drain, gate, source = device
        width = active_width(ng, l)
        right = left + width
        xs += [left, right]
        stage.place(stage.mos(pmos, w, l, ng), db.DTrans(orientation(mirrored), right if mirrored else left, active),
                    name)
        for j, column in enumerate(finger_columns(left, right, ng, l, mirrored)):
            net = source if j % 2 == 0 else drain
            terminals.append((net, slot_y[net], column, active))
        finger_top = active + w / ng
        bar_left, bar_right = gate_bar(stage, left, right, (finger_top + 0.15, finger_top + 0.75),
                                       (finger_top + 0.3, finger_top + 0.75))
        terminals.append((gate, gate_y[gate], (bar_left + bar_right) / 2, finger_top + 0.3))

    reach = {}
    for net, y, x, meets in terminals:
        stage.box(METAL1, x - 0.1, min(y, meets), x + 0.1, max(y, meets))
        stage.box(METAL1, x - 0.15, y - SLOT_HALF, x + 0.15, y + SLOT_HALF)
        stage.vias(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        reach.setdefault((net, y), []).append(x)
    for (net, y), places in reach.items():
        low, high = min(places) - 0.15, max(places) + 0.15
        for x, kind in destination(net):
            if kind == "ring":
                low, high = min(low, x - 0.4), max(high, x + 0.4)
                stage.vias(VIA1, x - 0.3, y - 0.095, x + 0.3, y + 0.095)
            else:
                low, high = min(low, x - TRACK_HALF), max(high, x + TRACK_HALF)
                stage.via2(net, x, y - SLOT_HALF, y + SLOT_HALF)
        stage.line(net, low, y - SLOT_HALF, high, y + SLOT_HALF)

    if well:
        stage.box(NWELL, min(xs) - 1.0, active - 1.0, max(xs) + 1.0, top + 1.0)
    return row_top, (min(xs), max(xs))


def side_row(stage, side, base, well, devices, start):
    """A row of one side column, from distance start inward, mirrored on the left."""
    placements = []
    u = start
    if well:
        placements.append((None, u - 1.0, 1.0))
        u -= 2.2
    for device in devices:
        width = active_width(device[4], device[3])
        placements.append((device, u - width, width))
        u -= width + GROUP_GAP
    # a second tap at the inner end keeps the floor's long PMOS row within LU.a
    if well:
        placements.append((None, u - 1.0, 1.0))
    placed = []
    for device, u_left, width in placements:
        if side > 0:
            placed.append((device, u_left, False))
        else:
            placed.append((device, -u_left - width, True if device else None))

    def destination(net):
        if net == "VSS":
            return [(side * (stage.ring_x + 0.5), "ring")]
        return [(stage.track_x(side, net, "outer"), "track")]

    return small_row(stage, base, placed, well, destination)


def draw_floor(stage):
    widths = [active_width(device[4], device[3]) for device in FLOOR_DEVICES]
    middle = widths[1] / 2
    placed = [(None, -(middle + 2 * GROUP_GAP + widths[0] + 2.2), None),
              (FLOOR_DEVICES[0], -(middle + GROUP_GAP + widths[0]), True),
              (FLOOR_DEVICES[1], -middle, False),
              (FLOOR_DEVICES[2], middle + GROUP_GAP, False),
              (None, middle + 2 * GROUP_GAP + widths[2] + 1.2, None)]

    def destination(net):
        if net in ("XA", "XB"):
            side = -1 if net == "XA" else 1
            return [(stage.track_x(side, net), "track")]
        return [(stage.track_x(side, net), "track") for side in (-1, 1)]

    return small_row(stage, FLOOR_BAND[0] + 3.0, placed, "TF", destination, shared=(("XA", "XB"),))


# Whole stage

def draw(layout):
    stage = Stage(layout)

    # x plan: array, inner tracks, XA or XB, outer tracks, small devices, ring
    half_array = max(sink_half(), mirror_half()) + 2.0
    stage.inner = half_array + 2.0
    stage.boundary = stage.inner + len(INNER[1]) * TRACK_PITCH
    stage.outer = stage.boundary + TRACK_PITCH
    column_inner = stage.outer + (len(OUTER[1]) - 1) * TRACK_PITCH + 2.0
    widest = max(row_width(well, devices) for rows in (CATCH_ROWS, OTHER_ROWS) for side in rows
                 for well, devices in rows[side])
    stage.ring_x = column_inner + widest + 3.0

    # y plan: mirror, cascodes and floor, resistor rows, sink rows, ring
    sink_base = RESISTOR_BOTTOM + RESISTOR_BAND
    top_tie = sink_base + len(UPPER_SINK_ROWS) * UNIT
    ring_y = top_tie

    draw_mirror(stage)
    draw_cascodes(stage, half_array)
    draw_floor(stage)
    draw_resistor_row(stage, UPPER_BARS, RESISTOR_BOTTOM, half_array)
    lower_body = -(RESISTOR_BOTTOM + BAR_BODY) - BAR_L
    draw_resistor_row(stage, LOWER_BARS, lower_body - BAR_BODY, half_array)
    for sign, kinds in ((1, UPPER_SINK_ROWS), (-1, LOWER_SINK_ROWS)):
        for k, kind in enumerate(kinds):
            draw_sink_row(stage, kind, sink_base + k * UNIT, sign, half_array)
        stage.box(THICK_OXIDE, -half_array - 0.5, sign * (sink_base - 0.5), half_array + 0.5, sign * (top_tie - 0.4))

    # VSS spines along the array's ends join every tie strip
    for side in (-1, 1):
        stage.box(METAL1, side * (half_array - 0.9), -top_tie - 0.5, side * (half_array - 0.1), top_tie + 0.5)

    # side columns, catch rows level with each other
    start = stage.ring_x - 2.0
    for side in (-1, 1):
        y = 45.0
        for well, devices in CATCH_ROWS[side]:
            y = side_row(stage, side, y, well, devices, start)[0] + ROW_GAP
        y = -sink_base + 20.0
        for well, devices in OTHER_ROWS[side]:
            y = side_row(stage, side, y, well, devices, start)[0] + ROW_GAP
        stage.box(THICK_OXIDE, side * (column_inner - 1.0), -top_tie + 2.0, side * (stage.ring_x - 1.5),
                  top_tie - 2.0)

    # substrate ring on VSS: the outer tie strips run across, corners in Metal1
    across = stage.pcell("ptap1", w=f"{2 * stage.ring_x + 2:.3f}u", l="1u")
    along = stage.pcell("ptap1", w="1u", l=f"{2 * ring_y - 4:.3f}u")
    for sign in (-1, 1):
        stage.place(across, db.DTrans(-stage.ring_x - 1, ring_y if sign > 0 else -ring_y - 1))
        stage.place(along, db.DTrans(stage.ring_x if sign > 0 else -stage.ring_x - 1, -ring_y + 2))
        for corner in (-1, 1):
            x = sign * (stage.ring_x + 0.5)
            stage.box(METAL1, x - 0.42, corner * (ring_y - 2.5), x + 0.42, corner * (ring_y + 0.5))

    # tracks, full height, and one Metal4 link per net over the upper dummy row
    link_low = sink_base + (len(UPPER_SINK_ROWS) - 1) * UNIT + 3.0
    by_net = {}
    for x, (net, _, _) in stage.tracks.items():
        by_net.setdefault(net, []).append(x)
    reach = link_low + 2.0 + sum(1 for xs in by_net.values() if len(xs) > 1) * 1.2
    for x, (net, low, high) in stage.tracks.items():
        stage.box(METAL3, x - TRACK_HALF, -reach, x + TRACK_HALF, reach)
    slot = 0
    for net, xs in sorted(by_net.items()):
        if len(xs) < 2:
            continue
        y = link_low + 1.0 + slot * 1.2
        slot += 1
        stage.box(METAL4, min(xs) - TRACK_HALF, y, max(xs) + TRACK_HALF, y + 0.5)
        for x in xs:
            stage.vias(VIA3, x - TRACK_HALF + 0.06, y + 0.06, x + TRACK_HALF - 0.06, y + 0.44)

    # labels on the longest Metal2 of each port and of SA and SB
    for net in LABELS:
        box = max((box for line_net, box in stage.metal2 if line_net == net), key=lambda box: box.width())
        stage.top.shapes(layout.layer(*METAL2_TEXT)).insert(db.DText(net, db.DTrans(box.center().x, box.center().y)))
    stage.top.shapes(layout.layer(*METAL1_TEXT)).insert(db.DText("VSS", db.DTrans(0, ring_y + 0.5)))
    return stage.top


# Centroids, measured on the drawn gates and resistor bodies

GROUPS = {
    "sinks (XMSA, XMSB)": ("XMSA", "XMSB"), "XMSA": ("XMSA",), "XMSB": ("XMSB",),
    "sink resistors": ("XRSA", "XRSB"), "XRSA": ("XRSA",), "XRSB": ("XRSB",),
    "mirror (XMPA, XMPB)": ("XMPA", "XMPB"), "XMPA": ("XMPA",), "XMPB": ("XMPB",),
}


def main():
    matching.write_block(draw, GDS, GROUPS, LIMIT_UM)


if __name__ == "__main__":
    main()
