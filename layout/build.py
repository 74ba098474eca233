"""Mudlin drawn cells"""

import os
import sys

from drawing import CELLS, load_kit

# Register the cells in their build order
import comparator  # noqa: F401
import network1  # noqa: F401
import trim_bank1  # noqa: F401
import opamp1  # noqa: F401
import integrator1  # noqa: F401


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
