"""Crossing runs of the block benches"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Crossings of the specification's ranges, passives as at the nearest locked corner unless swapped
CROSSINGS = [
    ("ss_cold_high", "ss devices, -40 C, 1.32 V, wcs passives",
     {"process": "ss", "vdd": 1.32, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"}),
    ("ff_hot_low", "ff devices, 85 C, 1.08 V, bcs passives",
     {"process": "ff", "vdd": 1.08, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"}),
    ("ss_bcs_cold_low", "ss devices, bcs passives, -40 C, 1.08 V",
     {"process": "ss", "vdd": 1.08, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "bcs"}),
    ("ff_wcs_hot_high", "ff devices, wcs passives, 85 C, 1.32 V",
     {"process": "ff", "vdd": 1.32, "temp": 85, "res": "wcs", "cap": "wcs", "hbt": "wcs"}),
]

BLOCK_BENCHES = ["bias", "comparator", "opamp1", "opamp1_psrr", "opamp2", "noise", "trim_leakage"]
MODULATOR_CROSSINGS = ["ff_hot_low"]

# Bias start-up after a slow supply ramp as well, beside the bench's own 100 ns ramp
SLOW_RAMP = "1m"


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return repr(value)


def table(name, entries):
    lines = []
    for entry in entries:
        lines.append(f"[[{name}]]")
        lines.extend(f"{key} = {toml_value(value)}" for key, value in entry.items())
        lines.append("")
    return lines


def write_config(folder, crossing, settings, project, limits):
    """One configuration a crossing, so that runs of different crossings never share a folder."""
    corner = {"name": crossing, **settings, "params": {"vrefp": 1.0, "vrefn": 0.0}}
    rows = []
    for row in limits.get("spec", []) + project.get("spec", []):
        # The crossing sets the supply and temperature, so rows swept over them are left to the locked corners
        if row.get("stretch") or row.get("samples") or {"vdd", "temp"} & set(row.get("at", {})):
            continue
        rows.append({key: value for key, value in row.items() if key not in ("corners", "reason")})
    lines = ["kind = \"models\"", "kit = \"ihp-sg13g2\"", f"name = \"crossing_{crossing}\"", ""]
    lines += ["[models]", f"no_liberty = {toml_value(limits['models']['no_liberty'])}", ""]
    for section in ("library", "spice"):
        if section in project:
            lines.append(f"[{section}]")
            lines.extend(f"{key} = {toml_value(value)}" for key, value in project[section].items())
            lines.append("")
    lines += table("cell", project.get("cell", []))
    lines += table("corner", [corner])
    lines += table("bench", project.get("bench", []))
    lines += table("spec", rows)
    path = os.path.join(folder, f"crossing_{crossing}.toml")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


def run(config, bench, crossing, collect=False, ramp=None):
    """Run one bench at one crossing and return its table rows and printed figures."""
    name = f"{bench}_ramp_{ramp}" if ramp else bench
    out = os.path.join(ROOT, "build", "signoff", f"crossing_{crossing}.sim.{name}")
    if collect:
        code, output = 0, ""
    else:
        command = ["signoff", "sim", config, bench, "--corner", crossing, "--out", out]
        if ramp:
            command += ["--at", f"ramp={ramp}"]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        code, output = result.returncode, result.stdout + result.stderr
    folder = os.path.join(out, "spec")
    rows = []
    table_path = os.path.join(folder, "table.md")
    if os.path.exists(table_path):
        for line in open(table_path):
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) == 8 and cells[0] not in ("Row", "---"):
                rows.append(cells)
    figures = ""
    for line in output.splitlines():
        if line.startswith(f"{bench} {crossing}:"):
            figures = line.split(":", 1)[1].strip()
    return name, crossing, code, rows, figures, output


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "crossings.rst"))
    parser.add_argument("--benches", nargs="*", default=BLOCK_BENCHES)
    parser.add_argument("--no-modulator", action="store_true")
    parser.add_argument("--collect", action="store_true", help="rewrite the table from the last runs' folders")
    args = parser.parse_args()

    # Read the project's configuration and its locked limits
    with open(os.path.join(ROOT, "signoff", "mudlin.toml"), "rb") as handle:
        project = tomllib.load(handle)
    with open(os.path.join(ROOT, project["include"]), "rb") as handle:
        limits = tomllib.load(handle)
    folder = os.path.join(ROOT, "build", "crossings")
    os.makedirs(folder, exist_ok=True)
    configs = {name: write_config(folder, name, settings, project, limits) for name, _, settings in CROSSINGS}

    # Run every bench at every crossing
    jobs = [(configs[name], bench, name, None) for name, _, _ in CROSSINGS for bench in args.benches]
    if "bias" in args.benches:
        jobs += [(configs[name], "bias", name, SLOW_RAMP) for name, _, _ in CROSSINGS]
    if not args.no_modulator:
        jobs += [(configs[name], "modulator", name, None) for name in MODULATOR_CROSSINGS]
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for result in pool.map(lambda job: run(*job[:3], collect=args.collect, ramp=job[3]), jobs):
            bench, crossing, code, rows, figures, output = result
            print(f"crossings: {bench} at {crossing}: exit {code}, {len(rows)} rows", flush=True)
            if code != 0:
                print(output[-2000:], flush=True)
            results.append(result)

    # Name the checkout that made the runs
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "an unknown checkout"

    # Write the table
    descriptions = {name: text for name, text, _ in CROSSINGS}
    lines = [
        "Crossings",
        "=========",
        "",
        ".. Generated by benches/crossings.py (make crossings). Do not edit.",
        "",
        "Each block bench was run once at the crossings of the specification's ranges below, and the whole "
        "modulator at ff, 85 C and 1.08 V, with the drawn leaves extracted as in ``signoff/mudlin.toml``. "
        "The bias bench ramps the supply in 100 ns, its worst case, and bias_ramp_1m repeats it with a 1 ms ramp. "
        "The status is the one that ``signoff sim`` gave each row of the project's configuration at that "
        "crossing, in its own words. A run that stopped or failed is listed as not measured or failed, and "
        "its cause is in the design notes. "
        f"The runs were made by ``make crossings`` at {commit}.",
        "",
    ]
    lines += [f"- ``{name}``: {text}" for name, text, _ in CROSSINGS]
    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Crossing", "     - Row",
              "     - Limit", "     - Figure", "     - Status"]
    missed = 0
    for bench, crossing, code, rows, figures, output in results:
        if code != 0 and not rows:
            lines += [f"   * - {bench}", f"     - {crossing}", "     - (run)", "     - ", f"     - exit {code}",
                      "     - failed"]
            missed += 1
            continue
        if not rows:
            lines += [f"   * - {bench}", f"     - {crossing}", "     - (no row)", "     - ",
                      f"     - {figures}", "     - printed"]
        for row, limit, worst, unit, where, least, greatest, status in rows:
            lines += [f"   * - {bench}", f"     - {crossing}", f"     - {row}", f"     - {limit} {unit}",
                      f"     - {worst} {unit}", f"     - {status}"]
            if not status.lower().startswith("met"):
                missed += 1
    lines.append("")
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines))
    print(f"crossings: {len(results)} runs, {missed} rows missed or failed, table in {args.out}")


if __name__ == "__main__":
    sys.exit(main())
