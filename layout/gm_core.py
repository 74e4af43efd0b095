# gm_core layout from the SG13_dev PCells: klayout -zz -r layout/gm_core.py
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import matching  # noqa: E402
from matching import DEVICE_PROPERTY, device_areas  # noqa: E402,F401
from drawing import Drawing, snap  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "gm_core.gds"

ACTIV, POLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
NWELL, THICK_OXIDE, POLY_RESISTOR = (31, 0), (44, 0), (128, 0)
METAL1_TEXT, METAL2_TEXT = (8, 25), (10, 25)

LIMIT_UM = 0.1

# Row cross-section, from the well's lower edge (um). ntap1 draws nBuLay
# 0.24 um around its active, so each tap sits 1 um inside its well and wells
# of different nets are 2 um apart, which keeps NBL.c (3.2 um) and NBL.d
# (2.2 um) as well as NW.b1 (1.8 um). Taps above and below the 20 um fingers
# leave no P+ more than 12 um from a tie (LU.a).
ROW_HEIGHT = 28.0
ROW_PITCH = 30.0
ACTIVE_Y = 3.0
FINGER_W = 20.0
TAP_Y = (1.0, 26.0)
BAR_Y = (23.15, 23.75)
GATE_STRIP_Y = (23.30, 25.10)
GATE_LINE_Y = ((23.40, 24.00), (24.40, 25.00))
STRAP_Y = (5.5, 10.5, 15.5, 20.5)
STRAP_HALF = 1.0
WELL_MARGIN = 2.0
GROUP_GAP = 1.0

# S/D spaces as pmosHV draws them, between fingers and at the active's ends
SD_INNER, SD_END = 0.38, 0.34


def active_width(fingers, length):
    return fingers * length + (fingers - 1) * SD_INNER + 2 * SD_END


# Each half of a row holds its inner groups (centre out) up to the trunk
# channel and its outer groups beyond it, and the right half mirrors the left.
# Pair rows hold P N | N P (or F R | R F) in 15-finger groups, so each device
# has eight groups over four rows. The tails fill two rows of 12-finger groups
# and are padded with dummies to the pair rows' width, so that every pair row
# sees full-width rows around it. Roles a and b are (device, gate, source,
# drain), and straps the Metal2 nets across the fingers, bottom up.
ROWS = {
    "T1": dict(length=6.0, inner=(("b", 15),), outer=(("a", 15), ("dummy", 2)), well="TAIL1",
               straps=("S1P", "XA", "XB", "S1N"), a=("XM1P", "INP", "S1P", "XA"), b=("XM1N", "INN", "S1N", "XB")),
    "T2": dict(length=6.0, inner=(("b", 15),), outer=(("a", 15), ("dummy", 2)), well="TAIL2",
               straps=("S2F", "XB", "XA", "S2R"), a=("XM2F", "FBP", "S2F", "XB"), b=("XM2R", "REF", "S2R", "XA")),
    "tails": dict(length=4.0, inner=(("dummy", 9), ("b", 12)), outer=(("a", 12), ("dummy", 12)), well="VDD",
                  straps=("VDD", "TAIL1", "TAIL2", "VDD"),
                  a=("XMT1", "VBP", "VDD", "TAIL1"), b=("XMT2", "VBP", "VDD", "TAIL2")),
    "dummy": dict(length=6.0, inner=(("dummy", 15),), outer=(("dummy", 15), ("dummy", 2)), well="VDD", straps=()),
}

# Upper half, from the centre out, above the resistor array (|y| < 19 um).
# The T1 rows face the tails and the dummy row, the T2 rows each other.
UPPER_ROWS = tuple((kind, 21.0 + i * ROW_PITCH) for i, kind in enumerate(("tails", "T1", "T2", "T2", "T1", "dummy")))

# The lower half is the upper half turned by 180 degrees with P and N (F and
# R) exchanged: its pair rows read N P | P N, and their gate lines and straps
# come in the other order. Every net of a pair then sees the same wiring as
# its partner, and each device holds inner groups in two rows and outer
# groups in the other two.
PARTNER = {"INP": "INN", "FBP": "REF", "S1P": "S1N", "S2F": "S2R", "XA": "XB"}
PARTNER.update({second: first for first, second in PARTNER.items()})

# Trunk channel between the inner and outer groups of every row (um from the
# centre, active to active). The vertical Metal3 trunks run in it, clear of
# every gate.
PAIR_INNER = GROUP_GAP / 2 + active_width(15, 6.0)
TRUNK_SPACE = 1.0
TRUNK_MARGIN = 1.0

# Vertical Metal3 trunks (net, width), from the channel's inner edge out.
# The left channel holds these and the right one their partners. Tail and
# supply trunks are 3 um wide for the 240 uA of each tail.
TRUNK_ORDER = (("S1P", 2), ("S2F", 2), ("TAIL1", 3), ("XA", 2), ("INP", 2), ("FBP", 2), ("VDD", 3), ("VBP", 2))
RIGHT_TRUNK = dict(PARTNER, TAIL1="TAIL2", VDD="VDD", VBP="VBP")


def trunks():
    """(net, x, width) of every trunk, left channel then right."""
    placed = []
    x = PAIR_INNER + TRUNK_MARGIN
    for net, width in TRUNK_ORDER:
        placed.append((net, -(x + width / 2), width))
        x += width + TRUNK_SPACE
    placed += [(RIGHT_TRUNK[net], -centre, width) for net, centre, width in list(placed)]
    return tuple(placed)


TRUNKS = trunks()
CHANNEL = (PAIR_INNER, PAIR_INNER + sum(width for _, width in TRUNK_ORDER)
           + TRUNK_SPACE * (len(TRUNK_ORDER) - 1) + 2 * TRUNK_MARGIN)
HALF = CHANNEL[1] + active_width(15, 6.0) + GROUP_GAP + active_width(2, 6.0)

# Degeneration bars, four in parallel (w=2u each) for every resistor, in two
# rows that are again turned by 180 degrees with P and N exchanged. The upper
# row has its tails at the top and the lower row at the bottom, so the source
# lines run between the rows. Nets are (upper end, lower end) in the upper row.
BAR_W, BAR_L, BAR_PITCH = 2.0, 7.45, 3.2
BAR_ROW_Y = 9.2
BARS = ("dummy", "XR1P", "XR2F", "XR1N", "XR2R", "XR2R", "XR1N", "XR2F", "XR1P", "dummy")
BAR_PARTNER = {"XR1P": "XR1N", "XR1N": "XR1P", "XR2F": "XR2R", "XR2R": "XR2F", "dummy": "dummy"}
RESISTOR_NETS = {"XR1P": ("TAIL1", "S1P"), "XR1N": ("TAIL1", "S1N"), "XR2F": ("TAIL2", "S2F"), "XR2R": ("TAIL2", "S2R")}
SOURCE_LINES = {"S2F": (3.0, 4.5), "S1P": (0.5, 2.0), "S1N": (-2.0, -0.5), "S2R": (-4.5, -3.0)}
TAIL_LINES = {"TAIL1": (14.0, 16.0), "TAIL2": (17.0, 19.0)}

RESISTOR_TIE_X = 17.5

LABELS = ("VDD", "INP", "INN", "FBP", "REF", "XA", "XB", "VBP", "S1P", "S1N", "S2F", "S2R", "TAIL1", "TAIL2")


class Core(Drawing):
    def __init__(self, layout):
        super().__init__(layout, "gm_core")
        self.metal2 = []  # (net, box) for the trunk vias

    def strap(self, net, x1, y1, x2, y2):
        self.box(METAL2, x1, y1, x2, y2)
        self.metal2.append((net, db.DBox(x1, y1, x2, y2)))



def span(y1, y2, sign, base):
    a, b = sign * (base + y1), sign * (base + y2)
    return min(a, b), max(a, b)


def right_half(row):
    """(role, fingers, left, right) of the right half's groups; inner ones end at
    the channel, outer ones start at it."""
    length = row["length"]
    groups = []
    x = CHANNEL[0]
    for role, fingers in reversed(row["inner"]):
        width = active_width(fingers, length)
        groups.insert(0, (role, fingers, x - width, x))
        x -= width + GROUP_GAP
    x = CHANNEL[1]
    for role, fingers in row["outer"]:
        width = active_width(fingers, length)
        groups.append((role, fingers, x, x + width))
        x += width + GROUP_GAP
    assert groups[0][2] > 0 and groups[-1][3] <= HALF + 1e-6, "row wider than the pair rows"
    return groups


def draw_row(core, kind, base, sign):
    row = dict(ROWS[kind])
    if sign < 0 and "a" in row and kind != "tails":
        row["a"], row["b"] = row["b"], row["a"]
        row["straps"] = tuple(PARTNER[net] for net in row["straps"])
    length = row["length"]
    right = right_half(row)
    groups = [(role, fingers, -x2, -x1, False) for role, fingers, x1, x2 in reversed(right)]
    groups += [(role, fingers, x1, x2, True) for role, fingers, x1, x2 in right]
    reach = max((x2 for role, _, _, x2 in right if role != "dummy"), default=0.0)
    gate_nets = (row["a"][1], row["b"][1]) if "a" in row else ()

    def rect(layer, x1, x2, y1, y2):
        low, high = span(y1, y2, sign, base)
        core.box(layer, x1, low, x2, high)

    def vias(layer, x1, x2, y1, y2, **spacing):
        low, high = span(y1, y2, sign, base)
        core.vias(layer, x1, low, x2, high, **spacing)

    def strap(net, x1, x2, y1, y2):
        low, high = span(y1, y2, sign, base)
        core.strap(net, x1, low, x2, high)

    # thick oxide over the row, n-taps along both long sides
    rect(THICK_OXIDE, -HALF - WELL_MARGIN, HALF + WELL_MARGIN, 0, ROW_HEIGHT)
    tap = core.pcell("ntap1", w=f"{2 * HALF:.3f}u", l="1u")
    for tap_y in TAP_Y:
        core.place(tap, db.DTrans(-HALF, span(tap_y, tap_y + 1.0, sign, base)[0]))
        strap(row["well"], -HALF, HALF, tap_y, tap_y + 1.0)
        vias(VIA1, -HALF + 0.3, HALF - 0.3, tap_y + 0.3, tap_y + 0.7)

    orientation = {(False, 1): db.DTrans.R0, (True, 1): db.DTrans.M90,
                   (False, -1): db.DTrans.M0, (True, -1): db.DTrans.R180}
    for role, fingers, left, right_edge, mirrored in groups:
        cell = core.pcell("pmosHV", w=f"{fingers * FINGER_W:g}u", l=f"{length:g}u", ng=fingers)
        device = None if role == "dummy" else row[role][0]
        core.place(cell, db.DTrans(orientation[(mirrored, sign)], right_edge if mirrored else left,
                                   sign * (base + ACTIVE_Y)), device)
        step = length + SD_INNER
        columns = [right_edge - 0.15 - j * step if mirrored else left + 0.15 + j * step for j in range(fingers + 1)]

        # gate bar over the finger ends, its contacts and Metal1 strip
        bar_left, bar_right = left + SD_END, right_edge - SD_END
        rect(POLY, bar_left, bar_right, *BAR_Y)
        contact_y = sum(BAR_Y) / 2
        vias(CONT, bar_left + 0.1, bar_right - 0.1, contact_y - 0.08, contact_y + 0.08, size=0.16, space=0.34)
        strip_top = TAP_Y[1] + 0.5 if role == "dummy" else GATE_STRIP_Y[1]
        rect(METAL1, bar_left, bar_right, GATE_STRIP_Y[0], strip_top)

        if role == "dummy":
            # gate to the upper tap, every source and drain to the lower one
            for column in columns:
                rect(METAL1, column - 0.08, column + 0.08, TAP_Y[0] + 0.5, ACTIVE_Y)
            continue

        name, gate, source, drain = row[role]
        for net, (low, high) in zip(gate_nets, GATE_LINE_Y):
            if net == gate:
                vias(VIA1, bar_left + 0.5, bar_right - 0.5, low + 0.1, high - 0.1, space=1.81)
        for j, column in enumerate(columns):
            net = source if j % 2 == 0 else drain
            for strap_net, centre in zip(row["straps"], STRAP_Y):
                if strap_net == net:
                    rect(METAL1, column - 0.15, column + 0.15, centre - 0.75, centre + 0.75)
                    vias(VIA1, column - 0.095, column + 0.095, centre - 0.7, centre + 0.7)

    # Metal2 straps and gate lines along the row, across both channels
    for net, centre in zip(row["straps"], STRAP_Y):
        strap(net, -reach, reach, centre - STRAP_HALF, centre + STRAP_HALF)
    for net, (low, high) in zip(gate_nets, GATE_LINE_Y):
        strap(net, -reach, reach, low, high)


def draw_resistors(core):
    bar = core.pcell("rppd", w=f"{BAR_W:g}u", l=f"{BAR_L}u", b="0")
    tie = core.pcell("ptap1", w="1u", l=f"{2 * BAR_ROW_Y + 10:g}u")
    for side in (-1, 1):
        core.place(tie, db.DTrans(side * RESISTOR_TIE_X - 0.5, -BAR_ROW_Y - 5.0))
    lines = dict(SOURCE_LINES, **TAIL_LINES)
    ends = {}  # x of every bar end on a net, for the line's length
    head = BAR_L / 2 + 0.13  # inner edge of each head's Metal1, from the bar's centre
    for sign in (1, -1):
        row_y = sign * BAR_ROW_Y
        for k, upper_name in enumerate(BARS):
            # the lower row is the upper one turned, P and N exchanged
            name = upper_name if sign > 0 else BAR_PARTNER[BARS[len(BARS) - 1 - k]]
            centre = (k - (len(BARS) - 1) / 2) * BAR_PITCH
            core.place(bar, db.DTrans(centre - BAR_W / 2, row_y - BAR_L / 2), None if name == "dummy" else name)
            if name == "dummy":
                # both ends on the substrate ties
                tie_x = RESISTOR_TIE_X if centre > 0 else -RESISTOR_TIE_X
                for end in (-1, 1):
                    y = row_y + end * (head + 0.15)
                    core.box(METAL1, min(centre, tie_x), y - 0.11, max(centre, tie_x), y + 0.11)
                continue
            tail_net, source_net = RESISTOR_NETS[name]
            for end, net in ((sign, tail_net), (-sign, source_net)):
                low, high = lines[net]
                if net in TAIL_LINES and sign < 0:
                    low, high = -high, -low
                head_y = row_y + end * head
                reach = high - 0.1 if head_y < low else low + 0.1
                left, right = centre - 1.0, centre + 1.0
                if net in SOURCE_LINES:
                    # The two rows' source drops share the bar's column, so each takes
                    # one side of its head: the upper row the left, the lower the right.
                    left, right = (left + 0.02, centre - 0.18) if sign > 0 else (centre + 0.18, right - 0.02)
                core.box(METAL1, left, min(head_y, reach), right, max(head_y, reach))
                core.vias(VIA1, left + 0.1, low + 0.1, right - 0.1, high - 0.1)
                ends.setdefault((net, low, high), []).append(centre)

    # collecting lines, from the outermost bar of a net to its trunk
    for (net, low, high), xs in ends.items():
        xs = xs + [x for trunk, x, _ in TRUNKS if trunk == net]
        core.strap(net, min(xs) - 1.5, low, max(xs) + 1.5, high)


def draw(layout):
    core = Core(layout)

    # device rows, the lower half turned
    for sign in (1, -1):
        for kind, base in UPPER_ROWS:
            draw_row(core, kind, base, sign)
    draw_resistors(core)

    # Wells: each row's own, the T1 rows joined by a spine on the left, the T2
    # rows on the right, and the two tails rows by one spine on either side
    # (a ring round the resistors). The pair spines run 2 um outside the tails'.
    row_edge = HALF + WELL_MARGIN
    tail_spine = (row_edge - 1.0, row_edge + 2.0)
    pair_spine = (tail_spine[1] + 2.0, tail_spine[1] + 5.0)
    for kind, base in UPPER_ROWS:
        left, right = -row_edge, row_edge
        if kind == "T1":
            left = -pair_spine[1]
        elif kind == "T2":
            right = pair_spine[1]
        for sign in (1, -1):
            low, high = span(0, ROW_HEIGHT, sign, base)
            core.box(NWELL, left, low, right, high)
    reach = {kind: base + ROW_HEIGHT for kind, base in UPPER_ROWS}
    core.box(NWELL, -pair_spine[1], -reach["T1"], -pair_spine[0], reach["T1"])
    core.box(NWELL, pair_spine[0], -reach["T2"], pair_spine[1], reach["T2"])
    for side in (-1, 1):
        core.box(NWELL, side * tail_spine[0], -reach["tails"], side * tail_spine[1], reach["tails"])

    # substrate ring on VSS, its corners joined in Metal1
    ring_x, ring_y = pair_spine[1] + 3.0, reach["dummy"] + 3.0
    across = core.pcell("ptap1", w=f"{2 * ring_x + 2:g}u", l="1u")
    along = core.pcell("ptap1", w="1u", l=f"{2 * ring_y - 4:g}u")
    for sign in (-1, 1):
        core.place(across, db.DTrans(-ring_x - 1, ring_y if sign > 0 else -ring_y - 1))
        core.place(along, db.DTrans(ring_x if sign > 0 else -ring_x - 1, -ring_y + 2))
        for corner in (-1, 1):
            x = sign * (ring_x + 0.5)
            core.box(METAL1, x - 0.42, corner * (ring_y - 2.5), x + 0.42, corner * (ring_y + 0.5))

    # trunks over the Metal2 of their net, with a via at every crossing
    for net, x, width in TRUNKS:
        crossed = [box for strap_net, box in core.metal2 if strap_net == net and box.left < x < box.right]
        top = max(max(box.top, -box.bottom) for box in crossed)
        trunk = db.DBox(x - width / 2, -top, x + width / 2, top)
        core.box(METAL3, trunk.left, trunk.bottom, trunk.right, trunk.top)
        for box in crossed:
            cross = box & trunk
            core.vias(VIA2, cross.left + 0.06, cross.bottom + 0.06, cross.right - 0.06, cross.top - 0.06)

    # labels on the uppermost Metal2 of each net that crosses the centre line
    for net in LABELS:
        box = max((box for strap_net, box in core.metal2 if strap_net == net and box.left < 0 < box.right),
                  key=lambda box: box.top)
        core.top.shapes(layout.layer(*METAL2_TEXT)).insert(db.DText(net, db.DTrans(0, box.center().y)))
    core.top.shapes(layout.layer(*METAL1_TEXT)).insert(db.DText("VSS", db.DTrans(0, ring_y + 0.5)))
    return core.top


# Centroids, measured on the drawn gates and resistor bodies

GROUPS = {
    "T1 (XM1P, XM1N)": ("XM1P", "XM1N"), "T2 (XM2F, XM2R)": ("XM2F", "XM2R"),
    "XM1P": ("XM1P",), "XM1N": ("XM1N",), "XM2F": ("XM2F",), "XM2R": ("XM2R",),
    "T1 resistors": ("XR1P", "XR1N"), "T2 resistors": ("XR2F", "XR2R"),
    "XR1P": ("XR1P",), "XR1N": ("XR1N",), "XR2F": ("XR2F",), "XR2R": ("XR2R",),
    "tails (XMT1, XMT2)": ("XMT1", "XMT2"), "XMT1": ("XMT1",), "XMT2": ("XMT2",),
}


def main():
    matching.write_block(draw, GDS, GROUPS, LIMIT_UM)


if __name__ == "__main__":
    main()
