"""Mudlin drawn cells"""

import os
import sys
import tempfile

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")

# Layers (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "MIM": (36, 0), "Vmim": (129, 0),
}
PIN_DATATYPE = 2


def load_kit():
    """Load the technology and the kit's PCell library SG13_dev."""
    if not os.path.isdir(KIT):
        sys.exit(f"layout: no IHP SG13G2 KLayout set-up at {KIT}")
    if not db.Technology.has_technology("sg13g2"):
        technology = db.Technology.create_technology("sg13g2")
        technology.load(os.path.join(KIT, "tech", "sg13g2.lyt"))
    sys.path.insert(0, os.path.join(KIT, "python"))
    sys.path.insert(0, os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))

    # Give the PCell loader a temporary folder of its own
    # It writes and deletes fixed file names there, so two builds at once (the planted faults are
    # built side by side) deleted each other's files.
    tempfile.tempdir = tempfile.mkdtemp(prefix="mudlin_layout_")
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    return layout


def um(value):
    """Microns to database units (1 nm)."""
    return int(round(value * 1000))


def layer(layout, name, datatype=None):
    number, default = LAYERS[name]
    return layout.layer(number, default if datatype is None else datatype)


def device(cell, kind, x, y, rotation=0, mirror=False, **params):
    """Place one kit PCell (nmos, pmos, rppd, cmim, ntap1, ptap1, via_stack) with its origin at x, y um."""
    layout = cell.layout()
    variant = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
    if variant is None:
        raise RuntimeError(f"layout: the kit has no PCell {kind}")
    trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
    return cell.insert(db.DCellInstArray(variant.cell_index(), trans))


def rect(cell, name, x1, y1, x2, y2, datatype=None):
    """Draw a box on a named layer, corners in um."""
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell.layout(), name, datatype)).insert(box)
    return box


def pin(cell, name, net, x1, y1, x2, y2):
    """Draw a port on metal, its pin shape and its label, in the top cell."""
    rect(cell, name, x1, y1, x2, y2)
    rect(cell, name, x1, y1, x2, y2, PIN_DATATYPE)
    text = db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
    cell.shapes(layer(cell.layout(), name, PIN_DATATYPE)).insert(text)


# Cells, each drawn by one function into its own GDS
CELLS = {}


def drawn(name):
    def register(function):
        CELLS[name] = function
        return function
    return register


# Comparator

# Rows, rails and tracks of the comparator, in um from the vertical axis and the NMOS active bottom
COMPARATOR_PMOS_TOP = 9.0
COMPARATOR_TRACK_PITCH = 0.52
COMPARATOR_TRACKS = {
    "Q": 0, "SETB": 1, "XP": 2, "SET": 3, "RST": 3, "CLK": 4, "SB": 5, "RB": 5, "XN": 6, "RSTB": 7, "QB": 8,
}
COMPARATOR_INPUTS = {"INN": -1.53, "INP": -2.39}
COMPARATOR_SHIELDS = (-1.10, -1.96, -2.82)
COMPARATOR_INPUT_PAD = -0.85
COMPARATOR_CLOCK_LINE = -4.45
COMPARATOR_CLOCK_EDGE = 12.0
COMPARATOR_STRAP = (-0.44, -0.24)
COMPARATOR_VSS_RAIL = (-3.9, -2.9)
COMPARATOR_VDD_RAIL = (COMPARATOR_PMOS_TOP + 0.35, COMPARATOR_PMOS_TOP + 2.05)
COMPARATOR_HALF_WIDTH = 12.3

# Left half of the comparator, mirrored to the right
# Each device lists its stripes from the axis outwards as (distance, role): "rail", "strap",
# "via" (a column to a track), "drop" (Metal2 down to the VSS rail) or "dummy". The gate pad sits on
# the channel side over the stripe named by pad, or under the gates for "below". Latch devices swap
# their nets in the right half, and the tail device is drawn once across the axis.
COMPARATOR_DEVICES = [
    # name, kind, w, l, ng, stripes, pad stripe, gate net, nets by stripe, mirrored name
    ("XMT", "nmos", 2.0, 0.13, 2, [(0.51, "drop"), (0.0, "strap"), (-0.51, "drop")], "below", "CLK",
     ["VSS", "TAIL", "VSS"], "XMT"),
    ("XM2A", "nmos", 2.0, 0.30, 1, [(1.37, "via"), (2.05, "strap")], "below", "INN", ["XN", "TAIL"], "XM2B"),
    ("XM1A", "nmos", 2.0, 0.30, 1, [(2.61, "strap"), (3.29, "via")], "below", "INP", ["TAIL", "XP"], "XM1B"),
    ("XD1", "nmos", 2.0, 0.30, 1, [(3.85, "dummy"), (4.53, "dummy")], None, "VSS", ["VSS", "VSS"], "XD2"),
    ("XM3", "nmos", 2.0, 0.13, 2, [(5.94, "strap"), (6.45, "via"), (6.96, "via")], 5.94, "RSTB",
     ["XP", "SETB", "XP"], "XM4"),
    ("XM11", "nmos", 0.5, 0.13, 1, [(7.52, "rail"), (8.03, "via")], 7.52, "SETB", ["VSS", "SET"], "XM13"),
    ("XM15", "nmos", 0.5, 0.13, 1, [(8.59, "rail"), (9.10, "via")], 8.59, "SET", ["VSS", "SB"], "XM17"),
    ("XM22", "nmos", 1.0, 0.13, 1, [(9.66, "rail"), (10.17, "strap")], 9.66, "SB", ["VSS", "MIDQ"], "XM26"),
    ("XM21", "nmos", 1.0, 0.13, 1, [(10.73, "strap"), (11.24, "via")], 10.73, "QB", ["MIDQ", "Q"], "XM25"),
    ("XM9", "pmos", 0.5, 0.13, 1, [(3.80, "via"), (4.31, "rail")], 4.31, "CLK", ["XP", "VDD"], "XM10"),
    ("XM7", "pmos", 0.5, 0.13, 1, [(4.87, "rail"), (5.38, "via")], 4.87, "CLK", ["VDD", "SETB"], "XM8"),
    ("XM5", "pmos", 1.0, 0.13, 1, [(5.94, "rail"), (6.45, "via")], 5.94, "RSTB", ["VDD", "SETB"], "XM6"),
    ("XM12", "pmos", 1.0, 0.13, 1, [(7.52, "rail"), (8.03, "via")], 7.52, "SETB", ["VDD", "SET"], "XM14"),
    ("XM16", "pmos", 1.0, 0.13, 1, [(8.59, "rail"), (9.10, "via")], 8.59, "SET", ["VDD", "SB"], "XM18"),
    ("XM19", "pmos", 1.0, 0.13, 1, [(9.66, "rail"), (10.17, "via")], 9.66, "SB", ["VDD", "Q"], "XM23"),
    ("XM20", "pmos", 1.0, 0.13, 1, [(10.73, "rail"), (11.24, "via")], 10.73, "QB", ["VDD", "Q"], "XM24"),
]
COMPARATOR_SWAP = {"XP": "XN", "SETB": "RSTB", "SET": "RST", "SB": "RB", "Q": "QB", "MIDQ": "MIDQB"}
COMPARATOR_SHARED = {"XMT", "XM2A", "XM1A", "XD1"}

# Straps on Metal1 below the NMOS row, by net, in x of the left half (mirrored where swapped)
COMPARATOR_STRAPS = [("TAIL", -2.61, 2.61, False), ("XP", -6.96, -5.94, True), ("MIDQ", -10.73, -10.17, True)]


def comparator_net(net, right):
    """A net of the right half is the mirror net of the left's."""
    if not right:
        return net
    swapped = {**COMPARATOR_SWAP, **{value: key for key, value in COMPARATOR_SWAP.items()}}
    return swapped.get(net, net)


def comparator_track(net):
    return 3.0 + COMPARATOR_TRACK_PITCH * COMPARATOR_TRACKS[net]


def via1(cell, x, y):
    """Via1 with its Metal1 and Metal2 landing, endcaps vertical."""
    rect(cell, "Metal1", x - 0.11, y - 0.15, x + 0.11, y + 0.15)
    rect(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "Metal2", x - 0.11, y - 0.15, x + 0.11, y + 0.15)


def via2(cell, x, y):
    """Via2 between a Metal2 column and a Metal3 track."""
    rect(cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def gate_pad(cell, x, y):
    """Poly contact with a Via1 on top, centred at x, y."""
    rect(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, "Metal1", x - 0.15, y - 0.17, x + 0.15, y + 0.17)
    rect(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "Metal2", x - 0.11, y - 0.15, x + 0.11, y + 0.15)


def comparator_device(cell, kind, w, l, ng, stripes, pad, right):
    """Place one MOS with its stripes at the given distances, draw its terminals, return them.

    Terminals come back as (x, y, role, index); a gate pad has the index None.
    """
    side = 1 if right else -1
    xs = sorted(side * distance for distance, _ in stripes)
    pitch = 0.51 if l < 0.2 else 0.68
    origin = xs[0] - 0.15
    nmos = kind == "nmos"
    bottom = 0.0 if nmos else COMPARATOR_PMOS_TOP - w / ng
    top = bottom + w / ng
    device(cell, kind, origin, bottom, w=f"{w}u", l=f"{l}u", ng=ng)
    gates = [origin + 0.34 + l / 2 + index * pitch for index in range(ng)]

    # Extend the gates to one pad on the channel side
    edge, centre = (top, top + 0.40) if nmos else (bottom, bottom - 0.40)
    terminals = []
    if pad == "below":
        pad_x = sum(gates) / len(gates)
        for gate in gates:
            rect(cell, "GatPoly", gate - l / 2, COMPARATOR_INPUT_PAD, gate + l / 2, 0.0)
        rect(cell, "GatPoly", min(gates[0] - l / 2, pad_x - 0.15), COMPARATOR_INPUT_PAD - 0.15,
             max(gates[-1] + l / 2, pad_x + 0.15), COMPARATOR_INPUT_PAD + 0.15)
        gate_pad(cell, pad_x, COMPARATOR_INPUT_PAD)
        terminals.append((pad_x, COMPARATOR_INPUT_PAD, "below", None))
    elif pad is not None:
        pad_x = side * pad
        for gate in gates:
            rect(cell, "GatPoly", gate - l / 2, edge, gate + l / 2, centre)
        rect(cell, "GatPoly", min(gates[0] - l / 2, pad_x - 0.15), centre - 0.15,
             max(gates[-1] + l / 2, pad_x + 0.15), centre + 0.15)
        gate_pad(cell, pad_x, centre)
        terminals.append((pad_x, centre, "gate", None))

    # Draw the stripe connections
    for index, (distance, role) in enumerate(stripes):
        x = side * distance
        if role == "via":
            y = top - 0.15 if nmos else bottom + 0.15
            via1(cell, x, y)
            terminals.append((x, y, "via", index))
        elif role == "drop":
            via1(cell, x, 0.15)
            rect(cell, "Metal2", x - 0.11, COMPARATOR_VSS_RAIL[1] - 0.1, x + 0.11, 0.3)
        elif role == "strap":
            rect(cell, "Metal1", x - 0.08, COMPARATOR_STRAP[0], x + 0.08, 0.0)
        elif role == "rail" and nmos:
            rect(cell, "Metal1", x - 0.08, COMPARATOR_VSS_RAIL[1] - 0.05, x + 0.08, 0.0)
        elif role == "rail":
            rect(cell, "Metal1", x - 0.08, top, x + 0.08, COMPARATOR_VDD_RAIL[0] + 0.05)

    # Tie a dummy's stripes and gate to VSS below it
    if any(role == "dummy" for _, role in stripes):
        left, right_edge = xs[0] - 0.08, xs[-1] + 0.08
        rect(cell, "Metal1", left, COMPARATOR_VSS_RAIL[1] - 0.05, right_edge, 0.0)
        for gate in gates:
            rect(cell, "GatPoly", gate - 0.15, -0.55, gate + 0.15, 0.0)
            rect(cell, "Cont", gate - 0.08, -0.48, gate + 0.08, -0.32)
    return terminals


def comparator_rail(cell, net, y1, y2, tap, gaps=()):
    """Supply rail on Metal1 and Metal2 over a tap strip, Via1 every micron.

    Metal2 stops short of the edges and leaves gaps (x1, x2) where clock columns cross the rail.
    """
    half = COMPARATOR_HALF_WIDTH
    length = 2 * half - 0.2
    if tap == "ptap1":
        device(cell, "ptap1", half - 0.1, y1 + 0.2, rotation=90, w="0.6u", l=f"{length:.2f}u")
    else:
        device(cell, "ntap1", half - 0.1, y1 + 0.45, rotation=90, w="1u", l=f"{length:.2f}u")
    pin(cell, "Metal1", net, -half, y1, half, y2)
    edges = [-half + 0.7] + [x for gap in gaps for x in gap] + [half - 0.7]
    for left, right in zip(edges[::2], edges[1::2]):
        rect(cell, "Metal2", left, y1, right, y2)
    middle = (y1 + y2) / 2
    for index in range(int(2 * half) - 1):
        x = -half + 1.0 + index
        if not any(left - 0.4 < x < right + 0.4 for left, right in gaps):
            rect(cell, "Via1", x - 0.095, middle - 0.095, x + 0.095, middle + 0.095)


@drawn("comparator")
def comparator(cell):
    """StrongARM comparator: NMOS row with the input pair, PMOS row, tracks between."""
    columns = {}
    inputs = {}

    # Place both halves and collect their terminals by column
    for name, kind, w, l, ng, stripes, pad, gate_net, nets, mirror_name in COMPARATOR_DEVICES:
        for right in (False,) if name == mirror_name else (False, True):
            mirrored = right and name not in COMPARATOR_SHARED
            terminals = comparator_device(cell, kind, w, l, ng, stripes, pad, right)
            for x, y, role, index in terminals:
                net = gate_net if index is None else nets[index]
                net = comparator_net(net, mirrored)
                if role == "below":
                    inputs.setdefault(net, []).append(x)
                else:
                    columns.setdefault((round(x, 3), net), []).append(y)

    # Run the inputs under the NMOS row on Metal3, away from the drains
    # Both lines and all four stubs have one length, so that INP and INN carry equal capacitance.
    clock = inputs.pop("CLK")
    bottom = min(COMPARATOR_INPUTS.values())
    reach = max(abs(x) for xs in inputs.values() for x in xs)
    for net, xs in inputs.items():
        line = COMPARATOR_INPUTS[net]
        for x in xs:
            rect(cell, "Metal2", x - 0.11, bottom - 0.15, x + 0.11, COMPARATOR_INPUT_PAD + 0.15)
            via2(cell, x, line)
        pin(cell, "Metal3", net, -reach - 0.16, line - 0.11, reach + 0.16, line + 0.11)

    # Shield both input lines with VSS on Metal3, tied through the dummies
    # Behind 24 kohm each input keeps a kick from the clock edge for about a decision time, so the
    # clock and the tail must couple to INP and INN alike. A difference of 0.1 fF gave about 8 mV of offset.
    dummy = 4.19  # gate of XD1, inside its VSS block
    for x in (-dummy, dummy):
        rect(cell, "Metal2", x - 0.11, COMPARATOR_SHIELDS[-1] - 0.15, x + 0.11, COMPARATOR_SHIELDS[0] + 0.15)
        via1(cell, x, COMPARATOR_SHIELDS[0])
        for line in COMPARATOR_SHIELDS:
            via2(cell, x, line)
    for line in COMPARATOR_SHIELDS:
        rect(cell, "Metal3", -dummy - 0.16, line - 0.11, dummy + 0.16, line + 0.11)

    # Bring the clock under the VSS rail and up both edges to its track
    # A clock column on the axis sat between the XN drains and gave 0.3 fF more on XN than on XP, and a
    # clock line beside the INP line kicked INP alone, so the rail now lies between them.
    line, edge = COMPARATOR_CLOCK_LINE, COMPARATOR_CLOCK_EDGE
    for x in clock:
        rect(cell, "Metal2", x - 0.11, line - 0.15, x + 0.11, COMPARATOR_INPUT_PAD + 0.15)
        via2(cell, x, line)
    for x in (-edge, edge):
        via2(cell, x, line)
        columns[(x, "CLK")] = [line]
    pin(cell, "Metal3", "CLK", -edge - 0.16, line - 0.11, edge + 0.16, line + 0.11)

    # Join the terminals of one net in one column down to its track
    # Every column spans evenly about the clock track, so that it crosses both tracks of each mirrored
    # pair of nets or neither. Clock coupling to one latch node alone shifts the trip point by several mV.
    centre = comparator_track("CLK")
    spans = {}
    for (x, net), ys in columns.items():
        low, high = min(ys + [comparator_track(net)]), max(ys + [comparator_track(net)])
        if abs(x) != COMPARATOR_CLOCK_EDGE:
            low = max(min(low, 2 * centre - high), 0.3)
            high = min(max(high, 2 * centre - low), COMPARATOR_PMOS_TOP - 0.3)
        spans[(x, net)] = (low, high)

    # Stretch each column to its mirror's length
    # The tracks of a mirrored pair of nets lie at different heights, so their columns differ otherwise.
    stretched = {}
    for (x, net), (low, high) in spans.items():
        for key in ((round(-x, 3), net), (round(-x, 3), comparator_net(net, True))):
            if key in spans:
                low, high = min(low, spans[key][0]), max(high, spans[key][1])
        stretched[(x, net)] = (low, high)

    # Draw the columns and their vias to the tracks
    segments = {}
    for (x, net), (low, high) in stretched.items():
        rect(cell, "Metal2", x - 0.11, low - 0.15, x + 0.11, high + 0.15)
        via2(cell, x, comparator_track(net))
        segments.setdefault(net, []).append(x)

    # Run each net along its track on Metal3, as long as its mirror net
    pairs = {**COMPARATOR_SWAP, **{value: key for key, value in COMPARATOR_SWAP.items()}}
    ports = {"Q", "QB"}
    for net, xs in segments.items():
        mirror = [-x for x in segments.get(pairs.get(net, net), [])]
        track = comparator_track(net)
        box = (min(xs + mirror) - 0.16, track - 0.11, max(xs + mirror) + 0.16, track + 0.11)
        if net in ports:
            pin(cell, "Metal3", net, *box)
        else:
            rect(cell, "Metal3", *box)

    # Join sources below the NMOS row
    # The tail strap runs on past both input gates and both drains of the pair, so that it lies over
    # INP and INN alike.
    for x in (-3.45, 2.61):
        rect(cell, "Metal1", x, COMPARATOR_STRAP[0], x + 0.84, COMPARATOR_STRAP[1])
    for net, x1, x2, swapped in COMPARATOR_STRAPS:
        pieces = [(x1, x2), (-x2, -x1)] if swapped else [(x1, x2)]
        for left, right in pieces:
            rect(cell, "Metal1", left - 0.08, COMPARATOR_STRAP[0], right + 0.08, COMPARATOR_STRAP[1])
            for x in (left, right):
                rect(cell, "Metal1", x - 0.08, COMPARATOR_STRAP[0], x + 0.08, 0.0)

    # Draw the rails, the wells and the PMOS implant
    comparator_rail(cell, "VSS", *COMPARATOR_VSS_RAIL, "ptap1", gaps=[(-0.32, 0.32)])
    comparator_rail(cell, "VDD", *COMPARATOR_VDD_RAIL, "ntap1")
    half = COMPARATOR_HALF_WIDTH
    rect(cell, "NWell", -half - 0.2, COMPARATOR_PMOS_TOP - 1.35, half + 0.2, COMPARATOR_VDD_RAIL[1] + 0.3)
    rect(cell, "pSD", -11.6, COMPARATOR_PMOS_TOP - 1.3, 11.6, COMPARATOR_PMOS_TOP + 0.3)


# Capacitor arrays and resistors (network1, trim_bank1)

VIA = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
       "Via4": ("Metal4", "Metal5")}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]

UNIT = 10.15
PITCH = 12.0
GAP = PITCH - UNIT
ROWS = 4
EXTENSION = 3.2
TM1_INSET = 0.035
STRIPE_SLOTS = (1.0, 4.075, 7.15)
STRIPE_WIDTH = 2.0


def cut(cell, name, x, y, size=0.19):
    """Draw one square via or contact centred on x, y, snapped to the 5 nm grid."""
    x, y = round(x / 0.005) * 0.005, round(y / 0.005) * 0.005
    rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, x, y, bottom, top):
    """Via stack between two metals, with 0.4 um landing pads."""
    start, stop = STACK.index(bottom), STACK.index(top)
    for name in STACK[start:stop + 1]:
        if name.startswith("Via"):
            cut(cell, name, x, y)
        elif name not in (bottom, top):
            rect(cell, name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via_row(cell, name, x1, x2, y, pitch=0.5):
    """A row of vias along a wire from x1 to x2."""
    count = max(1, int((x2 - x1) / pitch))
    for index in range(count):
        cut(cell, name, x1 + (x2 - x1) * (index + 0.5) / count, y)


# Unit capacitor array
def unit_origin(column, row):
    return column * PITCH, row * PITCH


def cap_units(cell, columns, rows):
    for column in columns:
        for row in rows:
            x, y = unit_origin(column, row)
            device(cell, "cmim", x, y, w=f"{UNIT}u", l=f"{UNIT}u")


def top_plate_mesh(cell, nets, left_edge=False, right_edge=False):
    """Join the top plates of neighbouring units of one net on TopMetal1.

    nets maps (column, row) to the top-plate net. Units of different nets keep the
    full TopMetal1 space between their plates. An abutting edge gets half a gap of
    metal, so that the neighbouring cell's plates join on contact."""
    low, high = TM1_INSET, UNIT - TM1_INSET
    for (column, row), net in nets.items():
        x, y = unit_origin(column, row)
        if nets.get((column + 1, row)) == net:
            rect(cell, "TopMetal1", x + high, y + low, x + PITCH + low, y + high)
        if nets.get((column, row + 1)) == net:
            rect(cell, "TopMetal1", x + low, y + high, x + high, y + PITCH + low)
        corner = [nets.get((column + dx, row + dy)) for dx, dy in ((1, 0), (0, 1), (1, 1))]
        if corner == [net] * 3:
            rect(cell, "TopMetal1", x + high, y + high, x + PITCH + low, y + PITCH + low)
    columns = [column for column, _ in nets]
    for edge, column, sign in ((left_edge, min(columns), -1), (right_edge, max(columns), 1)):
        if not edge:
            continue
        x = unit_origin(column, 0)[0] + (UNIT + GAP / 2 if sign > 0 else -GAP / 2)
        inner = unit_origin(column, 0)[0] + (high if sign > 0 else low)
        rows = sorted(row for c, row in nets if c == column)
        y1 = unit_origin(0, rows[0])[1] + low
        y2 = unit_origin(0, rows[-1])[1] + high
        rect(cell, "TopMetal1", inner, y1, x, y2)


def dummy_strip(cell, net_columns, row, side):
    """Short a row of edge dummies: their bottom plates reach out past the array
    and meet the top plate through TopVia1, so LVS drops them."""
    first, last = net_columns
    x1 = unit_origin(first, 0)[0]
    x2 = unit_origin(last, 0)[0] + UNIT
    y = unit_origin(0, row)[1]
    if side < 0:
        y1, y2 = y - 0.6 - EXTENSION + 0.6, y - 0.6
        mesh = (y1, y + TM1_INSET)
    else:
        y1, y2 = y + UNIT + 0.6, y + UNIT + EXTENSION
        mesh = (y + UNIT - TM1_INSET, y2)
    rect(cell, "Metal5", x1 - 0.6, min(y1, y2), x2 + 0.6, max(y1, y2))
    rect(cell, "TopMetal1", x1 + TM1_INSET, mesh[0], x2 - TM1_INSET, mesh[1])
    middle = (y1 + y2) / 2
    count = int((x2 - x1 - 1.0) / 1.0)
    for index in range(count):
        cut(cell, "TopVia1", x1 + 0.7 + index * 1.0, middle, 0.42)


def dummy_column(cell, column, rows):
    """Short a column of edge dummies from its outer side."""
    x = unit_origin(column, 0)[0]
    y1 = unit_origin(0, rows[0])[1]
    y2 = unit_origin(0, rows[-1])[1] + UNIT
    rect(cell, "Metal5", x - 0.6, y1 - 0.6, x + UNIT + EXTENSION, y2 + 0.6)
    rect(cell, "TopMetal1", x + TM1_INSET, y1 + TM1_INSET, x + UNIT + EXTENSION, y2 - TM1_INSET)
    middle = x + UNIT + 0.6 + (EXTENSION - 0.6) / 2
    count = int((y2 - y1 - 1.0) / 1.0)
    for index in range(count):
        cut(cell, "TopVia1", middle, y1 + 0.7 + index * 1.0, 0.42)


def stripe_x(column, slot):
    return unit_origin(column, 0)[0] + STRIPE_SLOTS[slot]


def bottom_plate_tap(cell, column, row, slot):
    """Via4 field from a unit's bottom plate down to its Metal4 stripe."""
    x0 = stripe_x(column, slot)
    y0 = unit_origin(column, row)[1]
    for i in range(3):
        for j in range(11):
            x = x0 + 0.52 + 0.48 * i
            y = y0 + 1.0 + 0.8 * j
            rect(cell, "Via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stripe(cell, column, slot, y1, y2):
    x = stripe_x(column, slot)
    rect(cell, "Metal4", x, y1, x + STRIPE_WIDTH, y2)


def stripe_to_bus(cell, column, slot, bus_y):
    x = stripe_x(column, slot)
    via_row(cell, "Via3", x + 0.3, x + STRIPE_WIDTH - 0.3, bus_y, 0.45)


def bus(cell, x1, x2, y, layer_name="Metal3", width=0.6):
    rect(cell, layer_name, x1, y - width / 2, x2, y + width / 2)


# Resistor rows
class ResistorRow:
    """Straight rppd units standing in one row, bottoms aligned, with one Metal2
    track a net in the channel above and below."""

    def __init__(self, cell, y, top_channel, bottom_channel):
        self.cell = cell
        self.y = y
        self.units = []
        self.terminals = []
        self.tracks = {}
        self.top_channel = top_channel
        self.bottom_channel = bottom_channel

    def add(self, x, w, length, bottom, top):
        device(self.cell, "rppd", x, self.y, w=f"{w}u", l=f"{length}u", b="0")
        self.units.append((x, w, length))
        centre = x + w / 2
        if bottom is not None:
            self.terminals.append((centre, "bottom", bottom, self.y - 0.28))
        if top is not None:
            self.terminals.append((centre, "top", top, self.y + length + 0.28))

    def chain(self, x, pitch, w, length, first, last, count, start_top):
        """count series units from first to last, neighbours linked on Metal1."""
        for index in range(count):
            ux = x + index * pitch
            start, end = ("top", "bottom") if start_top else ("bottom", "top")
            ends = {"top": None, "bottom": None}
            if index == 0:
                ends[start] = first
            if index == count - 1:
                ends[end] = last
            self.add(ux, w, length, ends["bottom"], ends["top"])
            if index < count - 1:
                y = self.y + length + 0.13 if end == "top" else self.y - 0.43
                rect(self.cell, "Metal1", ux + 0.02, y, ux + pitch + w - 0.02, y + 0.3)
            start_top = end == "top"
        return x + (count - 1) * pitch

    def track_y(self, net, side):
        key = (net, side)
        if key not in self.tracks:
            channel = self.top_channel if side == "top" else self.bottom_channel
            used = [value for (_, s), value in self.tracks.items() if s == side]
            self.tracks[key] = channel(len(used))
        return self.tracks[key]

    def feed(self, x, net):
        """Metal1 line through the row joining a net's two tracks."""
        self.terminals.append((x, "feed", net, None))

    def route(self):
        spans = {}
        for x, side, net, head_y in self.terminals:
            sides = ("top", "bottom") if side == "feed" else (side,)
            for s in sides:
                y = self.track_y(net, s)
                spans.setdefault((net, s), []).append(x)
                cut(self.cell, "Via1", x, y)
            if side == "feed":
                y1, y2 = self.track_y(net, "bottom"), self.track_y(net, "top")
            else:
                y1, y2 = head_y, self.track_y(net, side)
            rect(self.cell, "Metal1", x - 0.15, min(y1, y2) - 0.15, x + 0.15, max(y1, y2) + 0.15)
        for (net, side), xs in spans.items():
            y = self.tracks[(net, side)]
            rect(self.cell, "Metal2", min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)
        return spans


# Transistors with their own Metal2 straps
def mos(cell, kind, x, y, w, ng, gate_reach=(), strap_reach=((), ())):
    """One kit MOS with even strips on strap A (0.55 um below the active), odd strips
    on strap B (1.25 um below) and a poly gate bar with a Metal1 strap above.

    Returns the strap and gate y positions and the x span of the device."""
    height = w / ng
    device(cell, kind, x, y, w=f"{w:g}u", l="0.13u", ng=str(ng))
    strap_a, strap_b = y - 0.55, y - 1.25
    xs = [x + 0.15 + 0.51 * index for index in range(ng + 1)]
    for index, strip in enumerate(xs):
        strap_y = strap_a if index % 2 == 0 else strap_b
        rect(cell, "Metal1", strip - 0.08, strap_y - 0.145, strip + 0.08, y)
        rect(cell, "Metal1", strip - 0.145, strap_y - 0.145, strip + 0.145, strap_y + 0.145)
        cut(cell, "Via1", strip, strap_y)
    for strap_y, strips, reach in ((strap_a, xs[0::2], strap_reach[0]), (strap_b, xs[1::2], strap_reach[1])):
        left = min(list(strips) + list(reach)) - 0.2
        right = max(list(strips) + list(reach)) + 0.2
        rect(cell, "Metal2", left, strap_y - 0.2, right, strap_y + 0.2)

    # Gate bar and strap
    gates = [x + 0.405 + 0.51 * index for index in range(ng)]
    rect(cell, "GatPoly", gates[0] - 0.165, y + height + 0.12, gates[-1] + 0.165, y + height + 0.6)
    for gate in gates:
        cut(cell, "Cont", gate, y + height + 0.36, 0.16)
    gate_y = y + height + 0.38
    left = min(gates + list(gate_reach)) - 0.15
    right = max(gates + list(gate_reach)) + 0.15
    rect(cell, "Metal1", left, y + height + 0.24, right, y + height + 0.52)
    return {"a": strap_a, "b": strap_b, "gate": gate_y, "x1": x, "x2": x + 0.51 * ng + 0.3, "top": y + height,
            "sources": xs[0::2]}


def tap_strip(cell, kind, x1, x2, y):
    """A 1 um wide tap from x1 to x2 with its bottom edge at y."""
    length = round(x2 - x1, 2)
    device(cell, kind, x1 + length, y, rotation=90, w="1u", l=f"{length}u")
    return y + 0.5


# network1 floor plan
NETWORK_COLUMNS = 17
NETWORK_HALF = 8


def network_nets():
    """Top-plate net of every unit: P on the left, N on the right, the middle column shared."""
    nets = {}
    for column in range(NETWORK_COLUMNS):
        for row in range(-1, ROWS + 1):
            if column < NETWORK_HALF:
                net = "OUTP"
            elif column > NETWORK_HALF:
                net = "OUTN"
            else:
                net = "OUTP" if row < 2 else "OUTN"
            nets[(column, row)] = net
    return nets


@drawn("network1")
def network1(cell):
    nets = network_nets()

    # Fixed C1 array
    cap_units(cell, range(NETWORK_COLUMNS), range(-1, ROWS + 1))
    top_plate_mesh(cell, nets, left_edge=True, right_edge=True)
    dummy_strip(cell, (0, NETWORK_HALF), -1, -1)
    dummy_strip(cell, (NETWORK_HALF + 1, NETWORK_COLUMNS - 1), -1, -1)
    dummy_strip(cell, (0, NETWORK_HALF - 1), ROWS, 1)
    dummy_strip(cell, (NETWORK_HALF, NETWORK_COLUMNS - 1), ROWS, 1)

    # Bottom plates on Metal4 stripes, buses under the dummy rows
    low_bus = -PITCH + 8.5
    high_bus = ROWS * PITCH + 1.65
    for column in range(NETWORK_COLUMNS):
        if column == NETWORK_HALF:
            stripe(cell, column, 1, low_bus - 0.3, PITCH + 9.5)
            stripe(cell, column, 1, 2 * PITCH + 0.65, high_bus + 0.3)
        else:
            stripe(cell, column, 1, low_bus - 0.3, high_bus + 0.3)
        for row in range(ROWS):
            bottom_plate_tap(cell, column, row, 1)
        stripe_to_bus(cell, column, 1, low_bus)
        stripe_to_bus(cell, column, 1, high_bus)
    left = stripe_x(0, 1)
    middle = stripe_x(NETWORK_HALF, 1)
    right = stripe_x(NETWORK_COLUMNS - 1, 1) + STRIPE_WIDTH
    bus(cell, left, middle + STRIPE_WIDTH, low_bus)
    bus(cell, stripe_x(NETWORK_HALF + 1, 1), right, low_bus)
    bus(cell, left, stripe_x(NETWORK_HALF - 1, 1) + STRIPE_WIDTH, high_bus)
    bus(cell, middle, right, high_bus)
    pin(cell, "Metal3", "SUMP", left, high_bus - 0.3, left + 2.0, high_bus + 0.3)
    pin(cell, "Metal3", "SUMN", right - 2.0, high_bus - 0.3, right, high_bus + 0.3)
    top = ROWS * PITCH + UNIT + EXTENSION
    pin(cell, "TopMetal1", "OUTP", 10.0, top - 2.0, 20.0, top)
    pin(cell, "TopMetal1", "OUTN", right - 20.0, top - 2.0, right - 10.0, top)

    # Resistor row under the array
    top_channel = -PITCH - 0.6 - EXTENSION - 1.8
    wide, narrow = 3.0, 1.5
    length_unit = 77.11
    arm_outer, arm_inner, bridge = 81.78, 75.465, 65.805
    row_y = top_channel - 0.6 * 12 - max(arm_outer, length_unit) - 1.2
    bottom_channel = row_y - 1.6
    row = ResistorRow(cell, row_y, lambda index: top_channel - 0.6 * index,
                      lambda index: bottom_channel - 0.6 * index)

    # Place the matched units: Rin and Rdac1 interleaved, then the reference divider
    x = 2.0
    row.add(x, 2, length_unit, "VSS", "VSS")
    x += wide
    matched = [("DACP", "DP1", "DP2", "DP3", "SUMP"), ("DACN", "DN1", "DN2", "DN3", "SUMN")]
    order = [(0, 0), (1, 0), (0, 1), (1, 1), "INP", "INN", (1, 2), (0, 2), (1, 3), (0, 3)]
    for item in order:
        if item == "INP":
            row.add(x, 2, length_unit, "INP", "SUMP")
        elif item == "INN":
            row.add(x, 2, length_unit, "INN", "SUMN")
        else:
            side, index = item
            nodes = matched[side]
            # odd units run top to bottom, so both ends of the chain land on the top channel
            if index % 2 == 0:
                row.add(x, 2, length_unit, nodes[index + 1], nodes[index])
            else:
                row.add(x, 2, length_unit, nodes[index], nodes[index + 1])
        x += wide
    divider = [("DACP", "RFP1", "RFP2", "RFP3", "REF"), ("DACN", "RFN1", "RFN2", "RFN3", "REF")]
    for index in range(4):
        for nodes in divider:
            if index % 2 == 0:
                row.add(x, 2, length_unit, nodes[index + 1], nodes[index])
            else:
                row.add(x, 2, length_unit, nodes[index], nodes[index + 1])
            x += wide
    ground = ("REF", "RFG1", "RFG2", "RFG3", "VSS")
    for index in range(4):
        if index % 2 == 0:
            row.add(x, 2, length_unit, ground[index + 1], ground[index])
        else:
            row.add(x, 2, length_unit, ground[index], ground[index + 1])
        x += wide
    row.add(x, 2, length_unit, "VSS", "VSS")
    x += wide + 0.6

    # Feed the port nets from the top channel down to the bottom one
    for net in ("DACP", "DACN", "REF", "VSS"):
        row.feed(x, net)
        x += 0.8
    feed_vss = x - 0.8
    x += 0.6

    # Resonator T network, the bridge in the middle
    row.add(x, 0.5, arm_outer, "VSS", "VSS")
    x += narrow
    x = row.chain(x, narrow, 0.5, arm_outer, "RESP", "MIDP", 12, False) + narrow
    x = row.chain(x, narrow, 0.5, arm_inner, "MIDP", "SUMP", 13, False) + narrow
    x = row.chain(x, narrow, 0.5, bridge, "MIDP", "MIDN", 10, False) + narrow
    x = row.chain(x, narrow, 0.5, arm_inner, "SUMN", "MIDN", 13, True) + narrow
    x = row.chain(x, narrow, 0.5, arm_outer, "MIDN", "RESN", 12, False) + narrow
    row.add(x, 0.5, arm_outer, "VSS", "VSS")
    spans = row.route()

    # Virtual grounds up to the buses under the dummy row
    for net, riser_x in (("SUMP", min(spans[("SUMP", "top")])), ("SUMN", max(spans[("SUMN", "top")]))):
        y = row.tracks[(net, "top")]
        cut(cell, "Via2", riser_x, y)
        rect(cell, "Metal3", riser_x - 0.2, y - 0.2, riser_x + 0.2, low_bus + 0.3)

    # Substrate tie under the VSS feed
    tie_y = min(row.tracks.values()) - 1.6
    tap_strip(cell, "ptap1", feed_vss - 1.0, feed_vss + 1.0, tie_y)
    rect(cell, "Metal1", feed_vss - 0.15, tie_y + 0.5, feed_vss + 0.15, row.tracks[("VSS", "bottom")])

    # Ports on the bottom tracks
    for net in ("INP", "INN", "DACP", "DACN", "RESP", "RESN", "REF", "VSS"):
        y = row.tracks[(net, "bottom")]
        x1 = min(spans[(net, "bottom")]) - 0.3
        pin(cell, "Metal2", net, x1, y - 0.15, x1 + 1.0, y + 0.15)


# trim_bank1 floor plan
TRIM_COLUMNS = 8
COLUMN_BITS = (4, 3, 4, 2, None, 4, 3, 4)
MIXED = COLUMN_BITS.index(None)
# Switches of each bit as (total width, fingers): transmission-gate PMOS and NMOS, idle NMOS.
# The gates are static, so the fingers are tall and few: the extraction makes one device a finger.
TRIM_SWITCHES = {
    4: ((384, 4), (208, 4), (32, 2)),
    3: ((192, 2), (104, 2), (16, 1)),
    2: ((96, 1), (52, 1), (8, 1)),
    1: ((48, 1), (26, 1), (4, 1)),
    0: ((24, 1), (13, 1), (2, 1)),
}


def plate_bus_y(bit):
    return -3.5 - 1.2 * (4 - bit)


def clear_of_stripes(x, zones):
    return all(x + 0.2 + 0.25 <= start or x - 0.2 - 0.25 >= stop for start, stop in zones)


@drawn("trim_bank1")
def trim_bank1(cell):
    nets = {(column, row): "OUT" for column in range(TRIM_COLUMNS + 1) for row in range(-1, ROWS + 1)}

    # Unit array, edge dummies, and the one spare unit in the mixed column
    cap_units(cell, range(TRIM_COLUMNS + 1), range(-1, ROWS + 1))
    top_plate_mesh(cell, nets, left_edge=True)
    dummy_strip(cell, (0, TRIM_COLUMNS), -1, -1)
    dummy_strip(cell, (0, TRIM_COLUMNS), ROWS, 1)
    dummy_column(cell, TRIM_COLUMNS, list(range(-1, ROWS + 1)))
    spare_x = stripe_x(MIXED, 1)
    rect(cell, "Metal4", spare_x, 3 * PITCH + 0.5, spare_x + STRIPE_WIDTH, 4 * PITCH + 2.6)
    bottom_plate_tap(cell, MIXED, 3, 1)
    for i in range(3):
        for j in range(3):
            cut(cell, "Via4", spare_x + 0.52 + 0.48 * i, 4 * PITCH + 0.8 + 0.6 * j)

    # Bottom plates down to one bus a bit
    stripes = {bit: [] for bit in range(5)}
    for column, bit in enumerate(COLUMN_BITS):
        if bit is not None:
            stripe(cell, column, 1, plate_bus_y(bit) - 0.3, 3 * PITCH + 9.5)
            for row in range(ROWS):
                bottom_plate_tap(cell, column, row, 1)
            stripes[bit].append((column, 1))
    stripe(cell, MIXED, 0, plate_bus_y(0) - 0.3, 9.5)
    bottom_plate_tap(cell, MIXED, 0, 0)
    stripes[0].append((MIXED, 0))
    stripe(cell, MIXED, 2, plate_bus_y(1) - 0.3, 2 * PITCH + 9.5)
    for row in (1, 2):
        bottom_plate_tap(cell, MIXED, row, 2)
    stripes[1].append((MIXED, 2))
    zones = [(stripe_x(column, slot), stripe_x(column, slot) + STRIPE_WIDTH)
             for entries in stripes.values() for column, slot in entries]

    # Switch bands under the array, one slice a bit, device bottoms aligned in each band
    def finger(entry):
        return max(width / fingers for width, fingers in entry)

    switches = [TRIM_SWITCHES[bit] for bit in sorted(TRIM_SWITCHES, reverse=True)]
    pmos_top = -17.5
    band = {"pmos": pmos_top - finger([pmos for pmos, _, _ in switches])}
    ntap_sum = band["pmos"] - 2.7
    band["nmos"] = ntap_sum - 0.24 - 2.4 - finger([nmos for _, nmos, _ in switches])
    ptap_switch = band["nmos"] - 2.9
    band["idle"] = ptap_switch - 1.6 - finger([idle for _, _, idle in switches])
    ptap_y = band["idle"] - 2.8
    band["inv_n"] = band["idle"] - 4.2
    band["inv_p"] = band["idle"] - 8.3
    ntap_vdd = band["idle"] - 11.3
    bottom = band["idle"] - 11.8
    x = 0.5
    slices = []
    for bit in sorted(TRIM_SWITCHES, reverse=True):
        devices = TRIM_SWITCHES[bit]
        width = max(0.51 * fingers + 0.3 for _, fingers in devices)
        plate_x = x + 0.5
        while not clear_of_stripes(plate_x, zones):
            plate_x += 0.25
        slices.append((bit, devices, x, plate_x, plate_x + 1.0, plate_x + 2.0))
        x = max(x + width + 2.2, plate_x + 2.2) + 1.0
    switch_right = x - 1.0
    trunk = {"SUM": switch_right + 1.8, "VSS": switch_right + 3.3, "VDD": switch_right + 4.8}

    rails = {name: [] for name in ("SUM", "REF", "VSS", "VDD")}
    wells = []
    for bit, ((pmos_w, pmos_ng), (nmos_w, nmos_ng), (idle_w, idle_ng)), x, plate_x, bar_x, drive_x in slices:
        reach = ((), (plate_x,))

        # Transmission gate and idle switch
        upper = mos(cell, "pmos", x, band["pmos"], pmos_w, pmos_ng, (bar_x,), reach)
        nmos = mos(cell, "nmos", x, band["nmos"], nmos_w, nmos_ng, (drive_x,), reach)
        idle = mos(cell, "nmos", x, band["idle"], idle_w, idle_ng, (bar_x,), reach)
        devices = [(upper, "SUM", bar_x), (nmos, "SUM", drive_x), (idle, "REF", bar_x)]
        for placed, rail, gate_x in devices:
            rails[rail].append(placed)
            stack(cell, plate_x, placed["b"], "Metal2", "Metal4")
            stack(cell, gate_x, placed["gate"], "Metal1", "Metal4")

        # Tie the well beside the PMOS, whose tall fingers reach beyond the latch-up distance of the tap below
        tap_x = x + 0.51 * pmos_ng + 0.9
        device(cell, "ntap1", tap_x, ntap_sum + 1.3, w="1u", l=f"{upper['top'] - 0.5 - ntap_sum - 1.3:.2f}u")
        rect(cell, "Metal1", tap_x + 0.08, ntap_sum + 0.5, tap_x + 0.92, ntap_sum + 1.6)
        wells.append((x - 0.5, upper["top"] + 0.31, tap_x + 1.3))

        # Gate-drive inverter
        inverter_reach = ((), (bar_x,))
        inv_n = mos(cell, "nmos", x, band["inv_n"], 0.3, 1, (drive_x,), inverter_reach)
        inv_p = mos(cell, "pmos", x, band["inv_p"], 0.6, 1, (drive_x,), inverter_reach)
        rails["VSS"].append(inv_n)
        rails["VDD"].append(inv_p)
        for placed in (inv_n, inv_p):
            stack(cell, bar_x, placed["b"], "Metal2", "Metal4")
            stack(cell, drive_x, placed["gate"], "Metal1", "Metal4")

        # Vertical nets of the slice on Metal4
        rect(cell, "Metal4", plate_x - 0.2, idle["b"] - 0.2, plate_x + 0.2, plate_bus_y(bit) + 0.3)
        stack(cell, plate_x, plate_bus_y(bit), "Metal3", "Metal4")
        rect(cell, "Metal4", bar_x - 0.2, inv_p["b"] - 0.2, bar_x + 0.2, upper["gate"] + 0.2)
        rect(cell, "Metal4", drive_x - 0.2, bottom, drive_x + 0.2, nmos["gate"] + 0.2)
        pin(cell, "Metal4", f"T{bit}", drive_x - 0.2, bottom, drive_x + 0.2, bottom + 0.6)
        stripes[bit].append(plate_x)

    # Plate buses
    for bit, entries in stripes.items():
        xs = []
        for entry in entries:
            if isinstance(entry, tuple):
                column, slot = entry
                stripe_to_bus(cell, column, slot, plate_bus_y(bit))
                xs += [stripe_x(column, slot), stripe_x(column, slot) + STRIPE_WIDTH]
            else:
                xs += [entry - 0.2, entry + 0.2]
        bus(cell, min(xs), max(xs), plate_bus_y(bit))

    # Wells and taps, the SUM well stepped down with the shorter PMOS
    well_bottom = ntap_sum - 0.24
    for index, (left, top, tap_right) in enumerate(wells):
        right = wells[index + 1][0] if index + 1 < len(wells) else switch_right + 0.5
        rect(cell, "NWell", 0.0 if index == 0 else left, well_bottom, max(right, tap_right), top)
    rect(cell, "NWell", 0.0, ntap_vdd - 0.24, switch_right + 0.5, band["inv_p"] + 0.91)
    tap_rails = {}
    taps = (("ntap1", ntap_sum, "SUM"), ("ptap1", ptap_switch, "VSS"), ("ptap1", ptap_y, "VSS"),
            ("ntap1", ntap_vdd, "VDD"))
    for kind, y, net in taps:
        tap_strip(cell, kind, 0.5, switch_right, y)
        middle = y + 0.5
        for index in range(int((switch_right - 1.0) / 2.0)):
            stack(cell, 1.0 + 2.0 * index, middle, "Metal1", "Metal3")
        rect(cell, "Metal3", 0.5, middle - 0.2, trunk[net] + 0.2, middle + 0.2)
        tap_rails.setdefault(net, []).append(middle)

    # Source rails over the A straps, joined by trunks on Metal4
    for net, placed_list in rails.items():
        for placed in placed_list:
            y = placed["a"]
            x1 = 0.3 if net == "REF" else placed["x1"] - 0.2
            x2 = trunk.get(net, switch_right)
            rect(cell, "Metal3", x1, y - 0.2, x2 + 0.2, y + 0.2)
            for source in placed["sources"][::2]:
                cut(cell, "Via2", source, y)
            if net in trunk:
                tap_rails[net].append(y)
    for net, x_trunk in trunk.items():
        for y in tap_rails[net]:
            stack(cell, x_trunk, y, "Metal3", "Metal4")
        ys = tap_rails[net]
        rect(cell, "Metal4", x_trunk - 0.3, min(ys) - 0.3, x_trunk + 0.3, max(ys) + 0.3)
    pin(cell, "Metal4", "SUM", trunk["SUM"] - 0.3, max(tap_rails["SUM"]) - 0.3, trunk["SUM"] + 0.3,
        max(tap_rails["SUM"]) + 0.3)
    pin(cell, "Metal4", "VSS", trunk["VSS"] - 0.3, min(tap_rails["VSS"]) - 0.3, trunk["VSS"] + 0.3,
        min(tap_rails["VSS"]) + 0.3)
    pin(cell, "Metal4", "VDD", trunk["VDD"] - 0.3, min(tap_rails["VDD"]) - 0.3, trunk["VDD"] + 0.3,
        min(tap_rails["VDD"]) + 0.3)
    ref_y = rails["REF"][0]["a"]
    pin(cell, "Metal3", "REF", 0.3, ref_y - 0.2, 1.3, ref_y + 0.2)
    top = ROWS * PITCH + UNIT + EXTENSION
    pin(cell, "TopMetal1", "OUT", 10.0, top - 2.0, 20.0, top)


# opamp1

# Rows of devices whose terminals leave as Metal2 bars, one Metal3 column a net and side
METAL_PAD = 0.2
TRACK_PITCH = 1.5
SUPPLY_WIDTH = 2.0
BAR_WIDTH = 0.3


def via(cell, lower, x, y):
    """One via from Metal<lower> to Metal<lower + 1>, with square landings."""
    names = {1: ("Metal1", "Via1", "Metal2"), 2: ("Metal2", "Via2", "Metal3"),
             3: ("Metal3", "Via3", "Metal4"), 4: ("Metal4", "Via4", "Metal5")}
    bottom, cut, top = names[lower]
    rect(cell, bottom, x - METAL_PAD, y - METAL_PAD, x + METAL_PAD, y + METAL_PAD)
    rect(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, top, x - METAL_PAD, y - METAL_PAD, x + METAL_PAD, y + METAL_PAD)


def hbar(cell, name, x1, x2, y, width=BAR_WIDTH):
    rect(cell, name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vbar(cell, name, x, y1, y2, width=BAR_WIDTH):
    rect(cell, name, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


class Stick:
    """Device rows between two sets of net columns.

    Each terminal is an exit: a Metal2 bar at its own height from the device to the column of its net on
    the left or the right side. Nets with columns on both sides are joined by Metal4 bars above the rows.
    """

    def __init__(self, cell, half_width):
        self.cell = cell
        self.half = half_width
        self.exits = []
        self.columns = {}

    def place_columns(self, swap, supplies=("VDD", "VSS")):
        """One column a net and side, signal nets nearest the rows and supplies outside.

        The right side takes the left side's order with the P and N nets swapped, so that each net of a
        differential pair sees the same neighbours as its twin.
        """
        used = {side: [] for side in (-1, 1)}
        for net, side, _, _ in self.exits:
            if net not in used[side]:
                used[side].append(net)
        mirrored = [swap.get(net, net) for net in used[-1]]
        # A net of the left side keeps its place on the right even where the right side has no use for it
        orders = {-1: used[-1], 1: mirrored + [net for net in used[1] if net not in mirrored]}
        for side, nets in orders.items():
            nets = [net for net in nets if net not in supplies] + [net for net in supplies if net in nets]
            edge = side * (self.half + 2.0)
            for net in nets:
                width = SUPPLY_WIDTH if net in supplies else BAR_WIDTH
                self.columns[(net, side)] = edge + side * width / 2
                edge += side * (width + TRACK_PITCH - BAR_WIDTH)

    def exit(self, net, side, x, y):
        """A terminal at x, y on Metal2 that runs to its net's column."""
        self.exits.append((net, side, x, y))

    def mos(self, kind, x0, y0, finger, length, fingers, nets, side):
        """One MOS from the kit's PCell with its origin at x0, y0; nets = (source, gate, drain)."""
        source, gate, drain = nets
        cell = self.cell
        device(cell, kind, x0, y0, w=f"{finger * fingers:.2f}u", l=f"{length}u", ng=fingers)
        pitch = length + 0.38
        stripes = [x0 + 0.15 + index * pitch for index in range(fingers + 1)]
        gates = [x0 + 0.34 + length / 2 + index * pitch for index in range(fingers)]
        out = stripes[0] - 0.6 if side < 0 else stripes[-1] + 0.6

        # Join the drains on Metal2 across the middle of the fingers
        y_drain = y0 + finger / 2
        drains = stripes[1::2]
        for x in drains:
            via(cell, 1, x, y_drain)
        hbar(cell, "Metal2", min(drains + [out]), max(drains + [out]), y_drain)
        self.exit(drain, side, out, y_drain)

        # Join the sources on Metal1 above the fingers
        y_source = y0 + finger + 0.45
        sources = stripes[0::2]
        for x in sources:
            rect(cell, "Metal1", x - 0.08, y0 + finger - 0.05, x + 0.08, y_source)
        hbar(cell, "Metal1", min(sources + [out]), max(sources + [out]), y_source)
        via(cell, 1, out, y_source)
        self.exit(source, side, out, y_source)

        # Join the gates on poly below the fingers, one contact a finger
        y_gate = self.gate_strap(gates, length, y0, out)
        via(cell, 1, out, y_gate)
        self.exit(gate, side, out, y_gate)
        return x0 + fingers * pitch + 0.30


    def resistor_chain(self, y, length, width, nodes, side_ends):
        """Series rppd units, horizontal and stacked, joined end to end.

        nodes has one more entry than units. Unit k runs between nodes k and k + 1, which sit at its left
        end for even k and its right end for odd k after the first, so the chain folds. side_ends maps a
        node to the side its exit leaves on.
        """
        pitch = width + 1.2
        count = len(nodes) - 1
        left = -length / 2
        ends = {}
        for index in range(count):
            y_unit = y + index * pitch
            device(self.cell, "rppd", left + length, y_unit, rotation=90, w=f"{width}u", l=f"{length}u", b=0)
            heads = (left - 0.28, left + length + 0.28)
            first, second = (heads[0], heads[1]) if index % 2 == 0 else (heads[1], heads[0])
            ends.setdefault(nodes[index], []).append((first, y_unit + width / 2))
            ends.setdefault(nodes[index + 1], []).append((second, y_unit + width / 2))

        # Join the heads of each inner node and send every node named in side_ends to its column
        for node, points in ends.items():
            if len(points) == 2:
                x = points[0][0]
                vbar(self.cell, "Metal1", x, points[0][1], points[1][1], 0.3)
            if node in side_ends:
                side = side_ends[node]
                x, y_head = points[-1]
                outward = (x < 0) == (side < 0)
                x_out = x + side * 1.0 if outward else x
                y_out = y_head if outward else y_head + width / 2 + 0.6
                if outward:
                    hbar(self.cell, "Metal1", x, x_out, y_head)
                else:
                    vbar(self.cell, "Metal1", x, y_head, y_out, 0.3)
                via(self.cell, 1, x_out, y_out)
                self.exit(node, side, x_out, y_out)
        return y + count * pitch

    def capacitor(self, x0, y0, size, top_net, bottom_net, side):
        """A cap_cmim with both plates taken down to Metal2 exits on one side."""
        cell = self.cell
        device(cell, "cmim", x0, y0, w=f"{size}u", l=f"{size}u")
        edge = x0 - 0.6 if side < 0 else x0 + size + 0.6
        # Bottom plate, Metal5 down to Metal2 at the plate's edge
        x_bottom = edge + side * 0.4
        y_bottom = y0 + 1.0
        rect(cell, "Metal5", min(edge, x_bottom) - 0.3, y_bottom - 0.3, max(edge, x_bottom) + 0.3, y_bottom + 0.3)
        for lower in (4, 3, 2):
            via(cell, lower, x_bottom, y_bottom)
        self.exit(bottom_net, side, x_bottom, y_bottom)
        # Top plate, TopMetal1 beyond the bottom plate, down to Metal2
        x_top = edge + side * 3.0
        y_top = y0 + size - 1.2
        inner = x0 + size - 1.0 if side > 0 else x0 + 1.0
        rect(cell, "TopMetal1", min(inner, x_top) - 0.82, y_top - 0.82, max(inner, x_top) + 0.82, y_top + 0.82)
        rect(cell, "TopVia1", x_top - 0.21, y_top - 0.21, x_top + 0.21, y_top + 0.21)
        rect(cell, "Metal5", x_top - 0.31, y_top - 0.31, x_top + 0.31, y_top + 0.31)
        for lower in (4, 3, 2):
            via(cell, lower, x_top, y_top)
        self.exit(top_net, side, x_top, y_top)

    def dummy(self, kind, x0, y0, finger, length, fingers, tie_x):
        """A MOS with every terminal on Metal1 to a tie at tie_x, under the exits of its row."""
        cell = self.cell
        device(cell, kind, x0, y0, w=f"{finger * fingers:.2f}u", l=f"{length}u", ng=fingers)
        pitch = length + 0.38
        stripes = [x0 + 0.15 + index * pitch for index in range(fingers + 1)]
        gates = [x0 + 0.34 + length / 2 + index * pitch for index in range(fingers)]
        y_top = y0 + finger + 0.45
        for x in stripes:
            rect(cell, "Metal1", x - 0.08, y0 + finger - 0.05, x + 0.08, y_top)
        hbar(cell, "Metal1", min(stripes + [tie_x]), max(stripes + [tie_x]), y_top)
        y_gate = self.gate_strap(gates, length, y0, tie_x)
        vbar(cell, "Metal1", tie_x, y_gate, y_top, 0.3)

    def gate_strap(self, gates, length, y0, reach):
        """Poly bar under the fingers with a contact a gate, and Metal1 over it out to reach."""
        y_gate = y0 - 0.45
        for x in gates:
            rect(self.cell, "GatPoly", x - length / 2, y0 - 0.6, x + length / 2, y0 - 0.18)
            rect(self.cell, "Cont", x - 0.08, y_gate - 0.08, x + 0.08, y_gate + 0.08)
        rect(self.cell, "GatPoly", gates[0] - max(length / 2, 0.15), y0 - 0.6,
             gates[-1] + max(length / 2, 0.15), y0 - 0.3)
        hbar(self.cell, "Metal1", min(gates + [reach]), max(gates + [reach]), y_gate, 0.34)
        return y_gate

    @staticmethod
    def mos_width(length, fingers):
        return fingers * (length + 0.38) + 0.30

    def tap(self, kind, y, net):
        """A tap strip across the rows with its Metal1 to both columns of net."""
        length = 2 * self.half
        width = 0.6 if kind == "ptap1" else 1.0
        device(self.cell, kind, self.half, y, rotation=90, w=f"{width}u", l=f"{length:.2f}u")
        middle = y + width / 2
        hbar(self.cell, "Metal1", -self.half, self.half, middle, 0.16)
        for side in (-1, 1):
            x = side * (self.half + 0.6)
            hbar(self.cell, "Metal1", side * self.half, x, middle, 0.3)
            via(self.cell, 1, x, middle)
            self.exit(net, side, x, middle)
        return y + width

    def route(self, swap):
        """Draw the exits and the columns, and join the columns of a net on both sides."""
        self.place_columns(swap)
        spans = {}
        for net, side, x, y in self.exits:
            column = self.columns[(net, side)]
            hbar(self.cell, "Metal2", x, column, y)
            via(self.cell, 2, column, y)
            low, high = spans.get((net, side), (y, y))
            spans[(net, side)] = (min(low, y), max(high, y))
        joins = sorted({net for net, side in spans if (net, -side) in spans})
        top = max(high for _, high in spans.values()) + 2.0
        heights = {net: top + index * TRACK_PITCH for index, net in enumerate(joins)}
        for (net, side), (low, high) in spans.items():
            x = self.columns[(net, side)]
            if net in heights:
                high = heights[net]
                via(self.cell, 3, x, high)
            width = SUPPLY_WIDTH if net in ("VDD", "VSS") else BAR_WIDTH
            vbar(self.cell, "Metal3", x, low, high, width)
        for net, y in heights.items():
            hbar(self.cell, "Metal4", self.columns[(net, -1)], self.columns[(net, 1)], y)
        return spans, heights



# Sizes of the drawn opamp1: (finger width, length, fingers) per device half
# Every device keeps the finger width of its schematic. Wider fingers changed the currents of the PSP model,
# and the tail at 20 um instead of 10 um moved the output common mode by 129 mV at fast.
OPAMP1_HALF_WIDTH = 52.0
OPAMP1_NMOS_ROWS = [
    # left device (name, nets source gate drain), right device, finger, length, fingers
    (("XMB", ("VSS", "IBIAS", "IBIAS")), ("XMCT", ("VSS", "IBIAS", "CT")), (10.0, 2.0, 1), (10.0, 2.0, 2)),
    (("XMTa", ("VSS", "IBIAS", "TAIL")), ("XMTb", ("VSS", "IBIAS", "TAIL")), (10.0, 2.0, 4), (10.0, 2.0, 4)),
    "pair",
    (("XM9", ("VSS", "IBIAS", "OUTP")), ("XM10", ("VSS", "IBIAS", "OUTN")), (20.0, 4.0, 8), (20.0, 4.0, 8)),
    (("XMC1", ("CT", "CMG", "CMC")), ("XMC2", ("CT", "REF", "CD")), (10.0, 1.0, 1), (10.0, 1.0, 1)),
    (("XMBP", ("VSS", "IBIAS", "RT")), ("XMRC", ("RT", "GR", "PB")), (10.0, 2.0, 1), (2.0, 2.0, 1)),
]
OPAMP1_PAIR = ((("XM1a", ("TAIL", "INP", "XP")), ("XM2a", ("TAIL", "INN", "XN"))),
               (("XM2b", ("TAIL", "INN", "XN")), ("XM1b", ("TAIL", "INP", "XP"))), (12.0, 4.0, 8))
OPAMP1_PMOS_ROWS = [
    (("XM3", ("VDD", "PB", "XP")), ("XM4", ("VDD", "PB", "XN")), (16.0, 6.0, 6), (16.0, 6.0, 6)),
    (("XM5", ("VDD", "CMC", "XP")), ("XM6", ("VDD", "CMC", "XN")), (8.0, 2.0, 1), (8.0, 2.0, 1)),
    (("XM11", ("VDD", "XN", "XP")), ("XM12", ("VDD", "XP", "XN")), (3.5, 3.0, 1), (3.5, 3.0, 1)),
    (("XM7", ("VDD", "XP", "OUTP")), ("XM8", ("VDD", "XN", "OUTN")), (10.0, 0.5, 16), (10.0, 0.5, 16)),
    (("XMC3", ("VDD", "CMC", "CMC")), ("XMC4", ("VDD", "CD", "CD")), (8.0, 2.0, 1), (8.0, 2.0, 1)),
    (("XMPB", ("VDD", "PB", "PB")), None, (16.0, 6.0, 2), None),
    (("XMRF", ("GR", "TAIL", "VSS")), ("XMPF", ("VDD", "PB", "GR")), (4.0, 1.0, 1), (8.0, 6.0, 1)),
]
OPAMP1_PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "IBIAS", "CMS", "CMG"]


def opamp1_row(stick, kind, y, left, right, left_size, right_size, gap=2.0):
    """A mirrored pair of devices, the left one leaving left and the right one right."""
    finger = max(size[0] for size in (left_size, right_size) if size)
    y0 = y + 0.65
    if left:
        width = Stick.mos_width(left_size[1], left_size[2])
        stick.mos(kind, -gap / 2 - width, y0, left_size[0], left_size[1], left_size[2], left[1], -1)
    if right:
        stick.mos(kind, gap / 2, y0, right_size[0], right_size[1], right_size[2], right[1], 1)
    return y0 + finger + 1.0


def opamp1_pair(stick, y):
    """Input pair as a cross-quad with end dummies inside a ptap ring."""
    (row_a, row_b, size) = OPAMP1_PAIR
    finger, length, fingers = size
    width = Stick.mos_width(length, fingers)
    ring = width + 3.2
    y_start = y
    y = stick.tap("ptap1", y, "VSS") + 0.6
    for left, right in (row_a, row_b):
        y0 = y + 0.65
        stick.mos("nmos", -1.0 - width, y0, finger, length, fingers, left[1], -1)
        stick.mos("nmos", 1.0, y0, finger, length, fingers, right[1], 1)
        for side in (-1, 1):
            x0 = -1.0 - width - 1.6 - Stick.mos_width(length, 1) if side < 0 else 1.0 + width + 1.6
            tie = side * (ring + Stick.mos_width(length, 1) + 0.3)
            stick.dummy("nmos", x0, y0, finger, length, 1, tie)
        y = y0 + finger + 1.0
    y_end = stick.tap("ptap1", y, "VSS")
    # Close the ring at both sides of the quad
    for side in (-1, 1):
        x = side * (ring + Stick.mos_width(length, 1) + 0.3)
        device(stick.cell, "ptap1", x - 0.3, y_start + 0.6, w="0.6u", l=f"{y_end - y_start - 1.2:.2f}u")
        vbar(stick.cell, "Metal1", x, y_start + 0.3, y_end - 0.3, 0.16)
    return y_end + 0.6


@drawn("opamp1")
def opamp1(cell):
    """Two-stage Miller op-amp: NMOS rows, PMOS rows in one n-well, resistors and capacitors."""
    stick = Stick(cell, OPAMP1_HALF_WIDTH)
    half = OPAMP1_HALF_WIDTH

    # Draw the Miller and sense capacitors at the bottom
    y = 0.0
    stick.capacitor(-half + 3.5, y, 40.77, "ZP", "OUTP", -1)
    stick.capacitor(half - 3.5 - 40.77, y, 40.77, "ZN", "OUTN", 1)
    y += 44.0
    stick.capacitor(-half + 3.5, y, 25.8, "OUTP", "CMS", -1)
    stick.capacitor(half - 3.5 - 25.8, y, 25.8, "OUTN", "CMS", 1)
    y += 29.0

    # Draw the resistors: nulling pair, sense chains and the reference divider
    y = stick.resistor_chain(y, 18.0, 2.0, ["XP", "ZP"], {"XP": -1, "ZP": -1})
    y = stick.resistor_chain(y + 1.0, 18.0, 2.0, ["XN", "ZN"], {"XN": 1, "ZN": 1})
    y = stick.resistor_chain(y + 1.0, 98.4, 0.5, ["OUTP", "SP1", "SP2", "SP3", "SP4", "SP5", "CMS"],
                             {"OUTP": -1, "CMS": -1})
    y = stick.resistor_chain(y + 1.0, 98.4, 0.5, ["OUTN", "SN1", "SN2", "SN3", "SN4", "SN5", "CMS"],
                             {"OUTN": 1, "CMS": 1})
    y = stick.resistor_chain(y + 1.0, 98.37, 0.5, ["VDD", "RA1", "RA2", "REF", "RB1", "RB2", "VSS"],
                             {"VDD": -1, "REF": 1, "VSS": -1})
    y += 2.0

    # Draw the NMOS rows between ptap strips
    y = stick.tap("ptap1", y, "VSS") + 0.6
    for row in OPAMP1_NMOS_ROWS:
        if row == "pair":
            y = opamp1_pair(stick, y)
            continue
        left, right, left_size, right_size = row
        y = opamp1_row(stick, "nmos", y, left, right, left_size, right_size)
        y = stick.tap("ptap1", y, "VSS") + 0.6

    # Draw the PMOS rows in one n-well
    y_well = y + 1.5
    y = y_well + 1.0
    y = stick.tap("ntap1", y, "VDD") + 0.6
    for left, right, left_size, right_size in OPAMP1_PMOS_ROWS:
        y = opamp1_row(stick, "pmos", y, left, right, left_size, right_size)
        y = stick.tap("ntap1", y, "VDD") + 0.6
    rect(cell, "NWell", -half - 0.5, y_well, half + 0.5, y + 0.4)

    # Route and label the ports on their left columns
    swap = {"XP": "XN", "OUTP": "OUTN", "ZP": "ZN", "INP": "INN", "CMC": "CD", "CMG": "REF"}
    spans, _ = stick.route({**swap, **{value: key for key, value in swap.items()}})
    for net in OPAMP1_PORTS:
        side = -1 if (net, -1) in spans else 1
        x = stick.columns[(net, side)]
        low, _ = spans[(net, side)]
        width = SUPPLY_WIDTH if net in ("VDD", "VSS") else BAR_WIDTH
        pin(cell, "Metal3", net, x - width / 2, low - 0.15, x + width / 2, low + 0.45)


# Core placement (integrator1)

# Routing heights above the array and below the banks, in um from the array top and the bank bottom
CORE_CHANNEL = {"sum": 1.65, "vss": 4.0, "vdd": 7.0, "opamp": 9.6}
CORE_TRIM_X = {"n": 204.0, "p": -1.85}
CORE_SUPPLY_X = {"VSS": -2.8, "VDD": -5.8}
CORE_SUM_RISE = -16.5
CORE_T_PITCH = 1.0
CORE_PORTS = ["VDD", "VSS", "INP", "INN", "DACP", "DACN", "RESP", "RESN", "OUTP", "OUTN", "IBIAS",
              "T0", "T1", "T2", "T3", "T4"]
SUPPLY = 2.0
SIGNAL = 0.6


def leaf(layout, name):
    """Draw a drawn cell into its own cell of this layout."""
    cell = layout.create_cell(name)
    CELLS[name](cell)
    return cell


def labels(cell, trans=db.DTrans()):
    """Port labels of a drawn cell as points, moved by trans."""
    layout = cell.layout()
    found = {}
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != PIN_DATATYPE:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.dtext
            found[text.string] = trans * db.DPoint(text.x, text.y)
    return found


def via_block(cell, x, y, bottom, top, size=0.4):
    """Vias from Metal<bottom> up to Metal<top> at x, y; a pad of 1 um or more gets four cuts a level."""
    offsets = [(dx, dy) for dx in (-0.3, 0.3) for dy in (-0.3, 0.3)] if size >= 1.0 else [(0.0, 0.0)]
    for lower in range(bottom, top):
        for name in (f"Metal{lower}", f"Metal{lower + 1}"):
            rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for dx, dy in offsets:
            cut(cell, f"Via{lower}", x + dx, y + dy)


def wire(cell, name, points, width):
    """A straight Manhattan path through points, square ends."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if y1 == y2:
            hbar(cell, name, x1, x2, y1, width)
        else:
            vbar(cell, name, x1, y1, y2, width)


def metal3_at(cell, point):
    """Whether the cell's own Metal3 covers a point, to check a column found by mirroring."""
    region = db.Region(cell.begin_shapes_rec(layer(cell.layout(), "Metal3")))
    probe = db.DBox(point.x - 0.01, point.y - 0.01, point.x + 0.01, point.y + 0.01).to_itype(cell.layout().dbu)
    return not region.interacting(db.Region(probe)).is_empty()


@drawn("integrator1")
def integrator1(cell):
    layout = cell.layout()
    network, bank, amp = leaf(layout, "network1"), leaf(layout, "trim_bank1"), leaf(layout, "opamp1")

    # Place the array, the banks on either side and the op-amp above
    array = network.dbbox()
    placed = {"net": db.DTrans(), "n": db.DTrans(CORE_TRIM_X["n"], 0.0),
              "p": db.DTrans(db.DTrans.M90, CORE_TRIM_X["p"], 0.0)}
    amp_box = amp.dbbox()
    amp_x = (array.left + array.right) / 2 - (amp_box.left + amp_box.right) / 2
    amp_y = array.top + CORE_CHANNEL["opamp"] - amp_box.bottom
    placed["amp"] = db.DTrans(amp_x, amp_y)
    for key, child in (("net", network), ("n", bank), ("p", bank), ("amp", amp)):
        cell.insert(db.DCellInstArray(child.cell_index(), placed[key]))
    net = labels(network)
    side = {key: labels(bank, placed[key]) for key in ("n", "p")}
    opamp = labels(amp, placed["amp"])
    low = {name: db.DPoint(point.x, point.y - 0.15) for name, point in opamp.items()}
    axis = placed["amp"] * db.DPoint(0.0, 0.0)
    left = min(bank.dbbox().transformed(placed["p"]).left, 0.0)

    # Outputs from the op-amp columns onto the dummy strip over the array (OUTP left, OUTN right)
    strip_y = array.top - 2.05
    for name in ("OUTP", "OUTN"):
        point = low[name]
        via_block(cell, point.x, point.y, 3, 4)
        wire(cell, "Metal4", [(point.x, point.y), (point.x, strip_y)], SIGNAL)
        via_block(cell, point.x, strip_y, 4, 5)
        pin(cell, "Metal4", name, point.x - SIGNAL / 2, array.top + 0.3, point.x + SIGNAL / 2, array.top + 1.0)

    # Virtual grounds from the C1 stripes up to the inverting inputs, SUMP to INN on the left and
    # SUMN to the mirrored INP column on the right
    sum_y = array.top + CORE_CHANNEL["sum"]
    inn = low["INN"]
    inp_right = db.DPoint(2 * axis.x - inn.x, inn.y)
    if not metal3_at(amp, placed["amp"].inverted() * inp_right):
        raise RuntimeError("layout: opamp1 has no INP column at the mirror of its INN column")
    for name, target in (("SUMP", inn), ("SUMN", inp_right)):
        start = net[name]
        rect(cell, "Metal4", start.x - 1.0, start.y, start.x + 1.0, sum_y + SIGNAL / 2)
        wire(cell, "Metal4", [(start.x, sum_y), (target.x, sum_y), (target.x, target.y)], SIGNAL)
        via_block(cell, target.x, target.y, 3, 4)

    # Join the common-mode sense and the CMFB gate along the CMG column bottom
    cms, cmg = low["CMS"], low["CMG"]
    wire(cell, "Metal4", [(cmg.x, cmg.y), (cms.x, cmg.y)], SIGNAL)
    via_block(cell, cmg.x, cmg.y, 3, 4)
    via_block(cell, cms.x, cmg.y, 3, 4)

    # Trim bank SUM trunks to the resistor-row risers of network1
    risers = sorted(shape.dbbox().center().x for shape in network.shapes(layer(layout, "Metal3")).each()
                    if shape.dbbox().height() > 8.0 and abs(shape.dbbox().top - (plate_bus_y(4) + 0.3)) < 0.01)
    for key, riser_x in (("p", risers[0]), ("n", risers[-1])):
        trunk = side[key]["SUM"]
        via_block(cell, trunk.x, trunk.y, 4, 5)
        wire(cell, "Metal5", [(trunk.x, trunk.y), (trunk.x, CORE_SUM_RISE), (riser_x, CORE_SUM_RISE)], SIGNAL)
        via_block(cell, riser_x, CORE_SUM_RISE, 3, 5)

    # Supplies from the op-amp around the P bank to buses under both banks
    for name, lower, channel in (("VSS", 5, "vss"), ("VDD", 4, "vdd")):
        column = low[name]
        y = array.top + CORE_CHANNEL[channel]
        x = left + CORE_SUPPLY_X[name]
        bus_y = side["p"][name].y
        via_block(cell, column.x, column.y, 3, lower, 1.0)
        wire(cell, f"Metal{lower}", [(column.x, column.y), (column.x, y), (x, y)], SUPPLY)
        if lower < 5:
            via_block(cell, x, y, lower, 5, 1.0)
        wire(cell, "Metal5", [(x, y), (x, bus_y), (side["n"][name].x, bus_y)], SUPPLY)
        for key in ("p", "n"):
            via_block(cell, side[key][name].x, bus_y, 4, 5, 1.0)
        pin(cell, "Metal5", name, x - SUPPLY / 2, bus_y - SUPPLY / 2, x + SUPPLY / 2, bus_y + SUPPLY / 2)

    # Network VSS down to the VSS bus
    ground = net["VSS"]
    bus_y = side["p"]["VSS"].y
    via_block(cell, ground.x, ground.y, 2, 4)
    wire(cell, "Metal4", [(ground.x, ground.y), (ground.x, bus_y)], SIGNAL)
    via_block(cell, ground.x, bus_y, 4, 5)

    # Idle-plate reference from network1 to both banks, stubs beside the banks' bit 4 plate columns
    reference = net["REF"]
    ref_y = side["p"]["REF"].y
    stubs = []
    for key in ("p", "n"):
        inner = placed[key] * db.DPoint(0.3, ref_y)
        stub = placed[key] * db.DPoint(-0.6, ref_y)
        hbar(cell, "Metal3", inner.x, stub.x, ref_y, 0.4)
        via_block(cell, stub.x, ref_y, 3, 5)
        stubs.append(stub.x)
    via_block(cell, reference.x, reference.y, 2, 5)
    wire(cell, "Metal5", [(reference.x, reference.y), (reference.x, ref_y)], SIGNAL)
    hbar(cell, "Metal5", min(stubs), max(stubs), ref_y, SIGNAL)

    # Trim code buses under the banks, shared by both
    bottom = bank.dbbox().bottom
    for bit in range(5):
        y = bottom - 1.5 - CORE_T_PITCH * bit
        name = f"T{bit}"
        ends = [side[key][name] for key in ("p", "n")]
        for end in ends:
            wire(cell, "Metal4", [(end.x, end.y), (end.x, y)], 0.4)
            via_block(cell, end.x, y, 4, 5)
        hbar(cell, "Metal5", ends[0].x, ends[1].x, y, SIGNAL)
        x = min(end.x for end in ends)
        pin(cell, "Metal5", name, x - 0.3, y - 0.3, x + 0.3, y + 0.3)

    # Label the remaining ports on their leaf pins
    for name in ("INP", "INN", "DACP", "DACN", "RESP", "RESN"):
        point = net[name]
        pin(cell, "Metal2", name, point.x - 0.5, point.y - 0.15, point.x + 0.5, point.y + 0.15)
    bias = opamp["IBIAS"]
    pin(cell, "Metal3", "IBIAS", bias.x - 0.15, bias.y - 0.3, bias.x + 0.15, bias.y + 0.3)




def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/layout"
    names = argv[2:] or list(CELLS)
    os.makedirs(folder, exist_ok=True)
    for name in names:
        if name not in CELLS:
            sys.exit(f"layout: no drawn cell {name}")
        layout = load_kit()
        top = layout.create_cell(name)
        CELLS[name](top)
        path = os.path.join(folder, f"{name}.gds")
        layout.write(path)
        print(f"layout: {name} -> {path}")


if __name__ == "__main__":
    main(sys.argv)
