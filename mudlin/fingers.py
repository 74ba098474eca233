"""Extracted netlists with parallel fingers merged."""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class FingerError(ValueError):
    """The netlist holds a line that can't be merged safely."""


def value_of(word):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", word)
    if not match:
        raise FingerError(f"can't read the value {word!r}")
    return float(match.group(1)) * SCALES[match.group(2)]


def _joined(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _device(words):
    """Terminals, model and parameters of a MOS instance line, or None for any other line."""
    if len(words) < 6 or not words[0].upper().startswith(("X", "M")) or not MOS_MODEL.match(words[5]):
        return None
    parameters = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise FingerError(f"{words[0]} has a word that is not name=value: {word!r}")
        name, value = word.split("=", 1)
        parameters[name.lower()] = value
    if "m" in parameters and value_of(parameters["m"]) != 1:
        raise FingerError(f"{words[0]} has m={parameters['m']}, which the merge does not take")
    return words[1:5], words[5], parameters


def merge(text):
    """The netlist with parallel MOS fingers merged into one device each, and shorted dummies dropped.

    Fingers are parallel when they share model, gate, bulk, the pair of source and drain nets, and
    every parameter but the summed ones. The merged device has the summed width, areas and
    perimeters, each area and perimeter kept with its own net, and ng set to the count of fingers.
    Returns the text and a tally of devices before and after.
    """
    output = []
    groups = OrderedDict()
    before = dummies = 0
    for line in _joined(text):
        words = line.split()
        found = _device(words) if words else None
        if found is None:
            output.append(("line", line))
            continue
        before += 1
        (drain, gate, source, bulk), model, parameters = found
        if drain == gate == source == bulk:
            dummies += 1
            continue
        if int(value_of(parameters.get("ng", "1"))) != 1:
            raise FingerError(f"{words[0]} already has ng={parameters['ng']}")
        first, second = sorted((drain, source))
        fixed = tuple((name, value) for name, value in parameters.items() if name not in SUMMED + ("ng",))
        key = (model, gate, bulk, first, second, fixed)
        if key not in groups:
            groups[key] = {"name": words[0], "count": 0, "w": 0.0, "area": {first: 0.0, second: 0.0},
                           "perimeter": {first: 0.0, second: 0.0}}
            output.append(("group", key))
        group = groups[key]
        group["count"] += 1
        group["w"] += value_of(parameters["w"])
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + value_of(parameters.get(area, "0"))
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value_of(parameters.get(perimeter, "0"))

    lines = []
    for kind, item in output:
        if kind == "line":
            lines.append(item)
            continue
        model, gate, bulk, first, second, fixed = item
        group = groups[item]

        # A finger whose drain and source share a net keeps the whole area on that net
        if first == second:
            area_first = area_second = group["area"][first] / 2
            perimeter_first = perimeter_second = group["perimeter"][first] / 2
        else:
            area_first, area_second = group["area"][first], group["area"][second]
            perimeter_first, perimeter_second = group["perimeter"][first], group["perimeter"][second]
        words = [group["name"], first, gate, second, bulk, model,
                 f"w={group['w'] * 1e6:.6g}u", f"ng={group['count']}",
                 f"ad={area_first * 1e12:.6g}p", f"pd={perimeter_first * 1e6:.6g}u",
                 f"as={area_second * 1e12:.6g}p", f"ps={perimeter_second * 1e6:.6g}u"]
        words += [f"{name}={value}" for name, value in fixed]
        lines.append(" ".join(words))
    merged = "\n".join(lines) + "\n"
    check_widths(text, merged)
    return merged, {"before": before, "dummies": dummies, "after": len(groups)}


def widths(text):
    """Total width of each kind of MOS device (model, length, gate, bulk), shorted dummies left out."""
    totals = {}
    for line in _joined(text):
        found = _device(line.split()) if line.strip() else None
        if found is None:
            continue
        (drain, gate, source, bulk), model, parameters = found
        if drain == gate == source == bulk:
            continue
        key = (model, parameters.get("l"), gate, bulk)
        totals[key] = totals.get(key, 0.0) + value_of(parameters["w"])
    return totals


def check_widths(original, merged):
    """Raise FingerError unless every kind of device has the same total width in both netlists."""
    before, after = widths(original), widths(merged)
    if before.keys() != after.keys():
        raise FingerError(f"the merge changed the kinds of device: {sorted(set(before) ^ set(after))[:3]}")
    for key, total in before.items():
        if abs(after[key] - total) > 1e-6 * total:
            raise FingerError(f"{key} sums to {after[key] * 1e6:.4g} um after the merge against {total * 1e6:.4g} um")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Merge parallel MOS fingers of extracted netlists")
    parser.add_argument("source", type=Path, help="folder of extracted netlists")
    parser.add_argument("target", type=Path, help="folder for the merged ones")
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args(arguments)
    options.target.mkdir(parents=True, exist_ok=True)
    for cell in options.cells:
        path = options.source / f"{cell}.spice"
        try:
            text, tally = merge(path.read_text())
        except OSError as error:
            print(f"fingers: can't read {path}: {error.strerror}", file=sys.stderr)
            return 1
        except FingerError as error:
            print(f"fingers: {path}: {error}", file=sys.stderr)
            return 1
        (options.target / f"{cell}.spice").write_text(f"* {cell}, generated by mudlin/fingers.py from {path}\n" + text)
        print(f"fingers: {cell}: {tally['before']} MOS devices, {tally['dummies']} shorted dummies dropped, "
              f"{tally['after']} after merging")
    return 0


if __name__ == "__main__":
    sys.exit(main())
