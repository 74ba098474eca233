"""Mudlin layout helpers"""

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


# Vias with their landings
def via1(cell, x, y):
    """Via1 with its Metal1 and Metal2 landing, endcaps vertical."""
    rect(cell, "Metal1", x - 0.11, y - 0.15, x + 0.11, y + 0.15)
    rect(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, "Metal2", x - 0.11, y - 0.15, x + 0.11, y + 0.15)


def via2(cell, x, y):
    """Via2 between a Metal2 column and a Metal3 track."""
    rect(cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# Capacitor arrays (network1, trim_bank1)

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


# Plate bus heights of trim_bank1, also found by integrator1
def plate_bus_y(bit):
    return -3.5 - 1.2 * (4 - bit)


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


def via_block(cell, x, y, bottom, top, size=0.4):
    """Vias from Metal<bottom> up to Metal<top> at x, y; a pad of 1 um or more gets four cuts a level."""
    offsets = [(dx, dy) for dx in (-0.3, 0.3) for dy in (-0.3, 0.3)] if size >= 1.0 else [(0.0, 0.0)]
    for lower in range(bottom, top):
        for name in (f"Metal{lower}", f"Metal{lower + 1}"):
            rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for dx, dy in offsets:
            cut(cell, f"Via{lower}", x + dx, y + dy)
