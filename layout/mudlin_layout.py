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
