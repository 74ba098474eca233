"""Datasheet plots."""

import argparse
import re
import subprocess
import sys
import tempfile
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from doc import plot_modulator
from mudlin import loop, spectrum, trim
from mudlin.blocks import FIGURE, BlockError, need

LIMITS = ROOT / "signoff" / "mudlin.limits.toml"
SIZE_INCHES = (7, 4)
DPI = 100
LARGEST_PNG_BYTES = 100_000
CORNER_ORDER = ("tt", "slow", "fast")

# Largest difference between the SNDR of the written bits and the one the bench printed
SNDR_AGREEMENT_DB = 0.01


class PlotError(RuntimeError):
    """A run folder that can't give its plot."""


def read_figures(path):
    """Every name = number line of a log."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"can't read {path}: {error.strerror}") from error
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_record(path):
    """name = value lines of the spectra bench's record file, as text."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"can't read {path}: {error.strerror}") from error
    record = {}
    for number, line in enumerate(lines, start=1):
        words = [word.strip() for word in line.split("=")]
        if len(words) != 2 or not all(words):
            raise PlotError(f"{path} line {number} does not read 'name = value': {line}")
        record[words[0]] = words[1]
    missing = [name for name in ("corner", "tone_bin", "tone_hz", "duty", "level_dbfs", "trim1", "trim2") if name not in record]
    if missing:
        raise PlotError(f"{path} has no {missing[0]}")
    return record


def spec_limits(figure):
    """min and max of the limits file's row for a figure, leaving out stretch rows."""
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    matches = [row for row in rows if row.get("figure") == figure and not row.get("stretch", False)]
    if len(matches) != 1:
        raise PlotError(f"{LIMITS.name} has {len(matches)} rows for {figure}, one is needed")
    return matches[0].get("min"), matches[0].get("max")


def run_name(folder, log):
    """Folder, checkout and log time of a run, for a caption."""
    folder = Path(folder).resolve()
    result = subprocess.run(["git", "-C", str(folder), "describe", "--always", "--dirty"],
                            capture_output=True, text=True)
    checkout = f"checkout {result.stdout.strip()}" if result.returncode == 0 else "outside a git checkout"
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(Path(log).stat().st_mtime))
    return f"{folder} ({checkout}, log of {stamp})"


def extracted_cells(cells_file):
    """Cells that the signoff netlist holds as extracted."""
    try:
        lines = Path(cells_file).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"can't read {cells_file}: {error.strerror}") from error
    return sorted(line[2:].split(",")[0] for line in lines if line.startswith("* ") and "extracted" in line)


def corner_folders(bench_folder):
    """Corner folders of one bench, typical and the process corners first."""
    bench_folder = Path(bench_folder)
    folders = [path for path in bench_folder.iterdir() if (path / "command.log").is_file()] if bench_folder.is_dir() else []
    if not folders:
        raise PlotError(f"{bench_folder} holds no corner with a command.log")
    rank = {name: index for index, name in enumerate(CORNER_ORDER)}
    return sorted(folders, key=lambda path: (rank.get(path.name, len(rank)), path.name))


def save(figure, output):
    """Write a PNG and refuse one over the size limit."""
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    size = Path(output).stat().st_size
    print(f"plot: wrote {output}, {size / 1000:.1f} kB", flush=True)
    if size >= LARGEST_PNG_BYTES:
        raise PlotError(f"{output} is {size} bytes, over the {LARGEST_PNG_BYTES} allowed")


def plot_spectrum(run, output):
    run = Path(run)
    record = read_record(run / "spectrum_record.txt")
    figures = read_figures(run / "command.log")
    (printed,) = need(figures, ["sndr_minus6_dbfs_db"], "spectra")
    tone_bin = int(record["tone_bin"])

    # Check the bits against the bench's figure
    bits = spectrum.read_bits(run / "spectrum_bits.txt")
    sndr = spectrum.sndr(bits, tone_bin)
    if abs(sndr - printed) > SNDR_AGREEMENT_DB:
        raise PlotError(f"the bits in {run} give {sndr:.3f} dB, the bench printed {printed:.3f} dB")
    frequencies, levels = spectrum.spectrum_dbfs(bits)

    # Draw the spectrum from the first bin
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.semilogx(frequencies[1:], levels[1:], linewidth=0.4, color="tab:blue")
    axes.axvline(spectrum.BAND, color="tab:red", linestyle="--", linewidth=0.8,
                 label=f"band edge, {spectrum.BAND / 1e3:.0f} kHz")
    axes.set_xlim(frequencies[1], frequencies[-1])
    axes.set_ylim(-160, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS (Hann window)")
    axes.grid(alpha=0.3, which="both", linewidth=0.4)
    axes.legend(loc="lower right")
    axes.set_title(f"Model, {record['corner']}, codes {record['trim1']} and {record['trim2']}, "
                   f"{float(record['tone_hz']) / 1e3:.2f} kHz at {float(record['level_dbfs']):.1f} dBFS, "
                   f"{100 * float(record['duty']):.0f}% duty, SNDR {sndr:.1f} dB", fontsize=10)
    figure.tight_layout()
    save(figure, output)
    return (f"{Path(output).name}: real-number model, corner {record['corner']}, trim codes "
            f"{record['trim1']} and {record['trim2']}, {bits.size} bits, {float(record['tone_hz']) / 1e3:.2f} kHz "
            f"at {float(record['level_dbfs']):.2f} dBFS, {100 * float(record['duty']):.0f}% clock duty, SNDR {sndr:.2f} dB, spectra run "
            f"{run_name(run, run / 'command.log')}")


def plot_level(run, output):
    run = Path(run)
    record = read_record(run / "spectrum_record.txt")
    figures = read_figures(run / "command.log")
    peak, peak_level, dynamic_range = need(
        figures, ["peak_sndr_db", "peak_level_dbfs", "dynamic_range_db"], "spectra")
    try:
        table = np.loadtxt(run / "sndr_level.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"can't read {run / 'sndr_level.txt'}: {error}") from error
    if table.shape[1] != 2 or table.shape[0] < 2:
        raise PlotError(f"{run / 'sndr_level.txt'} is not two columns of levels")
    limit, _ = spec_limits("model.sndr_db")
    if limit is None:
        raise PlotError(f"{LIMITS.name} gives no least SNDR")

    # Draw the sweep, the limit and the 0 dB crossing
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.plot(table[:, 0], table[:, 1], marker="o", markersize=3, linewidth=1, color="tab:blue",
              label="model SNDR")
    axes.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8, label=f"limit at -6 dBFS, {limit:g} dB")
    axes.plot([-dynamic_range], [0], marker="x", color="black", linestyle="none",
              label=f"0 dB crossing, DR {dynamic_range:.1f} dB")
    axes.axhline(0, color="gray", linewidth=0.5)
    axes.set_xlim(min(-85, -dynamic_range - 3), 2)
    axes.set_ylim(-10, 90)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 125 kHz (dB)")
    axes.grid(alpha=0.3, linewidth=0.4)
    axes.legend(loc="upper left")
    axes.set_title(f"Model, {record['corner']}, {float(record['tone_hz']) / 1e3:.2f} kHz, "
                   f"peak {peak:.1f} dB at {peak_level:.1f} dBFS", fontsize=10)
    figure.tight_layout()
    save(figure, output)
    return (f"{Path(output).name}: real-number model, corner {record['corner']}, trim codes "
            f"{record['trim1']} and {record['trim2']}, {float(record['tone_hz']) / 1e3:.2f} kHz, "
            f"{table.shape[0]} levels, peak SNDR {peak:.2f} dB at {peak_level:.2f} dBFS, DR {dynamic_range:.2f} dB, "
            f"spectra run {run_name(run, run / 'command.log')}")


def plot_trim(signoff, output):
    signoff = Path(signoff)
    folders = corner_folders(signoff / "spec" / "trim")
    names = [folder.name for folder in folders]
    rows = []
    for folder in folders:
        rows.append(need(read_figures(folder / "command.log"),
                         ["trim1", "trim2", "ugf1_error_pct", "ugf2_error_pct"], f"trim at {folder.name}"))
    rows = np.array(rows)
    limits = [spec_limits(f"trim.ugf{number}_error_pct") for number in (1, 2)]
    if any(None in pair for pair in limits):
        raise PlotError(f"{LIMITS.name} gives no two-sided limit for a trimmed integrator")

    # Draw codes and errors side by side
    figure, (codes_axes, errors_axes) = plt.subplots(1, 2, figsize=SIZE_INCHES)
    places = np.arange(len(names))
    for number, color in ((1, "tab:blue"), (2, "tab:orange")):
        offset = (number - 1.5) * 0.35
        codes_axes.bar(places + offset, rows[:, number - 1], width=0.35, color=color, label=f"integrator {number}")
        errors_axes.bar(places + offset, rows[:, number + 1], width=0.35, color=color, label=f"integrator {number}")
        for place, code in zip(places, rows[:, number - 1]):
            codes_axes.text(place + offset, code + 0.5, f"{code:.0f}", ha="center", fontsize=8)
    codes_axes.axhline(trim.NOMINAL_CODE, color="gray", linestyle=":", linewidth=0.8, label="code 16")
    codes_axes.set_ylim(0, trim.LARGEST_CODE + 4)
    codes_axes.set_ylabel("trim code")
    codes_axes.set_title("Picked codes", fontsize=10)
    for low, high in set(limits):
        for value in (low, high):
            errors_axes.axhline(value, color="tab:red", linestyle="--", linewidth=0.8)
    errors_axes.axhline(0, color="gray", linewidth=0.5)
    bound = max(max(abs(value) for pair in limits for value in pair), float(np.max(np.abs(rows[:, 2:])))) + 1
    errors_axes.set_ylim(-bound, bound)
    errors_axes.set_ylabel("unity-gain frequency error (%)")
    errors_axes.set_title(f"Trimmed error, limit {limits[0][0]:g} to {limits[0][1]:+g} %", fontsize=10)
    for axes in (codes_axes, errors_axes):
        axes.set_xticks(places, names)
        axes.grid(alpha=0.3, axis="y", linewidth=0.4)
    codes_axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    save(figure, output)
    cells = ", ".join(extracted_cells(folders[0] / "cells.spice")) or "none"
    pairs = "; ".join(f"{name} {row[0]:.0f} and {row[1]:.0f} ({row[2]:+.2f} %, {row[3]:+.2f} %)"
                      for name, row in zip(names, rows))
    return (f"{Path(output).name}: trim bench, codes from two model captures and errors from the integrator_ugf "
            f"bench on transistors (extracted: {cells}), {pairs}, sign-off run "
            f"{run_name(signoff, folders[0] / 'command.log')}")


def deck_stimulus(deck):
    """DC input in full-scale units and both trim codes of a whole-modulator deck."""
    text = Path(deck).read_text()
    sides = re.findall(r"(?im)^VIN([PN])\s+\S+\s+\S+\s+\{\s*vcm\s*([+-])\s*([0-9.eE+-]+)\s*\}", text)
    offsets = {side.upper(): float(value) * (1 if sign == "+" else -1) for side, sign, value in sides}
    if set(offsets) != {"P", "N"}:
        raise PlotError(f"{deck} has no VINP and VINN about vcm")
    high = set(re.findall(r"(?im)^R\S*\s+vdd\s+(\S+)", text))
    instance = re.search(r"(?im)^XDUT\s+(.*\bmudlin)\s*$", text)
    if not instance:
        raise PlotError(f"{deck} has no XDUT of mudlin")
    pins = instance.group(1).split()[:-1]
    if len(pins) != 18:
        raise PlotError(f"XDUT in {deck} has {len(pins)} pins, mudlin has 18")
    codes = [sum(2 ** bit for bit, node in enumerate(pins[first:first + 5]) if node in high) for first in (7, 12)]
    return (offsets["P"] - offsets["N"]) / loop.FULL_SCALE, codes[0], codes[1]


def plot_extracted(signoff, output, corner="tt"):
    run = Path(signoff) / "spec" / "modulator" / corner
    cells = extracted_cells(run / "cells.spice")
    if not cells:
        raise PlotError(f"{run / 'cells.spice'} holds no extracted cell")
    dc, code1, code2 = deck_stimulus(run / "run.sp")
    codes = f"code {code1}" if code1 == code2 else f"codes {code1} and {code2}"

    # Draw through the schematic plot, then retitle the same figure
    # Its title names the schematic run, so its PNG goes to a scratch file.
    with tempfile.TemporaryDirectory() as scratch:
        if plot_modulator.main([str(run), str(Path(scratch) / "modulator.png")]) != 0:
            raise PlotError(f"the modulator plot of {run} failed")
    figure = plt.gcf()
    figure.suptitle(f"Whole modulator, {corner}, {dc:+.2f} FS DC, {codes}\nextracted: {', '.join(cells)}",
                    fontsize=10)
    figure.tight_layout()
    save(figure, output)
    return (f"{Path(output).name}: whole modulator on transistors, corner {corner}, {dc:+.2f} FS DC, {codes}, "
            f"extracted: {', '.join(cells)}, sign-off run {run_name(signoff, run / 'run.log')}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a spectra run and a sign-off run")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, source in (("spectrum", "spectra"), ("level", "spectra"), ("trim", "signoff"), ("modulator", "signoff")):
        command = commands.add_parser(name)
        command.add_argument(source, help=f"{source} run folder")
        command.add_argument("output", help="PNG file to write")
    every = commands.add_parser("all")
    every.add_argument("--spectra", required=True, help="spectra run folder of one corner")
    every.add_argument("--signoff", required=True, help="sign-off output folder")
    every.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    options = parser.parse_args(arguments)

    # Make the plots asked for
    if options.command == "all":
        out = Path(options.out)
        jobs = [(plot_spectrum, options.spectra, out / "model_spectrum.png"),
                (plot_level, options.spectra, out / "sndr_level.png"),
                (plot_trim, options.signoff, out / "trim_codes.png"),
                (plot_extracted, options.signoff, out / "modulator_extracted.png")]
    else:
        plot = {"spectrum": plot_spectrum, "level": plot_level, "trim": plot_trim, "modulator": plot_extracted}
        source = options.spectra if options.command in ("spectrum", "level") else options.signoff
        jobs = [(plot[options.command], source, Path(options.output))]
    for plot, source, output in jobs:
        print(f"plot: {output.name} from {source}", flush=True)
        try:
            caption = plot(source, output)
        except (OSError, ValueError, PlotError, BlockError, spectrum.SpectrumError, tomllib.TOMLDecodeError) as error:
            print(f"plot: {error}", file=sys.stderr)
            return 1
        print(f"caption: {caption}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
