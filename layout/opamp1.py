"""opamp1 layout"""

from drawing import BAR_WIDTH, SUPPLY_WIDTH, Stick, device, drawn, pin, rect, vbar


# Sizes of the drawn opamp1: (finger width, length, fingers) per device half
# Every device keeps the finger width of its schematic. Wider fingers changed the currents of the PSP model,
# and the tail at 20 um instead of 10 um moved the output common mode by 129 mV at fast.
OPAMP1_HALF_WIDTH = 52.0
OPAMP1_NMOS_ROWS = [
    # left device (name, nets source gate drain), right device, finger, length, fingers
    (("XMB", ("VSS", "IBIAS", "IBIAS")), ("XMCT", ("VSS", "IBIAS", "CT")), (10.0, 2.0, 1), (10.0, 2.0, 2)),
    (("XMTa", ("VSS", "IBIAS", "TAIL")), ("XMTb", ("VSS", "IBIAS", "TAIL")), (10.0, 2.0, 4), (10.0, 2.0, 4)),
    "pair",
    # M9 and M10 take two rows, because 14 fingers of 4 um are wider than half the cell
    (("XM9a", ("VSS", "IBIAS", "OUTP")), ("XM10a", ("VSS", "IBIAS", "OUTN")), (20.0, 4.0, 7), (20.0, 4.0, 7)),
    (("XM9b", ("VSS", "IBIAS", "OUTP")), ("XM10b", ("VSS", "IBIAS", "OUTN")), (20.0, 4.0, 7), (20.0, 4.0, 7)),
    (("XMC1", ("CT", "CMG", "CMC")), ("XMC2", ("CT", "REF", "CD")), (10.0, 1.0, 1), (10.0, 1.0, 1)),
    (("XMBP", ("VSS", "IBIAS", "RT")), ("XMRC", ("RT", "GR", "PB")), (10.0, 2.0, 1), (2.0, 2.0, 1)),
]
OPAMP1_PAIR = ((("XM1a", ("TAIL", "INP", "XP")), ("XM2a", ("TAIL", "INN", "XN"))),
               (("XM2b", ("TAIL", "INN", "XN")), ("XM1b", ("TAIL", "INP", "XP"))), (12.0, 4.0, 8))
OPAMP1_PMOS_ROWS = [
    (("XM3", ("VDD", "PB", "XP")), ("XM4", ("VDD", "PB", "XN")), (16.0, 6.0, 6), (16.0, 6.0, 6)),
    (("XM5", ("VDD", "CMC", "XP")), ("XM6", ("VDD", "CMC", "XN")), (8.0, 2.0, 1), (8.0, 2.0, 1)),
    (("XM11", ("VDD", "XN", "XP")), ("XM12", ("VDD", "XP", "XN")), (3.5, 3.0, 1), (3.5, 3.0, 1)),
    (("XM7", ("VDD", "XP", "OUTP")), ("XM8", ("VDD", "XN", "OUTN")), (10.0, 0.5, 28), (10.0, 0.5, 28)),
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
    stick.capacitor(-half + 3.5, y, 38.3, "ZP", "OUTP", -1)
    stick.capacitor(half - 3.5 - 38.3, y, 38.3, "ZN", "OUTN", 1)
    y += 44.0
    stick.capacitor(-half + 3.5, y, 25.8, "OUTP", "CMS", -1)
    stick.capacitor(half - 3.5 - 25.8, y, 25.8, "OUTN", "CMS", 1)
    y += 29.0

    # Draw the resistors: nulling pair, sense chains and the reference divider
    y = stick.resistor_chain(y, 11.7, 2.0, ["XP", "ZP"], {"XP": -1, "ZP": -1})
    y = stick.resistor_chain(y + 1.0, 11.7, 2.0, ["XN", "ZN"], {"XN": 1, "ZN": 1})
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
