# Threshold shares per edge

import pytest

from crossings.characterise import ramp_duration
from crossings.kit import KitError
from crossings.measure import MeasureError, Thresholds, share


def test_share_rising_and_falling():
    print("share of 20% and 80% for both edges")
    assert share(20, "rise") == pytest.approx(0.2)
    assert share(20, "fall") == pytest.approx(0.8)
    assert share(80, "fall") == pytest.approx(0.2)
    assert share(50, "fall") == pytest.approx(0.5)


def test_share_rejects_bad_input():
    print("thresholds at the rails and unknown edges fail")
    for bad in (0, 100, -5, 120):
        with pytest.raises(MeasureError):
            share(bad, "rise")
    with pytest.raises(MeasureError):
        share(50, "up")


def test_unequal_rise_and_fall_thresholds():
    print("a library with rise thresholds 30/10-70 and fall thresholds 60/25-85")
    values = {"input_threshold_pct_rise": 30, "input_threshold_pct_fall": 60,
              "output_threshold_pct_rise": 40, "output_threshold_pct_fall": 55,
              "slew_lower_threshold_pct_rise": 10, "slew_lower_threshold_pct_fall": 25,
              "slew_upper_threshold_pct_rise": 70, "slew_upper_threshold_pct_fall": 85,
              "slew_derate_from_library": 0.5}
    thresholds = Thresholds.from_header(values)
    assert share(thresholds.input("rise"), "rise") == pytest.approx(0.30)
    assert share(thresholds.input("fall"), "fall") == pytest.approx(0.40)
    assert share(thresholds.output("rise"), "rise") == pytest.approx(0.40)
    assert share(thresholds.output("fall"), "fall") == pytest.approx(0.45)
    assert thresholds.slew("rise") == (10, 70)
    assert thresholds.slew("fall") == (25, 85)

    # ramp of a 60 ps table slew: 60 ps x 0.5 over the 60% or 60% between thresholds
    assert ramp_duration(60e-12, values, "rise") == pytest.approx(50e-12)
    assert ramp_duration(60e-12, values, "fall") == pytest.approx(50e-12)
    values["slew_upper_threshold_pct_fall"] = 75
    assert ramp_duration(60e-12, values, "fall") == pytest.approx(60e-12)
    assert ramp_duration(60e-12, values, "rise") == pytest.approx(50e-12)


def test_ramp_reads_the_header_apart_from_the_measurement():
    print("the simulated ramp follows the header even where the measurement's thresholds "
          "would differ, and refuses thresholds that do not rise")
    values = {"slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
              "slew_lower_threshold_pct_fall": 20, "slew_upper_threshold_pct_fall": 80,
              "slew_derate_from_library": 1.0}
    assert ramp_duration(100e-12, values, "rise") == pytest.approx(100e-12 / 0.6)
    values["slew_lower_threshold_pct_fall"] = 80
    with pytest.raises(KitError, match="do not rise"):
        ramp_duration(100e-12, values, "fall")
    del values["slew_derate_from_library"]
    with pytest.raises(KeyError):
        ramp_duration(100e-12, values, "rise")
