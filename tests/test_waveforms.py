# -----------------------------------------------------------------------------
# test_waveforms.py    Ramps, crossings, delay and slew measurement
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from adcurra.waveforms import MeasureError, Wave, crossings, measure, pair_crossings, ramp, within
from shared import THRESHOLDS

PS  = 1e-12
VDD = 0.7


# 1 ps samples, so every corner of the straight-line waves below is a sample
TIME = np.arange(0, 101) * PS


def _line(times, volts):
    """Piecewise-linear wave through (time in ps, volts), held at the ends."""
    return np.interp(TIME, np.array(times) * PS, volts)


# =============================================================================
# Ramps
# =============================================================================

@pytest.mark.parametrize("rising", [True, False])
def test_ramp_threshold_time_is_slew(rising):
    # 20 ps from 10 % to 90 % is a full swing of 20 / 0.8 = 25 ps, from 2 ps to 27 ps:
    # 10 % at 2 + 2.5 = 4.5 ps and 90 % at 2 + 22.5 = 24.5 ps
    wave = ramp(20 * PS, VDD, rising)
    assert wave.end == pytest.approx(27 * PS, rel=1e-9, abs=0)

    found = {}
    for level in (0.1, 0.9):
        ((time, sign),) = crossings(wave.t, wave.v, level * VDD)
        assert sign == (1 if rising else -1)
        found[level] = time
    first, last = (0.1, 0.9) if rising else (0.9, 0.1)
    assert found[first] == pytest.approx(4.5 * PS, rel=1e-9, abs=0)
    assert found[last] == pytest.approx(24.5 * PS, rel=1e-9, abs=0)


def test_ramp_needs_positive_slew():
    with pytest.raises(MeasureError):
        ramp(0.0, VDD, True)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 1.0], [0.0, 0.5, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 0.5, 1.0]),
    ([0.0, 1.0], [0.0, 0.5, 1.0]),
    ([0.0], [0.0]),
])
def test_bad_wave_fails(t, v):
    with pytest.raises(MeasureError):
        Wave(t, v)


# =============================================================================
# Crossings
# =============================================================================

def test_crossings_of_hand_wave():
    # level 0.5: up over 0..1 at 0.5; down from 1 to 0.25 over 1..2 at 1 + 0.5/0.75;
    # up from 0.25 to 1 over 2..3 at 2 + 0.25/0.75
    found = crossings([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.25, 1.0], 0.5)

    assert [sign for _, sign in found] == [1, -1, 1]
    assert [time for time, _ in found] == pytest.approx([0.5, 1.0 + 2.0 / 3.0, 2.0 + 1.0 / 3.0], rel=1e-9, abs=0)


def test_crossings_of_nan_wave_fail():
    with pytest.raises(MeasureError, match="NaN"):
        crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)


def test_pairs_in_order():
    model = [(1.0, 1), (3.0, -1), (5.0, 1)]
    direct = [(1.5, 1), (2.5, -1), (6.0, 1)]
    assert pair_crossings(model, direct) == [(1.0, 1.5), (3.0, 2.5), (5.0, 6.0)]


@pytest.mark.parametrize("model, direct", [
    ([(1.0, 1), (3.0, -1), (5.0, 1)], [(1.5, 1)]),
    ([(1.5, 1)], [(1.0, 1), (3.0, -1), (5.0, 1)]),
    ([], [(1.5, 1)]),
])
def test_pairs_of_unequal_counts_fail(model, direct):
    with pytest.raises(MeasureError, match="times"):
        pair_crossings(model, direct)


@pytest.mark.parametrize("model, direct", [
    ([(1.0, 1), (3.0, -1)], [(1.0, 1), (3.0, 1)]),
    ([(1.0, -1), (3.0, -1)], [(1.0, 1), (3.0, -1)]),
])
def test_pairs_of_opposite_senses_fail(model, direct):
    with pytest.raises(MeasureError, match="opposite senses"):
        pair_crossings(model, direct)


# =============================================================================
# Delay and slew
# =============================================================================

def test_measure_falling_output():
    # input rises over 10..30 ps, 50 % at 20 ps
    # output falls over 20..60 ps (40 ps full swing): 50 % at 40 ps,
    # 90 % at 20 + 4 = 24 ps, 10 % at 20 + 36 = 56 ps
    vin = _line([10, 30], [0.0, VDD])
    vout = _line([20, 60], [VDD, 0.0])

    delay, slew = measure(TIME, vin, vout, VDD, THRESHOLDS, in_rising=True, out_rising=False)
    assert delay == pytest.approx(20 * PS, rel=1e-9, abs=0)
    assert slew == pytest.approx(32 * PS, rel=1e-9, abs=0)


def test_measure_rising_output():
    # input falls over 10..30 ps, 50 % at 20 ps
    # output rises over 25..45 ps (20 ps full swing): 50 % at 35 ps,
    # 10 % at 27 ps, 90 % at 43 ps
    vin = _line([10, 30], [VDD, 0.0])
    vout = _line([25, 45], [0.0, VDD])

    delay, slew = measure(TIME, vin, vout, VDD, THRESHOLDS, in_rising=False, out_rising=True)
    assert delay == pytest.approx(15 * PS, rel=1e-9, abs=0)
    assert slew == pytest.approx(16 * PS, rel=1e-9, abs=0)


def test_measure_uses_the_edge_thresholds():
    # Fall thresholds are set apart from the rise ones, so a swapped edge reads other
    # levels. The output falls over 20..60 ps, so 70 % is at 32 ps, 40 % at 44 ps and
    # 30 % at 48 ps, a delay of 24 ps and a slew of 16 ps.
    thresholds = dict(THRESHOLDS, output_threshold_pct_fall=0.4,
                      slew_lower_threshold_pct_fall=0.3, slew_upper_threshold_pct_fall=0.7)
    vin = _line([10, 30], [0.0, VDD])
    vout = _line([20, 60], [VDD, 0.0])

    delay, slew = measure(TIME, vin, vout, VDD, thresholds, in_rising=True, out_rising=False)
    assert delay == pytest.approx(24 * PS, rel=1e-9, abs=0)
    assert slew == pytest.approx(16 * PS, rel=1e-9, abs=0)


def test_measure_of_wrong_output_edge_fails():
    vin = _line([10, 30], [0.0, VDD])
    vout = _line([20, 60], [VDD, 0.0])
    with pytest.raises(MeasureError, match="output crosses"):
        measure(TIME, vin, vout, VDD, THRESHOLDS, in_rising=True, out_rising=True)


def test_measure_of_output_falling_twice_fails():
    # falls through 50 %, climbs back to VDD, then falls again
    vin = _line([10, 30], [0.0, VDD])
    vout = _line([20, 30, 40, 60], [VDD, 0.0, VDD, 0.0])
    with pytest.raises(MeasureError, match=r"output crosses 0.35 V 3 times \(down, up, down\)"):
        measure(TIME, vin, vout, VDD, THRESHOLDS, in_rising=True, out_rising=False)


def test_measure_of_output_coming_back_fails():
    # falls fully over 20..40 ps, then recovers to 60 % of VDD by 60 ps
    vin = _line([10, 30], [0.0, VDD])
    vout = _line([20, 40, 60], [VDD, 0.0, 0.6 * VDD])
    with pytest.raises(MeasureError):
        measure(TIME, vin, vout, VDD, THRESHOLDS, in_rising=True, out_rising=False)


def test_measure_of_input_crossing_twice_fails():
    vin = _line([10, 20, 30, 40], [0.0, VDD, 0.0, VDD])
    vout = _line([20, 60], [VDD, 0.0])
    with pytest.raises(MeasureError, match="input crosses"):
        measure(TIME, vin, vout, VDD, THRESHOLDS, in_rising=True, out_rising=False)


# =============================================================================
# Tolerance
# =============================================================================

@pytest.mark.parametrize("value, passed", [
    # 5 % of 100 ps is 5 ps, above the 2 ps floor
    (105.01, False), (104.99, True), (94.99, False), (95.01, True),
])
def test_within_percent(value, passed):
    assert within(value * PS, 100 * PS, 5.0, 2 * PS) is passed


@pytest.mark.parametrize("value, passed", [
    # 5 % of 10 ps is 0.5 ps, under the 2 ps floor
    (12.01, False), (11.99, True), (7.99, False), (8.01, True),
])
def test_within_floor(value, passed):
    assert within(value * PS, 10 * PS, 5.0, 2 * PS) is passed
