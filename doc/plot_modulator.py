"""Plot of the whole-modulator run at typical, for the datasheet."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from mudlin.bitstream import BitstreamError, read_waveform


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Plot integrator states and BIT from a modulator run")
    parser.add_argument("run", help="folder of a modulator run, with states.txt and bit.txt")
    parser.add_argument("output", help="PNG file to write")
    options = parser.parse_args(arguments)
    folder = Path(options.run)

    # Read the run
    print(f"plot: reading {folder}")
    try:
        states = np.loadtxt(folder / "states.txt")
        times, bit = read_waveform(folder / "bit.txt")
    except (OSError, ValueError, BitstreamError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1

    # Draw states and bitstream
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, height_ratios=[3, 1])
    upper.plot(states[:, 0] * 1e6, states[:, 1] * 1e3, label="integrator 1", linewidth=0.7)
    upper.plot(states[:, 0] * 1e6, states[:, 2] * 1e3, label="integrator 2", linewidth=0.7)
    upper.set_ylabel("differential output (mV)")
    upper.legend(loc="upper right")
    upper.grid(alpha=0.3)
    lower.plot(times * 1e6, bit, color="black", linewidth=0.5)
    lower.set_ylabel("BIT (V)")
    lower.set_xlabel("time (us)")
    lower.set_xlim(0, 6)
    figure.suptitle("Whole modulator, schematic, tt, +0.25 FS DC, code 16")
    figure.tight_layout()
    figure.savefig(options.output, dpi=90)
    print(f"plot: wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
