"""Comparator layout"""

from drawing import device, drawn, pin, rect, via1, via2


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
