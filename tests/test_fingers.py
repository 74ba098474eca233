"""Merged fingers of extracted netlists."""

import pytest

from mudlin import fingers

EXTRACTED = """* cell, extracted by Magic
.subckt cell VDD VSS A Y
X0 Y A VSS VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=0.13u pre_layout=0
X2 Y A VSS VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=9p pd=20u as=9p ps=20u w=2u l=0.13u pre_layout=0
X4 Y A VDD VDD sg13_lv_pmos ad=1p pd=4u
+ as=2p ps=6u w=4u l=0.13u pre_layout=0
X5 Y VSS rppd l=10u w=0.5u b=0
C0 Y VSS 1.5f
.ends
"""


def test_parallel_fingers_become_one_device():
    text, tally = fingers.merge(EXTRACTED)
    print(text)
    assert tally == {"before": 5, "dummies": 1, "after": 2}
    devices = [line.split() for line in text.splitlines() if "sg13_lv" in line]
    nmos = next(words for words in devices if words[5] == "sg13_lv_nmos")
    parameters = dict(word.split("=") for word in nmos[6:])
    assert nmos[1:5] == ["VSS", "A", "Y", "VSS"]
    assert fingers.value_of(parameters["w"]) == pytest.approx(6e-6)
    assert parameters["ng"] == "3"

    # Each area stays with its own net: VSS gets 2 + 3 + 2 pF, Y gets 1 + 1 + 1 pF
    assert fingers.value_of(parameters["ad"]) == pytest.approx(7e-12)
    assert fingers.value_of(parameters["as"]) == pytest.approx(3e-12)
    assert fingers.value_of(parameters["ps"]) == pytest.approx(12e-6)


def test_other_lines_pass_unchanged():
    text, _ = fingers.merge(EXTRACTED)
    for line in ("X5 Y VSS rppd l=10u w=0.5u b=0", "C0 Y VSS 1.5f", ".subckt cell VDD VSS A Y", ".ends"):
        assert line in text.splitlines()


def test_widths_sum_to_the_extraction():
    text, _ = fingers.merge(EXTRACTED)
    assert fingers.widths(text) == pytest.approx(fingers.widths(EXTRACTED))


@pytest.mark.parametrize("line, message", [
    ("X9 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u m=2", "m=2"),
    ("X9 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2", "ng=2"),
    ("X9 Y A VSS VSS sg13_lv_nmos w=2x l=0.13u", "value"),
])
def test_unmergeable_device_is_refused(line, message):
    with pytest.raises(fingers.FingerError, match=message):
        fingers.merge(EXTRACTED.replace(".ends", line + "\n.ends"))
