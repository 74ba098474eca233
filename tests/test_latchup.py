"""Substrate tie distance (the kit's rule LU.b) in every drawn cell, measured on each part of the N+ active.

LU.b asks that every part of N+ active outside the n-wells lie within 20 um of a substrate tie. The sign-off's
DRC runs the kit's two KLayout decks: the main deck flags an N+ shape only when no part of it comes within
that distance, so a tall finger whose far end is out of reach passes there, and the other deck has no LU.b.
This test stands in for that one rule (signoff/pending, latchup_each_part). LU.a, the same distance for P+
active in a well, is checked part by part in the sign-off and is not repeated here.
"""

import math
import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

from drawing import LAYERS  # noqa: E402

DRAWN = ("comparator", "network1", "trim_bank1", "opamp1", "integrator1")
PASSIVE = {"network1"}  # resistors and capacitors only, no N+ active
REACH_UM = 20.0
SIDES = 64
ACTIV, CONT, NSD, PSD, NWELL = (LAYERS[name] for name in ("Activ", "Cont", "nSD", "pSD", "NWell"))


def _reach(layout):
    """A polygon inscribed in a circle of the latch-up distance, so that what it covers is within reach."""
    radius = REACH_UM / layout.dbu
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                       round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    return db.Polygon(points)


def out_of_reach(layout, cell):
    """Parts of N+ active beyond the latch-up distance from a substrate tie, and the N+ active area checked."""
    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    activ, cont, nsd, psd, nwell = (region(layer) for layer in (ACTIV, CONT, NSD, PSD, NWELL))
    n_activ = activ - psd - nsd
    p_activ = activ & psd

    substrate_ties = (p_activ - nwell).interacting(cont)
    n_devices = n_activ - nwell
    beyond = n_devices - substrate_ties.minkowski_sum(_reach(layout))
    return beyond.merged(), n_devices.area()


def _describe(layout, found):
    boxes = [part.bbox().to_dtype(layout.dbu) for part in found.each()]
    return ", ".join(f"({box.left:.2f}, {box.bottom:.2f})-({box.right:.2f}, {box.top:.2f})" for box in boxes)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    subprocess.run([sys.executable, os.path.join(ROOT, "layout", "build.py"), str(folder), *DRAWN], check=True,
                   cwd=ROOT)
    return folder


@pytest.mark.parametrize("name", DRAWN)
def test_every_part_within_reach_of_a_tie(drawn, name):
    path = drawn / f"{name}.gds"
    assert path.is_file(), f"{name} was not drawn"
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    assert cell is not None, f"{path} has no cell {name}"
    found, checked = out_of_reach(layout, cell)
    assert not cell.bbox().empty(), f"{name} is empty"
    if name in PASSIVE:
        assert checked == 0, f"{name} now holds N+ active"
    else:
        assert checked > 0, f"{name}: no N+ active found to check"
    area = found.area() * layout.dbu ** 2
    print(f"{name}: {found.count()} parts of N+ active, {area:.3f} um2, beyond {REACH_UM} um of a substrate tie")
    assert found.is_empty(), f"{name}: {found.count()} parts of N+ active beyond {REACH_UM} um of a substrate " \
                             f"tie: {_describe(layout, found)}"


@pytest.mark.parametrize("height_um, beyond", [(18.0, False), (25.0, True)])
def test_far_end_of_a_tall_finger_is_found(height_um, beyond):
    """An N+ strip standing 1 um above a substrate tie: its top is out of reach once it is over 19 um tall."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("finger")

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))

    box(ACTIV, 0.0, 0.0, 10.0, 1.0)
    box(PSD, -0.1, -0.1, 10.1, 1.1)
    box(CONT, 0.4, 0.4, 0.56, 0.56)
    box(ACTIV, 2.0, 2.0, 3.0, 2.0 + height_um)
    found, checked = out_of_reach(layout, cell)
    assert checked > 0
    assert (not found.is_empty()) == beyond
