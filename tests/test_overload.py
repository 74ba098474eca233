"""Model input step and the overload figures."""

import dataclasses
import hashlib

import numpy as np
import pytest

from mudlin import model, overload

# Bits and summary of two runs made with the model and testbench before the step existed
IMPAIRED = dict(dc=0.25, duty=0.47, a0_1=1000.0, a0_2=1000.0, gbw1_hz=50e6, gbw2_hz=50e6, swing1_v=1.0,
                swing2_v=1.0, offset_v=1e-3, decision_s=3e-9, dac_rise_s=0.6e-9, dac_fall_s=0.5e-9,
                noise_vrms=10e-6, seed=5, amplitude=0.3, frequency_hz=21e3, phase_rad=0.4)
CLIPPED = dict(dc=1.1, swing1_v=0.8, swing2_v=0.6, noise_vrms=10e-6, seed=7)
RECORDS = {
    "impaired": (4096, IMPAIRED, "de467b5649edc2b6e63f7001fcbe1f3cdc08223649c28df325524f84f3e4af9d"),
    "clipped": (2048, CLIPPED, "aa545b3228f6fb7f0047b869778e9c6a75f53f157a2af93cabd7bccaf341bfa9"),
}
NEW_FIELDS = ("step_cycle", "step_dc", "summary_start_cycle")


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    folder = tmp_path_factory.mktemp("overload")
    model.compile_model(folder)
    return folder


def _digest(folder):
    return hashlib.sha256((folder / "bits.txt").read_bytes() + (folder / "summary.txt").read_bytes()).hexdigest()


@pytest.mark.parametrize("name", RECORDS)
def test_old_records_are_unchanged(work, tmp_path, name):
    cycles, changes, expected = RECORDS[name]
    parameters = model.ModelParameters.ideal(cycles, **changes)

    # Run a file in the old format, without the step's lines
    path = tmp_path / "old.txt"
    parameters.write(path)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if line.split()[0] not in NEW_FIELDS))
    model.run_file(path, work, cycles, tmp_path / "bits.txt", tmp_path / "summary.txt")
    old_format = _digest(tmp_path)

    # Run a file that gives the step's fields at their defaults
    model.run(parameters, tmp_path / "new")
    new_format = _digest(tmp_path / "new")
    print(f"{name}: old format {old_format[:12]}, with defaults {new_format[:12]}, stored {expected[:12]}")
    assert old_format == expected
    assert new_format == expected


def test_old_parameter_file_reads_with_defaults(tmp_path):
    path = tmp_path / "parameters.txt"
    model.ModelParameters.ideal(256, dc=0.3).write(path)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if line.split()[0] not in NEW_FIELDS))
    parameters = model.ModelParameters.read(path)
    assert (parameters.step_cycle, parameters.step_dc, parameters.summary_start_cycle) == (0, 0.0, 0)


def test_step_keeps_the_bits_before_it(work, tmp_path):
    base = model.ModelParameters.ideal(4096, dc=0.0, noise_vrms=10e-6, seed=3)
    still = model.run(base, tmp_path / "still")
    stepped = model.run(dataclasses.replace(base, step_cycle=2048, step_dc=0.5), tmp_path / "stepped")

    # Expect bit 2049 to be the first that may see the step
    parted = np.nonzero(still.bits != stepped.bits)[0]
    after = stepped.bits[2304:].mean()
    print(f"first differing bit {parted[0]}, mean from bit 2304 {after:.5f}")
    assert parted[0] >= 2049
    assert after == pytest.approx(0.5, abs=0.01)


def test_summary_restarts_at_its_cycle(work, tmp_path):
    cycles, start = 4096, 1000
    base = model.ModelParameters.ideal(cycles, dc=1.2, swing1_v=1.0, swing2_v=1.0, noise_vrms=10e-6, seed=3)
    whole = model.run(base, tmp_path / "whole")
    part = model.run(dataclasses.replace(base, summary_start_cycle=start), tmp_path / "part")

    # Expect every step from the start cycle's edge clipped, and nothing else changed
    steps = (cycles - start) * base.steps
    counts = (part.summary["clip_count_1"], part.summary["clip_count_2"])
    print(f"clipped steps from cycle {start}: {counts[0]:.0f} and {counts[1]:.0f}, {steps} steps to the last edge")
    assert np.array_equal(whole.bits, part.bits)
    for count in counts:
        assert steps <= count < steps + base.steps
        assert overload.clipped_share(count, cycles, start, base.steps) == 1.0
    assert part.summary["peak_x1"] <= whole.summary["peak_x1"]


def test_summary_leaves_out_the_start_up(work, tmp_path):
    base = model.ModelParameters.ideal(4096, dc=0.5, noise_vrms=10e-6, seed=3)
    whole = model.run(base, tmp_path / "whole")
    part = model.run(dataclasses.replace(base, summary_start_cycle=1024), tmp_path / "part")
    print(f"peak x1 over the run {whole.summary['peak_x1']:.4f}, from cycle 1024 {part.summary['peak_x1']:.4f}")
    assert part.summary["peak_x1"] < whole.summary["peak_x1"]


@pytest.mark.parametrize("field, value", [("step_cycle", 256), ("step_cycle", -1), ("summary_start_cycle", 300),
                                          ("summary_start_cycle", 2.5)])
def test_bad_step_values_are_refused(work, tmp_path, field, value):
    with pytest.raises(model.ModelError):
        model.ModelParameters.ideal(256, **{field: value})

    # Check that the testbench refuses the same value on its own
    path = tmp_path / "parameters.txt"
    model.ModelParameters.ideal(256).write(path)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(f"{field} = {value}\n" if line.split()[0] == field else line for line in lines))
    with pytest.raises(model.ModelError, match="vvp failed"):
        model.run_file(path, work, 256)


def test_step_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    parameters = model.ModelParameters.ideal(3000, dc=1.2, step_cycle=2048, step_dc=0.5, summary_start_cycle=100)
    parameters.write(path)
    assert model.ModelParameters.read(path) == parameters


def test_mean_recovery():
    # Bits at +1 until cycle 100, then three ones in four
    bits = np.concatenate([np.ones(100), np.tile([1.0, 1.0, 1.0, -1.0], 400)])
    recovered = overload.mean_recovery(bits, 50, 0.5, window=64)
    print(f"mean back at cycle {recovered}")
    assert recovered == 100


def test_first_inside():
    visited = []

    def inside(cycle):
        visited.append(cycle)
        return cycle >= 1234

    assert overload.first_inside(inside, 1000, 9000) == 1234
    print(f"{len(visited)} runs to find cycle 1234")
    assert len(visited) <= 16
    with pytest.raises(overload.OverloadError):
        overload.first_inside(lambda cycle: False, 1000, 9000)


def _results():
    levels = [overload.Level(level, "stable", level - 0.002, 0.5, 0.2, 0.0, 0.0) for level in overload.SWEEP_LEVELS]
    for entry in levels:
        if entry.level >= 0.95:
            entry.state = "unstable"
    levels += [overload.Level(1.1, "unstable", 1.0, 1.07, 1.06, 0.99, 0.99),
               overload.Level(1.2, "unstable", 1.0, 1.07, 1.06, 1.0, 1.0)]
    return overload.Results("slow", 5, 7, 1.07, 1.06, "209bf4b", 0, levels, 1.0, 1.0, 300, 420)


def test_results_round_trip(tmp_path):
    path = tmp_path / overload.RESULTS_NAME
    results = _results()
    overload.write_results(path, results)
    read = overload.read_results(path)
    print(f"stable range {overload.stable_range(read.levels):.2f} FS, recovery {read.recovery_cycles} cycles")
    assert overload.stable_range(read.levels) == 0.94
    assert read.recovery_cycles == 420
    assert read.level(0.5).mean == pytest.approx(0.498)


@pytest.mark.parametrize("kind", ["missing line", "garbled level", "missing level", "wrong range"])
def test_garbled_results_fail(tmp_path, kind):
    path = tmp_path / overload.RESULTS_NAME
    overload.write_results(path, _results())
    lines = path.read_text().splitlines(keepends=True)
    if kind == "missing line":
        lines = [line for line in lines if not line.startswith("recovery_cycles")]
    elif kind == "garbled level":
        lines = [line.replace("stable", "steady", 1) if line.startswith("level 0.60") else line for line in lines]
    elif kind == "missing level":
        lines = [line for line in lines if not line.startswith("level 0.70")]
    else:
        lines = ["stable_range_fs = 0.99\n" if line.startswith("stable_range_fs") else line for line in lines]
    path.write_text("".join(lines))
    with pytest.raises(overload.OverloadError):
        overload.read_results(path)


def test_missing_corner_fails(tmp_path):
    folder = tmp_path / "runs"
    (folder / "tt").mkdir(parents=True)
    overload.write_results(folder / "tt" / overload.RESULTS_NAME, dataclasses.replace(_results(), corner="tt"))

    # Expect the page refused while slow and fast have no results
    status = overload.main([str(folder), str(tmp_path / "overload.rst"), str(tmp_path / "overload.png")])
    assert status == 1
    assert not (tmp_path / "overload.rst").exists()


def test_page_from_three_corners(tmp_path):
    folder = tmp_path / "runs"
    for name in overload.CORNERS:
        (folder / name).mkdir(parents=True)
        overload.write_results(folder / name / overload.RESULTS_NAME, dataclasses.replace(_results(), corner=name))
    page, plot = tmp_path / "overload.rst", tmp_path / "overload.png"
    assert overload.main([str(folder), str(page), str(plot)]) == 0

    # Expect every corner in the page, and a small plot
    text = page.read_text()
    print(f"page of {len(text)} characters, plot of {plot.stat().st_size} bytes")
    assert "Generated by" in text
    for name in overload.CORNERS:
        assert f"   * - {name}" in text
    assert "0.94 FS (235.0 mV)" in text
    assert plot.stat().st_size < 100_000
