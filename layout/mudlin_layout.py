"""Mudlin drawn cells"""

import os
import sys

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
    technology = db.Technology.create_technology("sg13g2")
    technology.load(os.path.join(KIT, "tech", "sg13g2.lyt"))
    sys.path.insert(0, os.path.join(KIT, "python"))
    sys.path.insert(0, os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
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
    "Q": 0, "SETB": 1, "XP": 2, "INP": 3, "SET": 3, "RST": 3, "CLK": 4,
    "INN": 5, "SB": 5, "RB": 5, "XN": 6, "RSTB": 7, "QB": 8,
}
COMPARATOR_STRAP = (-0.44, -0.24)
COMPARATOR_VSS_RAIL = (-1.67, -0.67)
COMPARATOR_VDD_RAIL = (COMPARATOR_PMOS_TOP + 0.35, COMPARATOR_PMOS_TOP + 2.05)
COMPARATOR_HALF_WIDTH = 11.4

# Left half of the comparator, mirrored to the right
# Each device lists its stripes from the axis outwards as (distance, role): "rail", "strap",
# "via" (a column to a track), "drop" (Metal2 down to the VSS rail) or "dummy". The gate pad sits above
# or below the stripe named by pad. Latch devices swap their nets in the right half.
COMPARATOR_DEVICES = [
    # name, kind, w, l, ng, stripes, pad stripe, gate net, nets by stripe, mirrored name
    ("XMTA", "nmos", 1.0, 0.13, 1, [(0.30, "strap"), (0.81, "drop")], 0.0, "CLK", ["TAIL", "VSS"], "XMTB"),
    ("XM2A", "nmos", 2.0, 0.30, 1, [(1.37, "via"), (2.05, "strap")], 2.05, "INN", ["XN", "TAIL"], "XM2B"),
    ("XM1A", "nmos", 2.0, 0.30, 1, [(2.61, "strap"), (3.29, "via")], 2.61, "INP", ["TAIL", "XP"], "XM1B"),
    ("XD1", "nmos", 2.0, 0.30, 1, [(3.85, "dummy"), (4.53, "dummy")], None, "VSS", ["VSS", "VSS"], "XD2"),
    ("XM3", "nmos", 2.0, 0.13, 2, [(5.50, "strap"), (6.01, "via"), (6.52, "via")], 5.50, "RSTB",
     ["XP", "SETB", "XP"], "XM4"),
    ("XM11", "nmos", 0.5, 0.13, 1, [(7.08, "rail"), (7.59, "via")], 7.08, "SETB", ["VSS", "SET"], "XM13"),
    ("XM15", "nmos", 0.5, 0.13, 1, [(8.15, "rail"), (8.66, "via")], 8.15, "SET", ["VSS", "SB"], "XM17"),
    ("XM22", "nmos", 1.0, 0.13, 1, [(9.22, "rail"), (9.73, "strap")], 9.22, "SB", ["VSS", "MIDQ"], "XM26"),
    ("XM21", "nmos", 1.0, 0.13, 1, [(10.29, "strap"), (10.80, "via")], 10.29, "QB", ["MIDQ", "Q"], "XM25"),
    ("XM9", "pmos", 0.5, 0.13, 1, [(3.29, "via"), (3.80, "rail")], 3.80, "CLK", ["XP", "VDD"], "XM10"),
    ("XM7", "pmos", 0.5, 0.13, 1, [(4.43, "rail"), (4.94, "via")], 4.43, "CLK", ["VDD", "SETB"], "XM8"),
    ("XM5", "pmos", 1.0, 0.13, 1, [(5.50, "rail"), (6.01, "via")], 5.50, "RSTB", ["VDD", "SETB"], "XM6"),
    ("XM12", "pmos", 1.0, 0.13, 1, [(7.08, "rail"), (7.59, "via")], 7.08, "SETB", ["VDD", "SET"], "XM14"),
    ("XM16", "pmos", 1.0, 0.13, 1, [(8.15, "rail"), (8.66, "via")], 8.15, "SET", ["VDD", "SB"], "XM18"),
    ("XM19", "pmos", 1.0, 0.13, 1, [(9.22, "rail"), (9.73, "via")], 9.22, "SB", ["VDD", "Q"], "XM23"),
    ("XM20", "pmos", 1.0, 0.13, 1, [(10.29, "rail"), (10.80, "via")], 10.29, "QB", ["VDD", "Q"], "XM24"),
]
COMPARATOR_SWAP = {"XP": "XN", "SETB": "RSTB", "SET": "RST", "SB": "RB", "Q": "QB", "MIDQ": "MIDQB"}
COMPARATOR_SHARED = {"XMTA", "XM2A", "XM1A", "XD1"}

# Straps on Metal1 below the NMOS row, by net, in x of the left half (mirrored where swapped)
COMPARATOR_STRAPS = [("TAIL", -2.61, 2.61, False), ("XP", -6.52, -5.50, True), ("MIDQ", -10.29, -9.73, True)]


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
    if pad is not None:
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


def comparator_rail(cell, net, y1, y2, tap):
    """Supply rail on Metal1 and Metal2 over a tap strip, Via1 every micron."""
    half = COMPARATOR_HALF_WIDTH
    length = 2 * half - 0.2
    if tap == "ptap1":
        device(cell, "ptap1", half - 0.1, y1 + 0.2, rotation=90, w="0.6u", l=f"{length:.2f}u")
    else:
        device(cell, "ntap1", half - 0.1, y1 + 0.45, rotation=90, w="1u", l=f"{length:.2f}u")
    pin(cell, "Metal1", net, -half, y1, half, y2)
    rect(cell, "Metal2", -half, y1, half, y2)
    middle = (y1 + y2) / 2
    count = int(2 * half)
    for index in range(count):
        x = -half + 0.5 + index
        rect(cell, "Via1", x - 0.095, middle - 0.095, x + 0.095, middle + 0.095)


@drawn("comparator")
def comparator(cell):
    """StrongARM comparator: NMOS row with the input pair, PMOS row, tracks between."""
    columns = {}

    # Place both halves and collect their terminals by column
    for name, kind, w, l, ng, stripes, pad, gate_net, nets, mirror_name in COMPARATOR_DEVICES:
        for right in (False, True):
            mirrored = right and name not in COMPARATOR_SHARED
            terminals = comparator_device(cell, kind, w, l, ng, stripes, pad, right)
            for x, y, role, index in terminals:
                net = gate_net if index is None else nets[index]
                net = comparator_net(net, mirrored)
                columns.setdefault((round(x, 3), net), []).append(y)

    # Join the terminals of one net in one column and drop it onto its track
    segments = {}
    for (x, net), ys in columns.items():
        track = comparator_track(net)
        low, high = min(ys + [track]), max(ys + [track])
        rect(cell, "Metal2", x - 0.11, low - 0.15, x + 0.11, high + 0.15)
        via2(cell, x, track)
        segments.setdefault(net, []).append(x)

    # Run each net along its track on Metal3
    ports = {"INP", "INN", "CLK", "Q", "QB"}
    for net, xs in segments.items():
        track = comparator_track(net)
        box = (min(xs) - 0.16, track - 0.11, max(xs) + 0.16, track + 0.11)
        if net in ports:
            pin(cell, "Metal3", net, *box)
        else:
            rect(cell, "Metal3", *box)

    # Join sources below the NMOS row
    for net, x1, x2, swapped in COMPARATOR_STRAPS:
        spans = [(x1, x2), (-x2, -x1)] if swapped else [(x1, x2)]
        for left, right in spans:
            rect(cell, "Metal1", left - 0.08, COMPARATOR_STRAP[0], right + 0.08, COMPARATOR_STRAP[1])
            for x in (left, right):
                rect(cell, "Metal1", x - 0.08, COMPARATOR_STRAP[0], x + 0.08, 0.0)

    # Draw the rails, the wells and the PMOS implant
    comparator_rail(cell, "VSS", *COMPARATOR_VSS_RAIL, "ptap1")
    comparator_rail(cell, "VDD", *COMPARATOR_VDD_RAIL, "ntap1")
    half = COMPARATOR_HALF_WIDTH
    rect(cell, "NWell", -half - 0.2, COMPARATOR_PMOS_TOP - 1.35, half + 0.2, COMPARATOR_VDD_RAIL[1] + 0.3)
    rect(cell, "pSD", -11.13, COMPARATOR_PMOS_TOP - 1.3, 11.13, COMPARATOR_PMOS_TOP + 0.3)


# Capacitor arrays and resistors (network1, trim_bank1)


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
        orders = {-1: used[-1], 1: [net for net in mirrored if net in used[1]] +
                  [net for net in used[1] if net not in mirrored]}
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
        y_gate = y0 - 0.45
        for x in gates:
            rect(cell, "GatPoly", x - length / 2, y0 - 0.6, x + length / 2, y0 - 0.18)
            rect(cell, "Cont", x - 0.08, y_gate - 0.08, x + 0.08, y_gate + 0.08)
        rect(cell, "GatPoly", gates[0] - max(length / 2, 0.15), y0 - 0.6, gates[-1] + max(length / 2, 0.15), y0 - 0.3)
        hbar(cell, "Metal1", min(gates + [out]), max(gates + [out]), y_gate, 0.34)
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
        y_gate = y0 - 0.45
        for x in gates:
            rect(cell, "GatPoly", x - length / 2, y0 - 0.6, x + length / 2, y0 - 0.18)
            rect(cell, "Cont", x - 0.08, y_gate - 0.08, x + 0.08, y_gate + 0.08)
        rect(cell, "GatPoly", gates[0] - max(length / 2, 0.15), y0 - 0.6, gates[-1] + max(length / 2, 0.15), y0 - 0.3)
        hbar(cell, "Metal1", min(gates + [tie_x]), max(gates + [tie_x]), y_gate, 0.34)
        vbar(cell, "Metal1", tie_x, y_gate, y_top, 0.3)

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
OPAMP1_HALF_WIDTH = 52.0
OPAMP1_NMOS_ROWS = [
    # left device (name, nets source gate drain), right device, finger, length, fingers
    (("XMB", ("VSS", "IBIAS", "IBIAS")), ("XMCT", ("VSS", "IBIAS", "CT")), (10.0, 2.0, 1), (10.0, 2.0, 2)),
    (("XMTa", ("VSS", "IBIAS", "TAIL")), ("XMTb", ("VSS", "IBIAS", "TAIL")), (30.0, 2.0, 2), (30.0, 2.0, 2)),
    "pair",
    (("XM9", ("VSS", "IBIAS", "OUTP")), ("XM10", ("VSS", "IBIAS", "OUTN")), (40.0, 4.0, 4), (40.0, 4.0, 4)),
    (("XMC1", ("CT", "CMG", "CMC")), ("XMC2", ("CT", "REF", "CD")), (10.0, 1.0, 1), (10.0, 1.0, 1)),
    (("XMS3", ("VSS", "SD", "SD")), ("XMS4", ("VSS", "SD", "PB")), (0.5, 8.0, 1), (0.5, 8.0, 1)),
]
OPAMP1_PAIR = ((("XM1a", ("TAIL", "INP", "XP")), ("XM2a", ("TAIL", "INN", "XN"))),
               (("XM2b", ("TAIL", "INN", "XN")), ("XM1b", ("TAIL", "INP", "XP"))), (30.0, 4.0, 2))
OPAMP1_PMOS_ROWS = [
    (("XM3", ("VDD", "PB", "XP")), ("XM4", ("VDD", "PB", "XN")), (30.0, 6.0, 4), (30.0, 6.0, 4)),
    (("XM5", ("VDD", "CMC", "XP")), ("XM6", ("VDD", "CMC", "XN")), (8.0, 2.0, 1), (8.0, 2.0, 1)),
    (("XM11", ("VDD", "XN", "XP")), ("XM12", ("VDD", "XP", "XN")), (4.5, 3.0, 1), (4.5, 3.0, 1)),
    (("XM7", ("VDD", "XP", "OUTP")), ("XM8", ("VDD", "XN", "OUTN")), (20.0, 0.5, 4), (20.0, 0.5, 4)),
    (("XMC3", ("VDD", "CMC", "CMC")), ("XMC4", ("VDD", "CD", "CD")), (8.0, 2.0, 1), (8.0, 2.0, 1)),
    (("XMS1", ("ST", "CMG", "PB")), ("XMS2", ("ST", "REF", "SD")), (4.0, 2.0, 1), (4.0, 2.0, 1)),
    (("XMST", ("VDD", "CD", "ST")), None, (1.0, 8.0, 1), None),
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
    stick.capacitor(-half + 3.5, y, 11.49, "CMS", "OUTP", -1)
    stick.capacitor(half - 3.5 - 11.49, y, 11.49, "CMS", "OUTN", 1)
    y += 15.0

    # Draw the resistors: nulling pair, sense chains and the reference divider
    y = stick.resistor_chain(y, 7.47, 2.0, ["XP", "ZP"], {"XP": -1, "ZP": -1})
    y = stick.resistor_chain(y + 1.0, 7.47, 2.0, ["XN", "ZN"], {"XN": 1, "ZN": 1})
    y = stick.resistor_chain(y + 1.0, 98.4, 0.5, ["OUTP", "SP1", "SP2", "SP3", "SP4", "SP5", "CMS"],
                             {"OUTP": -1, "CMS": -1})
    y = stick.resistor_chain(y + 1.0, 98.4, 0.5, ["OUTN", "SN1", "SN2", "SN3", "SN4", "SN5", "CMS"],
                             {"OUTN": 1, "CMS": 1})
    y = stick.resistor_chain(y + 1.0, 98.4, 0.5, ["VDD", "RA1", "RA2", "REF", "RB1", "RB2", "VSS"],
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
