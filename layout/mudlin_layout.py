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
TRIM_SLICES = ((4, 192, 64), (3, 192, 64), (2, 96, 32), (1, 48, 16), (0, 24, 8))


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

    # Switch bands under the array, one slice a bit
    ntap_sum = -18.0
    band = {"pmos": -22.8, "pmos2": -28.6, "nmos": -34.5, "idle": -39.2, "inv_n": -43.4, "inv_p": -47.5}
    ptap_y, ntap_vdd = -42.0, -50.5
    bottom = -51.0
    x = 0.5
    slices = []
    for bit, pmos_w, pmos_ng in TRIM_SLICES:
        width = 0.51 * pmos_ng + 0.3
        plate_x = x + 0.5
        while not clear_of_stripes(plate_x, zones):
            plate_x += 0.25
        slices.append((bit, pmos_w, pmos_ng, x, plate_x, plate_x + 1.0, plate_x + 2.0))
        x += width + 1.6
    switch_right = x - 1.6
    trunk = {"SUM": switch_right + 1.8, "VSS": switch_right + 3.3, "VDD": switch_right + 4.8}

    rails = {name: [] for name in ("SUM", "REF", "VSS", "VDD")}
    for bit, pmos_w, pmos_ng, x, plate_x, bar_x, drive_x in slices:
        units = 2 ** bit
        reach = ((), (plate_x,))
        devices = []

        # Transmission gate and idle switch
        if bit == 4:
            upper = mos(cell, "pmos", x, band["pmos"], pmos_w, pmos_ng, (bar_x,), reach)
            lower = mos(cell, "pmos", x, band["pmos2"], pmos_w, pmos_ng, (bar_x,), reach)
            devices += [(upper, "SUM", bar_x), (lower, "SUM", bar_x)]
        else:
            upper = mos(cell, "pmos", x, band["pmos"], pmos_w, pmos_ng, (bar_x,), reach)
            devices.append((upper, "SUM", bar_x))
        nmos = mos(cell, "nmos", x, band["nmos"], 13 * units, 4 * units, (drive_x,), reach)
        idle = mos(cell, "nmos", x, band["idle"], 2 * units, units, (bar_x,), reach)
        devices += [(nmos, "SUM", drive_x), (idle, "REF", bar_x)]
        for placed, rail, gate_x in devices:
            rails[rail].append(placed)
            stack(cell, plate_x, placed["b"], "Metal2", "Metal4")
            stack(cell, gate_x, placed["gate"], "Metal1", "Metal4")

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

    # Wells and taps
    rect(cell, "NWell", 0.0, band["pmos2"] - 0.31, switch_right + 0.5, ntap_sum + 1.24)
    rect(cell, "NWell", 0.0, ntap_vdd - 0.24, switch_right + 0.5, band["inv_p"] + 0.91)
    tap_rails = {}
    for kind, y, net in (("ntap1", ntap_sum, "SUM"), ("ptap1", ptap_y, "VSS"), ("ntap1", ntap_vdd, "VDD")):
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
