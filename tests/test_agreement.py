"""Agreement figures against models with a wrong RC."""

import dataclasses

import pytest

from mudlin import agreement, corner

# Block figures and code-16 integrators of the typical corner, extracted core (block benches of the
# agreement bench on the netlists of the clean-clone CI of commit 209bf4b)
TYPICAL_FIGURES = corner.BlockFigures(
    gain1_db=66.681, gbw1_hz=68.2189e6, gain2_db=53.2985, gbw2_hz=52.0725e6, decision_s=1.5546e-9,
    dac_delay_s=0.5668e-9, noise_vrms=9.56057e-6, swing1_v=1.18585, swing2_v=1.17597)
TYPICAL_INTEGRATORS = (1.89934e6, 0.62293e6, 5.79194e-9, 4.36335e-9)

# RC over nominal of each wrong model, integrator 1 and integrator 2
RC_ERRORS = {
    "rc1 +10%": (1.1, 1.0),
    "rc1 -10%": (0.9, 1.0),
    "rc2 +10%": (1.0, 1.1),
    "rc2 -10%": (1.0, 0.9),
    "both +10%": (1.1, 1.1),
    "both -10%": (0.9, 0.9),
}

# Listed miss: integrator 2 alone 10% fast widens the band instead of moving it
RC_MISSES = {
    "rc2 -10%": "missed: the stand-in's peaks lie +1.9% and +6.3% from the wrong model's band medians, "
                "inside its band of -3.4 to +11.8% (x1) and -9.1 to +9.8% (x2)",
}


# The transistors' stand-in: the sound model at one level, 0.05% FS under the input, where the
# transistors' bitstream means sit
STAND_IN_LEVEL = agreement.INPUT - 5e-4


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    folder = tmp_path_factory.mktemp("agreement")
    parameters = agreement.model_parameters(TYPICAL_FIGURES, TYPICAL_INTEGRATORS)
    stand_in = agreement.run_record(dataclasses.replace(parameters, dc=STAND_IN_LEVEL), folder / "stand_in")
    return parameters, stand_in, folder


def judge(parameters, stand_in, folder, name):
    model = agreement.run_record(parameters, folder / name)
    band = agreement.peak_band(parameters, folder / f"{name}_band")
    figures = agreement.compare(model, band, stand_in)
    print(f"{name}: mean {figures['mean_agreement_pct']:+.3f}% FS, peaks against the band's median "
          f"{figures['peak_x1_agreement_pct']:+.2f}% and {figures['peak_x2_agreement_pct']:+.2f}%, "
          f"band x1 {figures['band_x1_low_pct']:+.1f} to {figures['band_x1_high_pct']:+.1f}%, "
          f"x2 {figures['band_x2_low_pct']:+.1f} to {figures['band_x2_high_pct']:+.1f}%")
    return figures


def test_sound_model_agrees(reference):
    parameters, stand_in, folder = reference
    figures = judge(parameters, stand_in, folder, "sound")
    assert abs(figures["mean_agreement_pct"]) < 1.5
    assert agreement.peaks_agree(figures)


@pytest.mark.parametrize("case", [
    pytest.param(case, marks=pytest.mark.xfail(strict=True, reason=RC_MISSES[case])) if case in RC_MISSES else case
    for case in RC_ERRORS])
def test_wrong_rc_fails_peaks(reference, case):
    parameters, stand_in, folder = reference
    rc1, rc2 = RC_ERRORS[case]
    wrong = dataclasses.replace(parameters, ideal_ugf1_hz=parameters.ideal_ugf1_hz / rc1,
                                ideal_ugf2_hz=parameters.ideal_ugf2_hz / rc2)
    figures = judge(wrong, stand_in, folder, case.replace(" ", "_").replace("%", "pct"))

    # The mean agrees whatever the RC, so only the peaks can show the error
    assert abs(figures["mean_agreement_pct"]) < 1.5
    assert not agreement.peaks_agree(figures)
