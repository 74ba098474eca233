"""trim_bank1 layout"""

from drawing import (
    EXTENSION, PITCH, ROWS, STRIPE_WIDTH, TM1_INSET, UNIT, bottom_plate_tap, bus, cap_units, cut, device,
    drawn, dummy_strip, mos, pin, plate_bus_y, rect, stack, stripe, stripe_to_bus, stripe_x, tap_strip,
    top_plate_mesh, unit_origin,
)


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


def side_tie(cell, kind, x, strip_y, start, top):
    """Tie strip from start above the tap strip at strip_y to 0.5 um below top, joined to it on Metal1."""
    device(cell, kind, x, strip_y + start, w="1u", l=f"{top - 0.5 - strip_y - start:.2f}u")
    rect(cell, "Metal1", x + 0.08, strip_y + 0.5, x + 0.92, strip_y + start + 0.3)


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

        # Ties beside the switches, whose tall fingers reach beyond the latch-up distance of the taps below
        # The substrate tie stands 0.4 um clear of its tap strip, so that the pSD between them is no narrow gap.
        tap_x = x + 0.51 * pmos_ng + 0.9
        side_tie(cell, "ntap1", tap_x, ntap_sum, 1.3, upper["top"])
        side_tie(cell, "ptap1", tap_x, ptap_switch, 1.4, nmos["top"])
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
