"""Results table from made-up sign-off runs."""

import pytest

from doc import write_results

README = f"""# Mudlin

## Results

{write_results.README_START}
old table
{write_results.README_END}

## Use
"""

GAIN = "opamp1 open-loop DC gain"
NOISE = "input-referred noise, 10 Hz to 125 kHz"
AGREEMENT = "model against transistor bitstream mean at +0.25 FS DC"

# Unequal values at tt, slow and fast, and where the worst of each lies
GAIN_VALUES = (("tt", 61.5), ("slow", 70.25), ("fast", 65.0))
NOISE_VALUES = (("tt", 12.0), ("slow", 9.0), ("fast", 15.5))
EXPECTED_WORST = {GAIN: "61.5 at tt", NOISE: "15.5 at fast"}


def write_run(folder, mudlin_lines):
    """A sign-off folder with the given mudlin lines and one value for each drawn configuration."""
    header = ",".join(write_results.HEADER)
    files = {
        "mudlin": mudlin_lines,
        "core": ["core_phase_margin,tt,62.5,deg,layout", "core_phase_margin,slow,73.0,deg,layout",
                 "core_phase_margin,fast,57.2,deg,layout"],
        "comparator": ["comparator_decision,slow,3.24,ns,layout"],
    }
    for name, lines in files.items():
        spec = folder / "signoff" / name / "spec"
        spec.mkdir(parents=True)
        (spec / "values.csv").write_text("\n".join([header, *lines]) + "\n")
    readme = folder / "README.md"
    readme.write_text(README)
    return folder / "signoff", readme


def generate(signoff, readme):
    return write_results.main([str(signoff), "--run", "a made-up run", "--rst", str(readme.parent / "results.rst"),
                               "--readme", str(readme)])


def table_rows(readme):
    """Generated README rows by their figure."""
    rows = {}
    for line in readme.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("| ") and len(cells) == len(write_results.COLUMNS):
            rows[cells[0]] = dict(zip(write_results.COLUMNS, cells))
    return rows


def value_lines(reverse):
    lines = [f"opamp1_gain,{corner},{value},dB,schematic" for corner, value in GAIN_VALUES]
    lines += [f"input_noise,{corner},{value},uVrms,schematic" for corner, value in NOISE_VALUES]
    return lines[::-1] if reverse else lines


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
def test_worst_of_unequal_values(tmp_path, capsys, reverse):
    signoff, readme = write_run(tmp_path, value_lines(reverse))
    assert generate(signoff, readme) == 0
    rows = table_rows(readme)

    # Check the worst of the min row and of the max row
    for figure, expected in EXPECTED_WORST.items():
        print(f"{figure}: worst {rows[figure]['worst']}, expected {expected}")
        assert rows[figure]["worst"] == expected
        assert rows[figure]["status"] == "met"
    assert rows[GAIN]["tt"] == "61.5" and rows[NOISE]["fast"] == "15.5"
    assert "old table" not in readme.read_text()


def test_row_without_values_is_not_run(tmp_path, capsys):
    signoff, readme = write_run(tmp_path, value_lines(reverse=False))
    assert generate(signoff, readme) == 0
    output = capsys.readouterr().out

    # Check the warning and the printed row
    print(output)
    assert "warning: mudlin row model_agreement has no values, printed as not run" in output
    rows = table_rows(readme)
    assert rows[AGREEMENT]["status"] == "not run"
    assert [rows[AGREEMENT][corner] for corner in write_results.CORNERS] == ["not run"] * 3
    assert "     - not run" in (tmp_path / "results.rst").read_text()

    # Check that every row of the limits files is printed
    assert len(rows) == 28


@pytest.mark.parametrize("garbled", ["opamp1_gain,slow,70.25", "opamp1_gain,slow,seventy,dB,schematic",
                                     "opamp1_gain,hot,70.25,dB,schematic"])
def test_garbled_line_fails(tmp_path, capsys, garbled):
    lines = value_lines(reverse=False)
    lines[1] = garbled
    signoff, readme = write_run(tmp_path, lines)
    assert generate(signoff, readme) == 1
    error = capsys.readouterr().err
    print(error)
    assert "line 3" in error and len(error.strip().splitlines()) == 1
    assert readme.read_text() == README


def test_missing_folder_fails(tmp_path, capsys):
    readme = tmp_path / "README.md"
    readme.write_text(README)
    assert generate(tmp_path / "nowhere", readme) == 1
    error = capsys.readouterr().err
    print(error)
    assert "nowhere" in error and len(error.strip().splitlines()) == 1
    assert not (tmp_path / "results.rst").exists()
