"""Trim command bench."""

import sys
from pathlib import Path

# Run from the project root as a plain script
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mudlin import blocks, corner, trim
from mudlin.model import ModelError


def main():
    try:
        header, netlist, folder = blocks.signoff_environment()
        runs = corner.Corner(header, netlist, folder)

        # Block simulations of this corner
        print("trim: block simulations", flush=True)
        # Codes from two model captures, then both integrators on transistors at the picked codes
        _, estimate, (ugf1, ugf2, _, _) = corner.trimmed(runs, folder)
    except (blocks.BlockError, ModelError, trim.TrimError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    # Report
    target1, target2 = corner.target_ugf()
    print(f"trim1 = {estimate.trim1}")
    print(f"trim2 = {estimate.trim2}")
    print(f"ugf1_mhz = {ugf1 / 1e6:.5f}")
    print(f"ugf2_mhz = {ugf2 / 1e6:.5f}")
    print(f"ugf1_error_pct = {100 * (ugf1 / target1 - 1):.4f}")
    print(f"ugf2_error_pct = {100 * (ugf2 / target2 - 1):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
