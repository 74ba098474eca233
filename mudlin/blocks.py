"""Block simulations for the command benches."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"Timestep too small|simulation\(s\) aborted|^\s*Error\b|\bnan\b", re.IGNORECASE)


class BlockError(RuntimeError):
    """A block simulation that gave no trustworthy figure."""


def signoff_environment():
    """Header, netlist and run folder that signoff hands a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"{', '.join(missing)} not set: run this bench through signoff")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"{path} does not exist")
    return header, netlist, folder


def netlist_cells(netlist):
    """Subcircuit names defined in a netlist, lower case."""
    text = Path(netlist).read_text()
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def _inline(path, cells, seen):
    """Deck text with its includes expanded, leaving out the files of the listed cells."""
    path = path.resolve()
    if path in seen:
        raise BlockError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"(?i)^\s*\.include\s+(\S+)", line)
        if not match:
            lines.append(line)
            continue
        target = (path.parent / match.group(1).strip("'\"")).resolve()
        if target.stem.lower() in cells and target.parent.name == "spice":
            continue
        if not target.is_file():
            raise BlockError(f"{path.name} includes {target}, which does not exist")
        lines.extend(_inline(target, cells, seen | {path}))
    return lines


def compose(deck, header, netlist, parameters=None):
    """A runnable deck: the bench with the corner's header and the signoff netlist in front."""
    deck = Path(deck)
    lines = _inline(deck, netlist_cells(netlist), frozenset())
    title, body = lines[0], lines[1:]

    # Set the bench's parameters in its own .param lines
    for name, value in (parameters or {}).items():
        pattern = re.compile(rf"(?i)(^\s*\.param\b.*?\b{re.escape(name)}\s*=\s*)([^\s]+)")
        hits = [k for k, line in enumerate(body) if pattern.search(line)]
        if not hits:
            raise BlockError(f"{deck.name} has no .param {name}")
        for k in hits:
            body[k] = pattern.sub(lambda m: m.group(1) + f"{value}", body[k])

    return "\n".join([title, f".include {header}", f".include {netlist}"] + body) + "\n"


def run(text, folder, name, timeout=900):
    """Run a deck in folder and return every figure it printed as name = value."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    print(f"blocks: running {name} in {folder}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise BlockError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise BlockError(f"{name} ran over {timeout} s") from error
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise BlockError(f"{name} exited with {result.returncode}, see {log}")
    bad = [line for line in output.splitlines() if FAILURE.search(line)]
    if bad:
        raise BlockError(f"{name} failed: {bad[0].strip()} (see {log})")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, names, bench):
    """The named figures, or a BlockError naming the first that is missing."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise BlockError(f"{bench} printed no {missing[0]}")
    return [figures[name] for name in names]
