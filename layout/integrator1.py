"""integrator1 placement"""

import klayout.db as db

from drawing import CELLS, PIN_DATATYPE, drawn, hbar, layer, pin, plate_bus_y, rect, vbar, via_block

# Register the leaf cells that the placement draws
import network1  # noqa: F401
import opamp1  # noqa: F401
import trim_bank1  # noqa: F401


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
