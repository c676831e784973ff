import math

import numpy as np
import pytest

from adpole.measure import MissingTime, crossing, error_ratio, transition, worst

NS = 1e-9
PS = 1e-12

TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
WAVE = np.array([0.0, 0.2, 1.0, 1.0, 0.1])


# crossing
def test_rising_crossing_is_interpolated():
    assert crossing(TIME, WAVE, 0.4, True, 0.0) == pytest.approx(1.25 * NS, rel=1e-12, abs=0)


def test_falling_crossing_is_interpolated():
    assert crossing(TIME, WAVE, 0.4, False, 0.0) == pytest.approx((3 + 0.6 / 0.9) * NS, rel=1e-12, abs=0)


def test_crossing_at_after_is_kept():
    assert crossing(TIME, WAVE, 0.4, True, 1.25 * NS) == pytest.approx(1.25 * NS, rel=1e-12, abs=0)


def test_crossing_inside_segment_holding_after():
    assert crossing(TIME, WAVE, 0.4, False, 3.1 * NS) == pytest.approx((3 + 0.6 / 0.9) * NS, rel=1e-12, abs=0)


def test_level_never_reached():
    with pytest.raises(MissingTime, match="rising crossing of 2 V"):
        crossing(TIME, WAVE, 2.0, True, 0.0)


def test_after_past_only_crossing():
    with pytest.raises(MissingTime, match="rising.*at or after 2e-09 s"):
        crossing(TIME, WAVE, 0.4, True, 2.0 * NS)


def test_nan_in_window():
    wave = WAVE.copy()
    wave[3] = math.nan
    with pytest.raises(MissingTime, match="non-finite sample at 3e-09 s"):
        crossing(TIME, wave, 0.4, False, 0.0)


def test_nan_before_window_is_ignored():
    wave = WAVE.copy()
    wave[0] = math.nan
    assert crossing(TIME, wave, 0.4, False, 2.5 * NS) == pytest.approx((3 + 0.6 / 0.9) * NS, rel=1e-12, abs=0)


def test_garbled_vectors():
    with pytest.raises(ValueError, match="time has 5 points but value has 4"):
        crossing(TIME, WAVE[:4], 0.4, True, 0.0)
    with pytest.raises(ValueError, match="after is not finite"):
        crossing(TIME, WAVE, 0.4, True, math.nan)


# transition
RAMP_TIME = np.linspace(0.0, 1.0, 11) * NS
SUPPLY = 1.8


def test_rising_transition():
    ramp = SUPPLY * RAMP_TIME / NS
    slew = transition(RAMP_TIME, ramp, 0.1 * SUPPLY, 0.8 * SUPPLY, True, 0.0, 1.0)
    assert slew == pytest.approx(0.7 * NS, rel=1e-12, abs=0)


def test_falling_transition():
    ramp = SUPPLY * (1 - RAMP_TIME / NS)
    slew = transition(RAMP_TIME, ramp, 0.1 * SUPPLY, 0.8 * SUPPLY, False, 0.0, 1.0)
    assert slew == pytest.approx(0.7 * NS, rel=1e-12, abs=0)


def test_transition_divides_by_derate():
    ramp = SUPPLY * RAMP_TIME / NS
    slew = transition(RAMP_TIME, ramp, 0.1 * SUPPLY, 0.8 * SUPPLY, True, 0.0, 0.5)
    assert slew == pytest.approx(1.4 * NS, rel=1e-12, abs=0)


def test_transition_missing_high_threshold():
    ramp = 0.5 * SUPPLY * RAMP_TIME / NS
    with pytest.raises(MissingTime, match="rising crossing of 1.44 V"):
        transition(RAMP_TIME, ramp, 0.1 * SUPPLY, 0.8 * SUPPLY, True, 0.0, 1.0)


def test_transition_ends_just_inside_and_just_past_window():
    ramp = SUPPLY * RAMP_TIME / NS
    # the 80% crossing is at 0.8 ns
    assert transition(RAMP_TIME, ramp, 0.1 * SUPPLY, 0.8 * SUPPLY, True, 0.0, 1.0, before=0.8001 * NS) == \
        pytest.approx(0.7 * NS, rel=1e-12, abs=0)
    with pytest.raises(MissingTime, match="past the window's end"):
        transition(RAMP_TIME, ramp, 0.1 * SUPPLY, 0.8 * SUPPLY, True, 0.0, 1.0, before=0.7999 * NS)


def test_falling_transition_past_window():
    ramp = SUPPLY * (1 - RAMP_TIME / NS)
    # the 10% crossing of the falling ramp is at 0.9 ns
    with pytest.raises(MissingTime, match="past the window's end"):
        transition(RAMP_TIME, ramp, 0.1 * SUPPLY, 0.8 * SUPPLY, False, 0.0, 1.0, before=0.8999 * NS)


def test_transition_bad_thresholds_and_derate():
    ramp = SUPPLY * RAMP_TIME / NS
    with pytest.raises(ValueError, match="not below"):
        transition(RAMP_TIME, ramp, 0.8 * SUPPLY, 0.1 * SUPPLY, True, 0.0, 1.0)
    with pytest.raises(ValueError, match="derate must be positive"):
        transition(RAMP_TIME, ramp, 0.1 * SUPPLY, 0.8 * SUPPLY, True, 0.0, 0.0)


# error ratio
def test_error_ratio_just_past_bound():
    ratio = error_ratio(105.01 * PS, 100 * PS)
    assert ratio == pytest.approx(1.002, rel=1e-9, abs=0)
    assert ratio > 1


def test_error_ratio_just_inside_bound():
    ratio = error_ratio(104.99 * PS, 100 * PS)
    assert ratio == pytest.approx(0.998, rel=1e-9, abs=0)
    assert ratio < 1
    assert error_ratio(95.01 * PS, 100 * PS) == pytest.approx(0.998, rel=1e-9, abs=0)


def test_error_ratio_floor():
    assert error_ratio(21.9 * PS, 20 * PS) == pytest.approx(0.95, rel=1e-9, abs=0)
    assert error_ratio(22.1 * PS, 20 * PS) == pytest.approx(1.05, rel=1e-9, abs=0)


def test_error_ratio_non_finite():
    with pytest.raises(ValueError, match="reduced is not finite"):
        error_ratio(math.nan, 100 * PS)
    with pytest.raises(ValueError, match="full is not finite"):
        error_ratio(100 * PS, math.inf)


# worst
def test_worst_either_order():
    assert worst({"sink1 rise": 0.3, "sink2 fall": 1.2}) == ("sink2 fall", 1.2)
    assert worst({"sink2 fall": 1.2, "sink1 rise": 0.3}) == ("sink2 fall", 1.2)


def test_worst_empty():
    with pytest.raises(ValueError, match="no values"):
        worst({})


def test_worst_nan():
    with pytest.raises(ValueError, match="sink3 rise is not finite"):
        worst({"sink1 rise": 0.3, "sink3 rise": math.nan})
