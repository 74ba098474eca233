"""network1 layout"""

from drawing import (
    EXTENSION, PITCH, ROWS, STRIPE_WIDTH, UNIT, bottom_plate_tap, bus, cap_units, cut, device, drawn,
    dummy_strip, pin, rect, stripe, stripe_to_bus, stripe_x, tap_strip, top_plate_mesh,
)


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
