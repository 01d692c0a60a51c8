# -----------------------------------------------------------------------------
# test_waveforms.py    Ramps, crossings, delay and slew measurement
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from adcurra.waveforms import (OUTPUT_LEVELS, START, MeasureError, Wave, _split, crossings, edges, measure, plateau,
                               pulse, ramp, rc_edge, slow_tail, turns)
from shared import THRESHOLDS, within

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


@pytest.mark.parametrize("volts, found", [
    ([0.0, 0.5, 0.5, 1.0], [(1.0, 1)]),
    ([1.0, 0.5, 0.5, 0.0], [(2.0, -1)]),
])
def test_crossings_of_a_sample_on_the_level(volts, found):
    # a sample exactly on the level counts as above it, so a rising wave crosses
    # where it arrives on the level and a falling one where it leaves it
    assert crossings([0.0, 1.0, 2.0, 3.0], volts, 0.5) == found


def test_crossings_of_nan_wave_fail():
    with pytest.raises(MeasureError, match="NaN"):
        crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)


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


def test_measure_of_output_falling_twice_takes_the_last_crossings():
    # falls to 0 by 30 ps, climbs back to VDD by 40 ps, then falls again by 60 ps
    # 50 %: down 25, up 35, down 50 ps; 90 %: 21, 39, 42 ps; 10 %: 29, 31, 58 ps
    vin = _line([10, 30], [0.0, VDD])
    vout = _line([20, 30, 40, 60], [VDD, 0.0, VDD, 0.0])

    edge = measure(TIME, vin, vout, VDD, THRESHOLDS, in_rising=True, out_rising=False)

    assert edge.delay == pytest.approx(30 * PS, rel=1e-9, abs=0)
    assert edge.slew == pytest.approx(16 * PS, rel=1e-9, abs=0)
    assert edge.start == pytest.approx(20 * PS, rel=1e-9, abs=0)
    assert sorted(edge.repeated()) == sorted(OUTPUT_LEVELS)
    assert edge.crossings["output_threshold_pct"] == pytest.approx([25 * PS, 35 * PS, 50 * PS], rel=1e-9, abs=0)
    assert edge.crossings["slew_upper_threshold_pct"] == pytest.approx([21 * PS, 39 * PS, 42 * PS], rel=1e-9,
                                                                       abs=0)
    assert edge.crossings["slew_lower_threshold_pct"] == pytest.approx([29 * PS, 31 * PS, 58 * PS], rel=1e-9,
                                                                       abs=0)


def test_output_parked_under_its_slew_level_crosses_it_three_times():
    # The shape of an unseen plateau case of INVx2_SL: the output parks 4 mV under
    # 0.07 V, a kick lifts it to 0.075 V and it falls to ground. 0.07 V is crossed
    # down at 20 + 10 x 0.63 / 0.634 = 29.937 ps, up at 40 + 2 x 4 / 9 = 40.889 ps and
    # down at 42 + 8 x 5 / 75 = 42.533 ps; 0.63 V at 20 + 10 x 0.07 / 0.634 = 21.104 ps and
    # 0.35 V at 20 + 10 x 0.35 / 0.634 = 25.521 ps.
    vin = _line([10, 30], [0.0, VDD])
    vout = _line([20, 30, 40, 42, 50], [VDD, 0.066, 0.066, 0.075, 0.0])

    edge = measure(TIME, vin, vout, VDD, THRESHOLDS, in_rising=True, out_rising=False)

    assert edge.repeated() == ["slew_lower_threshold_pct"]
    assert edge.crossings["slew_lower_threshold_pct"] == pytest.approx(
        [(20 + 10 * 0.63 / 0.634) * PS, (40 + 8 / 9) * PS, (42 + 8 / 15) * PS], rel=0, abs=1e-6 * PS)
    assert edge.delay == pytest.approx((10 * 0.35 / 0.634) * PS, rel=0, abs=1e-6 * PS)
    assert edge.slew == pytest.approx((42 + 8 / 15 - 20 - 10 * 0.07 / 0.634) * PS, rel=0, abs=1e-6 * PS)


@pytest.mark.parametrize("vout, message", [
    # turns back up through 50 % and stays there
    (([20, 30, 40], [VDD, 0.0, VDD]), r"output crosses 0.35 V 2 times \(down, up\)"),
    # crosses 10 % down, back up, and settles above it
    (([20, 30, 40], [VDD, 0.0, 0.1]), r"output crosses 0.07 V 2 times \(down, up\)"),
])
def test_output_ending_on_the_wrong_side_of_a_level_fails(vout, message):
    vin = _line([10, 30], [0.0, VDD])
    with pytest.raises(MeasureError, match=message):
        measure(TIME, vin, _line(*vout), VDD, THRESHOLDS, in_rising=True, out_rising=False)


@pytest.mark.parametrize("times, starts, runs", [
    # a turn back before the input's next crossing stays with the first edge
    ([1, 2, 3, 4], [0, 3.5], [[1, 2, 3], [4]]),
    # a turn back after it goes to the second edge
    ([1, 2, 3, 4], [0, 2.5], [[1], [2, 3, 4]]),
    # the first edge's own crossing after the input's next one still ends that edge
    ([5, 6, 7, 8], [0, 2], [[5], [6, 7, 8]]),
    # one crossing an edge needs no time at all
    ([1, 9], [5, 6], [[1], [9]]),
    # three edges, the middle one turning back twice
    ([1, 2, 3, 4, 5, 6, 7], [0, 1.5, 6.5], [[1], [2, 3, 4, 5, 6], [7]]),
])
def test_split_gives_each_input_edge_an_odd_run(times, starts, runs):
    assert _split(times, starts) == runs


def test_edges_of_pulse_with_a_turn_in_its_first_edge():
    # output down over 20..40 ps, a bump through 10 % at 44..48 ps, then up over 72..97 ps:
    # 10 % crossings down 38, up 44.8, down 47.2 and up 74.5 ps, the input's return at 72 ps
    vin = _line(*PULSE_IN)
    vout = _line([20, 40, 44, 46, 48, 72, 97], [VDD, 0.0, 0.0, 0.1, 0.0, 0.0, VDD])

    fall, rise = edges(TIME, vin, vout, VDD, THRESHOLDS, True, False)

    assert fall.crossings["slew_lower_threshold_pct"] == pytest.approx([38 * PS, 45.4 * PS, 46.6 * PS], rel=0,
                                                                       abs=1e-6 * PS)
    assert rise.crossings["slew_lower_threshold_pct"] == pytest.approx([74.5 * PS], rel=0, abs=1e-6 * PS)
    assert fall.slew == pytest.approx((46.6 - 22) * PS, rel=0, abs=1e-6 * PS)
    assert rise == pytest.approx((14.5 * PS, 20 * PS), rel=0, abs=1e-6 * PS)


def test_measure_of_output_coming_back_fails():
    # falls fully over 20..40 ps, then recovers to 60 % of VDD by 60 ps
    vin = _line([10, 30], [0.0, VDD])
    vout = _line([20, 40, 60], [VDD, 0.0, 0.6 * VDD])
    with pytest.raises(MeasureError):
        measure(TIME, vin, vout, VDD, THRESHOLDS, in_rising=True, out_rising=False)


def test_measure_of_two_whole_edges_fails():
    # a pulse in and a pulse out give two good edges, where measure wants one
    vin = _line(*PULSE_IN)
    vout = _line([20, 40, 72, 97], [VDD, 0.0, 0.0, VDD])
    assert len(edges(TIME, vin, vout, VDD, THRESHOLDS, True, False)) == 2

    with pytest.raises(MeasureError, match="input crosses its delay threshold 2 times, expected once"):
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


# =============================================================================
# Unseen shapes
# =============================================================================

def _one_crossing(wave, level):
    ((time, _),) = crossings(wave.t, wave.v, level)
    return time


@pytest.mark.parametrize("rising", [True, False])
def test_rc_edge_threshold_time_is_slew(rising):
    # tau = 20 ps / ln 9 = 9.1024 ps; the edge passes 10 % of its swing at
    # 2 + tau ln(10 / 9) = 2.959 ps and 90 % at 2 + tau ln 10 = 22.959 ps
    wave = rc_edge(20 * PS, VDD, rising)
    near, far = (0.1, 0.9) if rising else (0.9, 0.1)

    assert wave.v[0] == wave.v[1] == (0.0 if rising else VDD)
    assert wave.v[-1] == (VDD if rising else 0.0)
    assert _one_crossing(wave, near * VDD) == pytest.approx(2.959 * PS, abs=0.02 * PS)
    assert _one_crossing(wave, far * VDD) == pytest.approx(22.959 * PS, abs=0.02 * PS)
    assert abs(_one_crossing(wave, 0.9 * VDD) - _one_crossing(wave, 0.1 * VDD)) == \
        pytest.approx(20 * PS, rel=1e-3, abs=0)


def test_rc_edge_rising_with_uneven_thresholds():
    # 20 % to 90 % of a rising edge takes tau ln(0.8 / 0.1)
    wave = rc_edge(20 * PS, VDD, True, lower=0.2, upper=0.9)
    span = _one_crossing(wave, 0.9 * VDD) - _one_crossing(wave, 0.2 * VDD)
    assert span == pytest.approx(20 * PS, rel=1e-3, abs=0)


def test_rc_edge_falling_with_uneven_thresholds():
    wave = rc_edge(20 * PS, VDD, False, lower=0.2, upper=0.9)
    span = _one_crossing(wave, 0.2 * VDD) - _one_crossing(wave, 0.9 * VDD)
    assert span == pytest.approx(20 * PS, rel=1e-3, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_slow_tail_knee_and_tail(rising):
    # A 20 ps slew runs at 0.8 VDD / 20 ps: 10 % of the swing at 4.5 ps, 50 % at
    # 14.5 ps, and the 70 % knee 17.5 ps after the start, at 19.5 ps. The tail has
    # tau = 2 x 20 ps and reaches 90 % where exp(-t / tau) = 1 / 3, 40 ln 3 = 43.944 ps
    # past the knee, at 63.444 ps; the straight pieces of the tail put it 0.05 ps later.
    wave = slow_tail(20 * PS, 2.0, VDD, rising)

    # falling edge mirrored, so both read as shares of the swing
    swing = Wave(wave.t, wave.v if rising else VDD - wave.v)

    assert swing.v[0] == swing.v[1] == 0.0 and swing.v[-1] == pytest.approx(VDD, abs=1e-15)
    assert _one_crossing(swing, 0.1 * VDD) == pytest.approx(4.5 * PS, rel=1e-9, abs=0)
    assert _one_crossing(swing, 0.5 * VDD) == pytest.approx(14.5 * PS, rel=1e-9, abs=0)
    assert np.interp(19.5 * PS, swing.t, swing.v) == pytest.approx(0.7 * VDD, rel=1e-9, abs=0)
    assert _one_crossing(swing, 0.9 * VDD) == pytest.approx(63.444 * PS, abs=0.1 * PS)


@pytest.mark.parametrize("slew, ratio", [(0.0, 2.0), (-5 * PS, 2.0), (20 * PS, 0.0), (20 * PS, -1.0)])
def test_slow_tail_needs_positive_slew_and_ratio(slew, ratio):
    with pytest.raises(MeasureError):
        slow_tail(slew, ratio, VDD, True)


@pytest.mark.parametrize("slew", [0.0, -5 * PS, np.nan])
def test_rc_edge_needs_positive_slew(slew):
    with pytest.raises(MeasureError):
        rc_edge(slew, VDD, True)


@pytest.mark.parametrize("rising, times, volts", [
    # full swing 25 ps at 28 mV/ps; 0.28 V is 10 ps up from 0 V or 15 ps down from VDD
    (True, [0, 2, 12, 62, 77], [0.0, 0.0, 0.28, 0.28, VDD]),
    (False, [0, 2, 17, 67, 77], [VDD, VDD, 0.28, 0.28, 0.0]),
])
def test_plateau_holds_level(rising, times, volts):
    wave = plateau(20 * PS, 0.28, 50 * PS, VDD, rising)

    assert wave.t == pytest.approx(np.array(times) * PS, rel=1e-9, abs=1e-20)
    assert wave.v == pytest.approx(volts, rel=1e-12, abs=1e-15)
    held = wave.t[3] - wave.t[2]
    assert held == pytest.approx(50 * PS, rel=1e-9, abs=0)


@pytest.mark.parametrize("level", [0.0, VDD, -0.05, 0.75, np.nan])
@pytest.mark.parametrize("rising", [True, False])
def test_plateau_outside_swing_fails(level, rising):
    with pytest.raises(MeasureError, match="inside the swing"):
        plateau(20 * PS, level, 50 * PS, VDD, rising)


@pytest.mark.parametrize("hold", [0.0, -10 * PS])
def test_plateau_needs_positive_hold(hold):
    with pytest.raises(MeasureError, match="hold"):
        plateau(20 * PS, 0.28, hold, VDD, True)


@pytest.mark.parametrize("slew", [0.0, -5 * PS])
def test_plateau_needs_positive_slew(slew):
    with pytest.raises(MeasureError, match="slew"):
        plateau(slew, 0.28, 50 * PS, VDD, True)


@pytest.mark.parametrize("rising", [True, False])
def test_pulse_returns(rising):
    # full swing 25 ps: out over 2..27 ps, held 30 ps, back over 57..82 ps,
    # crossing 50 % at 14.5 ps and 69.5 ps
    wave = pulse(20 * PS, 30 * PS, VDD, rising)
    low, high = (0.0, VDD) if rising else (VDD, 0.0)

    assert wave.t == pytest.approx(np.array([0, 2, 27, 57, 82]) * PS, rel=1e-9, abs=1e-20)
    assert list(wave.v) == [low, low, high, high, low]
    found = turns(wave.t, wave.v, 0.5 * VDD, 0.5 * VDD, rising, "input")
    assert found == pytest.approx([14.5 * PS, 69.5 * PS], rel=1e-9, abs=0)


def test_pulse_without_hold():
    wave = pulse(20 * PS, 0.0, VDD, True)
    assert wave.t == pytest.approx(np.array([0, 2, 27, 52]) * PS, rel=1e-9, abs=1e-20)
    assert list(wave.v) == [0.0, 0.0, VDD, 0.0]


@pytest.mark.parametrize("slew, hold", [(20 * PS, -1 * PS), (0.0, 30 * PS), (-5 * PS, 30 * PS)])
def test_pulse_needs_positive_slew_and_no_negative_hold(slew, hold):
    with pytest.raises(MeasureError):
        pulse(slew, hold, VDD, True)


def test_shapes_start_flat():
    for wave in (rc_edge(20 * PS, VDD, True), slow_tail(20 * PS, 2.0, VDD, True),
                 plateau(20 * PS, 0.28, 50 * PS, VDD, True), pulse(20 * PS, 30 * PS, VDD, True)):
        assert wave.t[1] == START
        assert wave.v[0] == wave.v[1] == 0.0


# =============================================================================
# Turns and edges
# =============================================================================

# input up over 10..30 ps and down over 60..80 ps
PULSE_IN = ([10, 30, 60, 80], [0.0, VDD, VDD, 0.0])


def test_turns_read_each_sense_at_its_level():
    # up through 0.42 V at 10 + 0.6 x 20 = 22 ps, down through 0.21 V at 60 + 0.7 x 20 = 74 ps
    vin = _line(*PULSE_IN)
    found = turns(TIME, vin, 0.42, 0.21, True, "input")
    assert found == pytest.approx([22 * PS, 74 * PS], rel=1e-9, abs=0)


def test_turns_out_of_turn_fail():
    # falls back to 0.3 V, under the rise level but over the fall level, then rises again
    vin = _line([10, 30, 40, 50, 60], [0.0, VDD, 0.3, 0.3, VDD])
    with pytest.raises(MeasureError, match="do not alternate"):
        turns(TIME, vin, 0.42, 0.21, True, "input")


def test_turns_from_wrong_sense_fail():
    with pytest.raises(MeasureError, match="do not alternate from down"):
        turns(TIME, _line(*PULSE_IN), 0.35, 0.35, False, "input")


def test_turns_of_flat_wave_are_none():
    assert turns(TIME, np.zeros_like(TIME), 0.35, 0.35, True, "input") == []


def test_edges_of_pulse():
    # output down over 20..40 ps: 90 % at 22, 50 % at 30, 10 % at 38 ps
    # output up over 72..97 ps: 10 % at 74.5, 50 % at 84.5, 90 % at 94.5 ps
    vin = _line(*PULSE_IN)
    vout = _line([20, 40, 72, 97], [VDD, 0.0, 0.0, VDD])

    (delay_fall, slew_fall), (delay_rise, slew_rise) = edges(TIME, vin, vout, VDD, THRESHOLDS, True, False)

    assert delay_fall == pytest.approx(10 * PS, rel=1e-9, abs=0)
    assert slew_fall == pytest.approx(16 * PS, rel=1e-9, abs=0)
    assert delay_rise == pytest.approx(14.5 * PS, rel=1e-9, abs=0)
    assert slew_rise == pytest.approx(20 * PS, rel=1e-9, abs=0)


def test_edges_use_each_edge_thresholds():
    # input down through 40 % at 72 ps
    # output down: 50 % at 30 ps, 80 % at 24 ps, 10 % at 38 ps, so 10 ps and 14 ps
    # output up: 60 % at 87 ps, 20 % at 77 ps, 90 % at 94.5 ps, so 15 ps and 17.5 ps
    thresholds = dict(THRESHOLDS, input_threshold_pct_fall=0.4, output_threshold_pct_rise=0.6,
                      slew_lower_threshold_pct_rise=0.2, slew_upper_threshold_pct_fall=0.8)
    vin = _line(*PULSE_IN)
    vout = _line([20, 40, 72, 97], [VDD, 0.0, 0.0, VDD])

    found = edges(TIME, vin, vout, VDD, thresholds, True, False)

    assert found[0] == pytest.approx((10 * PS, 14 * PS), rel=1e-9, abs=0)
    assert found[1] == pytest.approx((15 * PS, 17.5 * PS), rel=1e-9, abs=0)


@pytest.mark.parametrize("vin, vout", [
    # output never leaves VDD
    (([10, 30], [0.0, VDD]), ([0, 100], [VDD, VDD])),
    # output falls once for a pulse
    (PULSE_IN, ([20, 40], [VDD, 0.0])),
    # output falls and comes back for a single edge
    (([10, 30], [0.0, VDD]), ([20, 40, 72, 97], [VDD, 0.0, 0.0, VDD])),
    # output stops at 0.1 V, short of its 10 % level
    (([10, 30], [0.0, VDD]), ([20, 40], [VDD, 0.1])),
])
def test_edges_with_output_out_of_step_fail(vin, vout):
    with pytest.raises(MeasureError, match="output crosses"):
        edges(TIME, _line(*vin), _line(*vout), VDD, THRESHOLDS, True, False)


def test_edges_without_input_edge_fail():
    vin = np.zeros_like(TIME)
    vout = _line([20, 40], [VDD, 0.0])
    with pytest.raises(MeasureError, match="never crosses"):
        edges(TIME, vin, vout, VDD, THRESHOLDS, True, False)
