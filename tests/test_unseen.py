# -----------------------------------------------------------------------------
# test_unseen.py    Unseen-point errors, draws and arc judgement
# -----------------------------------------------------------------------------

import math
import os
from types import SimpleNamespace

import numpy as np
import pytest

from adcurra import build, verify, waveforms
from adcurra.csm import ArcModel, grid
from adcurra.liberty import ReadGroup
from adcurra.logic import Arc
from adcurra.solver import Case, Outcome, solve
from adcurra.tables import Table2D
from adcurra.verify import (BAND, COUNTS, DC_LAST, DC_RANDOM, HOLD_RANGE, PLATEAU_SPAN, SLEW_RANGE, TAIL_RATIO,
                            ArcChecks, CaseResult, DcCheck, Error, Unseen, VerifyError, _judge_arc, allowed,
                            compare, dc_points, draw, draw_point, liberty_errors, off_grid, passes,
                            switching_threshold, verdict, worst)
from conftest import case, judge_plateau
from shared import THRESHOLDS

PS   = 1e-12
FF   = 1e-15
US   = 1e-6
UA   = 1e-6
VDD  = 0.7
AXIS = grid(VDD)
ARC  = Arc("INVx2_ASAP7_75t_R", "A", "Y")

SLEWS = [5 * PS * 2 ** k for k in range(7)]
LOADS = [1.44 * FF * 2 ** k for k in range(7)]


def delay_error(value_ps, reference_ps, source="solver"):
    return Error("delay", source, value_ps * PS, reference_ps * PS)


# =============================================================================
# Bounds and errors
# =============================================================================

@pytest.mark.parametrize("reference, bound", [
    (100 * PS, 5 * PS),
    (-100 * PS, 5 * PS),
    (40 * PS, 2 * PS),
    (10 * PS, 2 * PS),
    (0.0, 2 * PS),
])
def test_allowed_is_larger_of_share_and_floor(reference, bound):
    assert allowed(reference) == pytest.approx(bound, rel=1e-12, abs=0)


def test_error_figures_by_hand():
    # 5 ps on 100 ps uses all of the 5 % bound
    late = Error("delay", "playback", 105 * PS, 100 * PS)
    assert late.error == pytest.approx(5 * PS, rel=1e-9, abs=0)
    assert late.share == pytest.approx(1.0, rel=1e-9, abs=0)
    assert late.pct == pytest.approx(5.0, rel=1e-9, abs=0)

    # 1 ps early on 10 ps is half the 2 ps floor, yet 10 % of the reference
    early = Error("slew", "solver", 9 * PS, 10 * PS)
    assert early.error == pytest.approx(-1 * PS, rel=1e-9, abs=0)
    assert early.share == pytest.approx(0.5, rel=1e-9, abs=0)
    assert early.pct == pytest.approx(10.0, rel=1e-9, abs=0)


def test_error_on_zero_reference():
    error = Error("delay", "solver", 1 * PS, 0.0)
    assert error.pct == math.inf
    assert error.share == pytest.approx(0.5, rel=1e-9, abs=0)


@pytest.mark.parametrize("value, passed", [
    # 5 % of 100 ps is 5 ps, over the 2 ps floor
    (105.01, False), (104.99, True), (94.99, False), (95.01, True),
])
def test_bound_as_share_of_large_reference(value, passed):
    assert passes([delay_error(value, 100)]) is passed


@pytest.mark.parametrize("value, passed", [
    # 5 % of 20 ps is 1 ps, under the 2 ps floor
    (22.01, False), (21.99, True), (17.99, False), (18.01, True),
])
def test_bound_as_floor_on_small_reference(value, passed):
    assert passes([delay_error(value, 20)]) is passed


# =============================================================================
# Comparing with the direct run
# =============================================================================

def test_compare_pairs_edges_in_order():
    figures = [(10 * PS, 20 * PS), (30 * PS, 40 * PS)]
    reference = [(11 * PS, 22 * PS), (33 * PS, 44 * PS)]

    found = compare("playback", figures, reference)

    assert [(e.what, e.source) for e in found] == [("delay", "playback"), ("slew", "playback")] * 2
    assert [e.value / PS for e in found] == pytest.approx([10, 20, 30, 40], rel=1e-12, abs=0)
    assert [e.reference / PS for e in found] == pytest.approx([11, 22, 33, 44], rel=1e-12, abs=0)


def test_compare_without_direct_run_fails():
    with pytest.raises(VerifyError, match="no direct-run result"):
        compare("solver", [(10 * PS, 20 * PS)], None)


@pytest.mark.parametrize("figures, reference", [
    ([(10 * PS, 20 * PS)], [(10 * PS, 20 * PS), (30 * PS, 40 * PS)]),
    ([(10 * PS, 20 * PS), (30 * PS, 40 * PS)], [(10 * PS, 20 * PS)]),
    ([], [(10 * PS, 20 * PS)]),
])
def test_compare_of_unequal_edge_counts_fails(figures, reference):
    with pytest.raises(VerifyError, match="edges"):
        compare("solver", figures, reference)


@pytest.mark.parametrize("figures, reference", [
    ([(math.nan, 20 * PS)], [(10 * PS, 20 * PS)]),
    ([(10 * PS, math.nan)], [(10 * PS, 20 * PS)]),
    ([(10 * PS, 20 * PS)], [(math.nan, 20 * PS)]),
    ([(10 * PS, 20 * PS)], [(10 * PS, math.inf)]),
])
def test_compare_of_garbled_figures_fails(figures, reference):
    with pytest.raises(VerifyError, match="not a number"):
        compare("playback", figures, reference)


def _edge(start_ps, lower_ps, delay_ps=30.0, upper_ps=22.0):
    """A falling output edge whose 10 % level is crossed at each time of lower_ps, in ps."""
    start = start_ps * PS
    crossings = {"output_threshold_pct": (start + delay_ps * PS,),
                 "slew_upper_threshold_pct": (start + upper_ps * PS,),
                 "slew_lower_threshold_pct": tuple(start + t * PS for t in lower_ps)}
    return waveforms.Edge(delay_ps * PS, (lower_ps[-1] - upper_ps) * PS, start, crossings)


def test_compare_pairs_every_crossing_of_a_level_crossed_three_times():
    # each crossing is timed from its own run's input crossing, 20 ps here and 25 ps in the direct run
    figures = [_edge(20, [37.84 - 20, 45.93 - 20, 47.14 - 20])]
    reference = [_edge(25, [37.69 - 20, 46.00 - 20, 47.02 - 20])]

    found = [e for e in compare("solver", figures, reference) if e.what == "crossing"]

    assert [e.value / PS for e in found] == pytest.approx([17.84, 25.93, 27.14], rel=0, abs=1e-9)
    assert [e.reference / PS for e in found] == pytest.approx([17.69, 26.00, 27.02], rel=0, abs=1e-9)
    assert passes(found)


@pytest.mark.parametrize("middle, passed", [(25.0 + 2.01, False), (25.0 + 1.99, True), (25.0 - 2.01, False)])
def test_one_crossing_past_the_bound_misses_while_delay_and_slew_agree(middle, passed):
    # the middle crossing, at 25 ps after the input's, is 2 ps out at most (5 % of 25 ps is 1.25 ps)
    figures = [_edge(0, [18.0, middle, 27.0])]
    reference = [_edge(0, [18.0, 25.0, 27.0])]

    found = compare("playback", figures, reference)

    assert passes([e for e in found if e.what != "crossing"])
    assert passes(found) is passed
    item = ArcChecks("INVx2_ASAP7_75t_SL", ARC.label, False, "not written", [])
    result = CaseResult(Unseen("plateau", "rise", 1, 6.273 * PS, 1.505 * FF, None),
                        errors=found + compare("solver", reference, reference))
    item.cases = [result]
    _judge_arc(item)
    assert bool(item.failures) is not passed
    assert all(text.startswith("unseen crossing playback plateau rise") for text in item.failures)


@pytest.mark.parametrize("counts", [(3, 1), (1, 3), (5, 3)])
def test_compare_of_unequal_crossing_counts_fails(counts):
    times = {1: [27.0], 3: [18.0, 25.0, 27.0], 5: [18.0, 19.0, 20.0, 25.0, 27.0]}
    figures, reference = [_edge(0, times[counts[0]])], [_edge(0, times[counts[1]])]
    with pytest.raises(VerifyError, match=f"crosses its slew_lower_threshold {counts[0]} times in edge 1, "
                                          f"the direct run {counts[1]} times"):
        compare("solver", figures, reference)


def test_compare_of_table_figures_judges_no_crossing():
    # a table holds delay and slew only, so the direct run's three crossings are not paired with it
    found = compare("liberty", [(30 * PS, 5 * PS)], [_edge(0, [18.0, 25.0, 27.0])])
    assert [e.what for e in found] == ["delay", "slew"]


def test_compare_of_crossings_with_a_nan_fails():
    with pytest.raises(VerifyError, match="crossing is not a number"):
        compare("solver", [_edge(0, [18.0, math.nan, 27.0])], [_edge(0, [18.0, 25.0, 27.0])])


@pytest.fixture(scope="module")
def inverter_sl(kit, tmp_path_factory):
    """INVx2_SL model from its own runs, its playback tables and the settings that reach them."""
    from adcurra import csm, logic, ngspice, xspice

    root = tmp_path_factory.mktemp("crossings")
    settings = ngspice.Settings(cache=str(root / "cache"), runs=str(root / "runs"))
    cell = build.prepare(kit, "tt", ["INVx2_ASAP7_75t_SL"], root=str(root))[0]
    arc = logic.arcs(cell.name, logic.FUNCTIONS["INVx2"], cell.view.inputs, cell.view.outputs[0])[0]
    runs = [csm.dc_run(cell.setup, arc), csm.charge_run(cell.setup, arc, "in"), csm.charge_run(cell.setup, arc, "out")]
    model = csm.build(cell.setup, arc, *build.run_all(runs, settings, lambda text: None, "loky"))
    xspice.write(model, cell.view, str(root / "xspice"))
    return cell, arc, model, settings, os.path.relpath(root / "xspice", root / "runs" / "run")


def _judged(inverter_sl, name):
    cell, arc, model, settings, table_dir = inverter_sl
    return judge_plateau(cell, arc, model, settings, table_dir, name)


@pytest.mark.ngspice
def test_plateau_crossing_a_slew_level_three_times_is_judged_and_holds(inverter_sl):
    # the run gave 37.69, 46.00 and 47.02 ps for the direct run
    result = _judged(inverter_sl, "plateau_three_crossings.toml")
    assert result.miss == ""
    for source in ("direct", "playback", "solver"):
        edge, = getattr(result, source)
        assert edge.repeated() == ["slew_lower_threshold_pct"], source
        assert len(edge.crossings["slew_lower_threshold_pct"]) == 3, source
    for source in ("playback", "solver"):
        crossing = [e for e in result.judged(source) if e.what == "crossing"]
        assert len(crossing) == 3
        assert passes(result.judged(source)), [(e.what, e.error / PS) for e in result.judged(source)]


# A listed miss (doc/design_review.rst, R25-3): held 3 mV lower, the direct run dips
# through 0.07 V for 0.4 ps and the model does not, so the crossing counts differ and
# the case misses, although delay and slew agree within 0.05 and 0.14 ps.
@pytest.mark.ngspice
@pytest.mark.xfail(reason="listed miss R25-3: a plateau that grazes a slew level gives unequal crossing counts",
                   strict=True)
def test_plateau_grazing_a_slew_level_is_judged_and_holds(inverter_sl):
    result = _judged(inverter_sl, "plateau_grazing.toml")
    assert result.miss == ""
    assert passes(result.judged("playback")) and passes(result.judged("solver"))


# =============================================================================
# Worst error
# =============================================================================

# the larger share has the smaller error in ps in one pair, the smaller % in the other
@pytest.mark.parametrize("larger, smaller", [
    (delay_error(11.8, 10), delay_error(104, 100)),       # shares 0.9 and 0.8
    (delay_error(103, 100), delay_error(11, 10)),         # shares 0.6 and 0.5
])
def test_worst_takes_largest_share_in_either_order(larger, smaller):
    assert worst([larger, smaller]) is larger
    assert worst([smaller, larger]) is larger


def test_worst_of_nothing_fails():
    with pytest.raises(VerifyError):
        worst([])


def test_passes_on_its_worst_error():
    good, bad = delay_error(101, 100), delay_error(106, 100)
    assert passes([good, good]) is True
    assert passes([good, bad]) is False
    assert passes([bad, good]) is False


# these errors come to exactly their bound in binary, so share is 1.0 and not a rounding away from it
@pytest.mark.parametrize("value, reference", [
    (78.75e-12, 75e-12), (71.25e-12, 75e-12),
    (4e-12, 2e-12), (0.0, 2e-12), (2e-12, 0.0), (-2e-12, 0.0),
])
def test_error_exactly_at_its_bound_passes(value, reference):
    error = Error("delay", "solver", value, reference)
    assert error.share == 1.0
    assert passes([error]) is True


# =============================================================================
# DC check
# =============================================================================

DC_POINTS = [(0.1, 0.2), (0.3, 0.4), (0.5, 0.6)]


def dc_with_errors(errors_ua):
    direct = np.array([10.0, -20.0, 30.0]) * UA
    return DcCheck(DC_POINTS, direct + np.array(errors_ua) * UA, direct, 100 * UA)


@pytest.mark.parametrize("error, passed", [
    # 2 % of the 100 uA peak is 2 uA, either sign
    (2.001, False), (1.999, True), (-2.001, False), (-1.999, True),
])
def test_dc_bound_of_the_peak(error, passed):
    check = dc_with_errors([0.5, error, -0.25])
    assert check.passed is passed
    assert check.share == pytest.approx(abs(error), rel=1e-6, abs=0)


@pytest.mark.parametrize("errors, index", [
    ([-3.0, 1.0, 0.5], 0),
    ([0.5, 1.0, -3.0], 2),
])
def test_dc_worst_in_either_order(errors, index):
    check = dc_with_errors(errors)
    assert check.worst == index
    assert check.share == pytest.approx(3.0, rel=1e-6, abs=0)


def test_dc_of_nan_current_fails():
    check = dc_with_errors([0.5, 0.5, 0.5])
    check.direct = np.array([10.0, math.nan, 30.0]) * UA
    assert check.passed is False


# =============================================================================
# Written tables
# =============================================================================

TABLE_SLEWS = [10 * PS, 20 * PS, 40 * PS]
TABLE_LOADS = [1 * FF, 2 * FF, 4 * FF]
SHAPE       = np.array([[1.0, 1.3, 1.7],
                        [1.1, 1.5, 2.2],
                        [1.25, 1.8, 2.9]])

# one scale a table, so a swapped table reads another value
SCALES = {"cell_rise": 10 * PS, "cell_fall": 20 * PS, "rise_transition": 30 * PS, "fall_transition": 40 * PS}

# 25 ps and 3.5 fF lie a quarter and three quarters into the last intervals:
# corners 1.5, 1.8 (40 ps), 2.2 (4 fF), 2.9 (both), read as
# 1.5 x 0.75 x 0.25 + 1.8 x 0.25 x 0.25 + 2.2 x 0.75 x 0.75 + 2.9 x 0.25 x 0.75 = 2.175
SLEW    = 25 * PS
LOAD    = 3.5 * FF
READING = 2.175


def written_group():
    tables = {name: Table2D(TABLE_SLEWS, TABLE_LOADS, scale * SHAPE, name=name) for name, scale in SCALES.items()}
    return ReadGroup("INVx2_ASAP7_75t_R", "A", "", tables)


@pytest.mark.parametrize("edge, inverting, delay, slew", [
    ("rise", True, "cell_fall", "fall_transition"),
    ("fall", True, "cell_rise", "rise_transition"),
    ("rise", False, "cell_rise", "rise_transition"),
    ("fall", False, "cell_fall", "fall_transition"),
])
def test_liberty_reads_output_edge_tables(edge, inverting, delay, slew):
    reference = [(50 * PS, 60 * PS)]
    found = liberty_errors(written_group(), edge, inverting, SLEW, LOAD, reference)

    assert [(e.what, e.source) for e in found] == [("delay", "liberty"), ("slew", "liberty")]
    assert found[0].value == pytest.approx(READING * SCALES[delay], rel=1e-9, abs=0)
    assert found[1].value == pytest.approx(READING * SCALES[slew], rel=1e-9, abs=0)
    assert found[0].reference == 50 * PS and found[1].reference == 60 * PS


@pytest.mark.parametrize("slew, load", [
    (45 * PS, 2 * FF),
    (9 * PS, 2 * FF),
    (20 * PS, 4.5 * FF),
    (20 * PS, 0.5 * FF),
])
def test_liberty_outside_the_table_fails(slew, load):
    with pytest.raises(VerifyError, match="outside"):
        liberty_errors(written_group(), "rise", True, slew, load, [(50 * PS, 60 * PS)])


def test_liberty_without_direct_run_fails():
    with pytest.raises(VerifyError):
        liberty_errors(written_group(), "rise", True, SLEW, LOAD, None)


# =============================================================================
# DC points off the grid
# =============================================================================

def test_dc_points_off_every_grid_line():
    step = AXIS[1] - AXIS[0]
    points = dc_points(VDD, 1, ARC.label)
    assert len(points) == DC_RANDOM + 3 * DC_LAST

    # at least 0.5 mV, 5 % of the 10 mV step, from every line
    for point in points:
        for value in point:
            assert AXIS[0] < value < AXIS[-1]
            assert np.min(np.abs(AXIS - value)) > 0.05 * step

    def top(value):
        return AXIS[-2] < value < AXIS[-1]

    assert sum(top(vin) for vin, _ in points) >= 4
    assert sum(top(vout) for _, vout in points) >= 4
    assert sum(top(vin) and top(vout) for vin, vout in points) >= 4


def test_dc_points_repeat_for_seed_and_label():
    points = dc_points(VDD, 1, ARC.label)
    assert dc_points(VDD, 1, ARC.label) == points
    assert dc_points(VDD, 2, ARC.label) != points
    assert dc_points(VDD, 1, "NAND2x1_ASAP7_75t_R/A->Y/B1") != points


# =============================================================================
# Drawing slews and loads
# =============================================================================

# grids 2.5 % apart, so the 1 % clearance on each side shuts out 80 % of the range
DENSE_SLEWS = list(5 * PS * 1.025 ** np.arange(170))
DENSE_LOADS = list(1.44 * FF * 1.025 ** np.arange(169))


@pytest.mark.parametrize("value, off", [(1.0101, True), (1.0099, False), (0.9899, True), (0.9901, False)])
def test_off_grid_clearance(value, off):
    assert off_grid(value, [0.5, 1.0, 2.0]) is off


# 1 % of 100 is exactly 1.0, so these lie at the clearance itself
@pytest.mark.parametrize("value", [101.0, 99.0])
def test_off_grid_at_exactly_the_clearance_is_on_the_grid(value):
    assert off_grid(value, [50.0, 100.0, 200.0]) is False


def test_draw_point_keeps_clear_of_grid():
    rng = np.random.default_rng(7)
    slews, loads = np.array(DENSE_SLEWS), np.array(DENSE_LOADS)
    for _ in range(500):
        slew, load = draw_point(rng, DENSE_SLEWS, DENSE_LOADS)
        assert SLEW_RANGE[0] <= slew <= SLEW_RANGE[1]
        assert loads[0] <= load <= loads[-1]
        assert np.min(np.abs(slews - slew) / slews) > 0.01
        assert np.min(np.abs(loads - load) / loads) > 0.01


def test_draw_point_on_covered_grid_fails():
    # 1.5 % apart leaves no value 1 % from both neighbours
    covered = list(4.9 * PS * 1.015 ** np.arange(290))
    with pytest.raises(VerifyError, match="slew"):
        draw_point(np.random.default_rng(7), covered, LOADS)


# =============================================================================
# Drawing cases
# =============================================================================

def inverter():
    """I = 100 uS (VDD - Vin - Vout) into 1 fF; the DC level is VDD - Vin."""
    vin, vout = np.meshgrid(AXIS, AXIS, indexing="ij")
    charges = {}
    for edge in ("rise", "fall"):
        charges[edge] = {name: Table2D(AXIS, AXIS, np.full(vin.shape, value), name=f"{name} {edge}")
                         for name, value in (("Cin", 0.5 * FF), ("Cm", 0.0), ("Cout", 1 * FF), ("Cmi", 0.0))}
    current = Table2D(AXIS, AXIS, 100 * US * (VDD - vin - vout), name="I")
    return ArcModel(ARC, VDD, current, charges, signal=1e3)


@pytest.fixture(scope="module")
def drawn():
    return draw(inverter(), SLEWS, LOADS, THRESHOLDS, [1])


def listing(cases):
    return [(c.family, c.edge, c.seed, c.slew, c.load, c.params) for c in cases]


@pytest.mark.parametrize("level, threshold", [(0.5, 0.35), (0.4, 0.42)])
def test_switching_threshold_of_inverter(level, threshold):
    # Vout = VDD - Vin crosses level x VDD at Vin = (1 - level) x VDD
    thresholds = dict(THRESHOLDS, output_threshold_pct_rise=level)
    assert switching_threshold(inverter(), thresholds) == pytest.approx(threshold, abs=1e-9)


def test_draw_counts(drawn):
    cases, threshold = drawn
    assert threshold == pytest.approx(0.35, abs=1e-9)
    for edge in ("rise", "fall"):
        for family, count in COUNTS.items():
            assert sum(1 for c in cases if c.edge == edge and c.family == family) == count
        assert sum(1 for c in cases if c.edge == edge and c.family == "fast") == 1
    assert len(cases) == 2 * sum(COUNTS.values()) + 2
    assert [c.gated for c in cases] == [c.family != "band" for c in cases]


def test_fast_cases_are_the_fastest_ramp_into_the_lightest_load(drawn):
    cases, _ = drawn
    fast = [c for c in cases if c.family == "fast"]
    assert [c.edge for c in fast] == ["rise", "fall"]
    for case in fast:
        assert case.seed is None
        assert case.slew == pytest.approx(5e-12, rel=0, abs=1e-18)
        assert case.load == pytest.approx(LOADS[0], rel=0, abs=1e-21)
        # the ramp's 10-90 % share of the wave spans the slew
        assert case.wave.v[0] == pytest.approx(0.0 if case.edge == "rise" else VDD, abs=1e-9)


def test_draw_points_off_grid(drawn):
    cases, _ = drawn
    for case in cases:
        if case.family == "fast":
            continue
        assert SLEW_RANGE[0] <= case.slew <= SLEW_RANGE[1]
        assert LOADS[0] <= case.load <= LOADS[-1]
        assert off_grid(case.slew, SLEWS) and off_grid(case.load, LOADS)


def test_draw_waves_follow_parameters(drawn):
    cases, threshold = drawn
    band = (threshold - BAND / 2, threshold + BAND / 2)
    for case in cases:
        rising = case.edge == "rise"
        params = case.params
        if case.family in ("ramp", "fast"):
            expected = waveforms.ramp(case.slew, VDD, rising)
        elif case.family == "rc":
            expected = waveforms.rc_edge(case.slew, VDD, rising)
        elif case.family == "tail":
            assert TAIL_RATIO[0] <= params["ratio"] <= TAIL_RATIO[1]
            expected = waveforms.slow_tail(case.slew, params["ratio"], VDD, rising)
        elif case.family == "pulse":
            expected = waveforms.pulse(case.slew, params["hold"], VDD, rising)
        else:
            assert HOLD_RANGE[0] <= params["hold"] <= HOLD_RANGE[1]
            if case.family == "band":
                assert band[0] <= params["level"] <= band[1]
            else:
                assert PLATEAU_SPAN[0] * VDD <= params["level"] <= PLATEAU_SPAN[1] * VDD
                assert not band[0] <= params["level"] <= band[1]
            expected = waveforms.plateau(case.slew, params["level"], params["hold"], VDD, rising)
        np.testing.assert_array_equal(case.wave.t, expected.t)
        np.testing.assert_array_equal(case.wave.v, expected.v)


def test_draw_turns_pulses_after_ramp_response(drawn):
    # The return starts share x output slew after the output of the model's ramp
    # response crosses its last slew threshold, 10 % for a falling output.
    cases, _ = drawn
    pulses = [c for c in cases if c.family == "pulse"]
    model = inverter()
    for case in pulses:
        rising = case.edge == "rise"
        full = case.slew / 0.8
        outcome, = solve(model, [Case(waveforms.ramp(case.slew, VDD, rising), case.load)])
        _, slew = waveforms.measure(outcome.t, outcome.vin, outcome.vout, VDD, THRESHOLDS, rising, not rising)
        final = (0.1 if rising else 0.9) * VDD
        (last, _), = waveforms.crossings(outcome.t, outcome.vout, final)
        hold = max(0.0, last + case.params["share"] * slew - (waveforms.START + full))
        assert case.params["hold"] == pytest.approx(hold, rel=1e-6, abs=1e-18)


def test_drawn_pulses_give_two_whole_edges(drawn):
    # a return that starts before the output's last slew threshold leaves an edge unmeasurable
    cases, _ = drawn
    model = inverter()
    for case in [c for c in cases if c.family == "pulse"]:
        rising = case.edge == "rise"
        outcome, = solve(model, [Case(case.wave, case.load)])
        assert len(waveforms.edges(outcome.t, outcome.vin, outcome.vout, VDD, THRESHOLDS, rising, not rising)) == 2


def test_draw_repeats_for_seed(drawn):
    cases, _ = drawn
    again, _ = draw(inverter(), SLEWS, LOADS, THRESHOLDS, [1])
    other, _ = draw(inverter(), SLEWS, LOADS, THRESHOLDS, [2])
    assert listing(again) == listing(cases)
    assert [c.slew for c in other] != [c.slew for c in cases]
    assert [c.load for c in other] != [c.load for c in cases]


def test_band_is_half_its_width_either_side_of_the_threshold():
    cases, threshold = draw(inverter(), SLEWS, LOADS, THRESHOLDS, [1, 2], counts={"band": 20, "plateau": 40})
    band = [abs(c.params["level"] - threshold) for c in cases if c.family == "band"]
    plateau = [abs(c.params["level"] - threshold) for c in cases if c.family == "plateau"]
    assert len(band) == 80 and len(plateau) == 160

    assert max(band) <= BAND / 2
    assert min(plateau) > BAND / 2

    # plateaus reach in to the band's own edge
    assert any(distance < BAND for distance in plateau)


# =============================================================================
# Judging an arc
# =============================================================================

def unseen(family="ramp", edge="rise"):
    wave = waveforms.ramp(20 * PS, VDD, edge == "rise")
    return Unseen(family, edge, 1, 20 * PS, 2 * FF, wave)


def case_result(family="ramp", playback=(101.0, 101.0), solver=(101.0, 101.0), miss=""):
    """One edge of each source against a 100 ps reference, figures in ps."""
    result = CaseResult(unseen(family), miss=miss)
    for source, (delay, slew) in (("playback", playback), ("solver", solver)):
        result.errors += [Error("delay", source, delay * PS, 100 * PS), Error("slew", source, slew * PS, 100 * PS)]
    return result


def arc_checks(cases, gated=True, dc_error=0.5, liberty=101.0):
    item = ArcChecks(ARC.cell, ARC.label, gated, "" if gated else "left out of the library by a row", cases)
    item.dc = dc_with_errors([dc_error, 0.0, 0.0])
    if liberty is not None:
        item.liberty = [(case_result(), [delay_error(liberty, 100, "liberty")])]
    return item


def test_clean_arc_passes():
    item = arc_checks([case_result(), case_result("band")])
    _judge_arc(item)
    assert item.failures == []


@pytest.mark.parametrize("source, what", [
    ("playback", "delay"), ("playback", "slew"), ("solver", "delay"), ("solver", "slew"),
])
def test_case_just_past_bound_fails(source, what):
    figures = {"playback": [101.0, 101.0], "solver": [101.0, 101.0]}
    figures[source][0 if what == "delay" else 1] = 105.01
    item = arc_checks([case_result(playback=figures["playback"], solver=figures["solver"])])

    _judge_arc(item)

    assert item.failures == [f"unseen {what} {source} ramp rise, 20 ps, 2 fF: "
                             f"+5.010 ps (5.01 %) against 100.000 ps"]


@pytest.mark.parametrize("first, second", [(-6.0, 1.0), (1.0, -6.0)])
def test_two_edge_case_reports_worse_edge(first, second):
    result = CaseResult(unseen("pulse"))
    result.errors = [delay_error(100 + first, 100, "playback"), delay_error(100 + second, 100, "playback")]
    for source, what in (("playback", "slew"), ("solver", "delay"), ("solver", "slew")):
        result.errors += [Error(what, source, 100 * PS, 100 * PS)] * 2
    item = arc_checks([result])

    _judge_arc(item)

    assert item.failures == ["unseen delay playback pulse rise, 20 ps, 2 fF: -6.000 ps (6.00 %) against 100.000 ps"]


def test_band_case_is_not_gated():
    item = arc_checks([case_result("band", playback=(150.0, 150.0)), case_result("band", miss="direct: garbled")])
    _judge_arc(item)
    assert item.failures == []


def test_gated_case_that_misses_fails():
    item = arc_checks([case_result(miss="solver: not settled within 1 % after 12 doublings")])
    _judge_arc(item)
    assert item.failures == ["unseen ramp rise, 20 ps, 2 fF: solver: not settled within 1 % after 12 doublings"]


def test_dc_past_bound_fails():
    item = arc_checks([case_result()], dc_error=2.001)
    _judge_arc(item)
    assert item.failures == ["DC current 2.001 % of the peak at Vin 0.1000 V, Vout 0.2000 V, over 2 %"]


def test_liberty_past_bound_fails():
    item = arc_checks([case_result()], liberty=94.99)
    _judge_arc(item)
    assert item.failures == ["liberty delay ramp rise, 20 ps, 2 fF: -5.010 ps (5.01 %) against 100.000 ps"]


@pytest.mark.parametrize("gated, failures", [
    (True, ["liberty: no ramp case to read the written tables at"]),
    (False, []),
])
def test_gated_arc_needs_liberty_points(gated, failures):
    item = arc_checks([case_result()], gated=gated, liberty=None)
    _judge_arc(item)
    assert item.failures == failures


# =============================================================================
# Command line
# =============================================================================

def test_verify_of_the_kit_nokit_fails_in_one_line(tmp_path, capsys, monkeypatch):
    from adcurra import cli

    # the command logs under build/ of its working folder
    monkeypatch.chdir(tmp_path)
    path = tmp_path / "config.toml"
    path.write_text('name = "unit"\nsignoff = "adcurra"\nkit = "nokit"\ncorners = ["tt"]\n'
                    'lib_dir = "build/unit/lib"\nseeds = [1]\ncells = ["INVx2_ASAP7_75t_R"]\n')

    assert cli.main(["verify", "--config", str(path)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("adcurra: error: ") and "nokit" in error
    assert len(error.strip().splitlines()) == 1


# =============================================================================
# Verdict
# =============================================================================

@pytest.mark.parametrize("gated, row, fails", [
    (True,  "",                                        True),
    (False, "adcurra:liberty:INVx2_ASAP7_75t_R/tt/present: reason", False),
    (False, "",                                        True),
])
def test_verdict_of_a_miss(gated, row, fails):
    why = "" if gated else ("left out of the library by a row" if row else "missing, no present row")
    item = ArcChecks(ARC.cell, ARC.label, gated, why, [], row=row)
    item.failures.append("unseen delay playback: +3 ps")
    assert any(failing for failing, _ in verdict([item])) is fails


def test_verdict_of_a_clean_arc_missing_from_the_library_fails():
    item = ArcChecks(ARC.cell, ARC.label, False, "missing from the written library with no present row", [])
    assert verdict([item]) == [(True, f"FAIL {ARC.label} missing from the written library with no present row")]


# a row leaves out only an arc that is not gated
@pytest.mark.parametrize("gated, left_out", [(True, False), (False, True)])
def test_row_leaves_out_only_an_arc_not_gated(gated, left_out):
    row = "adcurra:liberty:INVx2_ASAP7_75t_R/tt/present: reason"
    item = ArcChecks(ARC.cell, ARC.label, gated, "" if gated else f"left out of the library by {row}", [], row=row)
    item.failures.append("unseen delay playback: +3 ps")
    assert item.left_out is left_out
    assert [failing for failing, _ in verdict([item])] == [not left_out]


# =============================================================================
# Solver figures of the unseen cases
# =============================================================================

def falling(out_span=20 * PS, end=0.0):
    """Input rises over 10 ps from 5 ps (8 ps slew); output falls over out_span from 15 ps to end."""
    t = np.linspace(0.0, 200 * PS, 20001)
    vin = np.clip((t - 5 * PS) / (10 * PS), 0.0, 1.0) * VDD
    vout = VDD - np.clip((t - 15 * PS) / out_span, 0.0, 1.0) * (VDD - end)
    return t, vin, vout


def outcome(t, vin, vout, window=150 * PS, miss=""):
    return Outcome(t, vin, vout, 0.0, window, 0, miss)


def unseen_ramp():
    return Unseen("ramp", "rise", 1, 8 * PS, 2 * FF, waveforms.ramp(8 * PS, VDD, True))


def solved(monkeypatch, outcomes, cases):
    monkeypatch.setattr(verify.solver, "solve", lambda model, listed: outcomes)
    return verify.solver_cases(inverter(), cases, THRESHOLDS)


def test_solver_case_figures(monkeypatch):
    # output 50 % at 25 ps against the input's 10 ps; slew 0.8 x 20 ps
    result, = solved(monkeypatch, [outcome(*falling())], [unseen_ramp()])
    assert result.miss == ""
    (delay, slew), = result.solver
    assert delay == pytest.approx(15 * PS, rel=0, abs=0.01 * PS)
    assert slew == pytest.approx(16 * PS, rel=0, abs=0.01 * PS)


def test_solver_case_window_and_final_level(monkeypatch):
    t, vin, vout = falling(end=0.004)
    result, = solved(monkeypatch, [outcome(t, vin, vout, window=150 * PS)], [unseen_ramp()])
    assert result.window == pytest.approx(verify.DIRECT_WINDOW * 150 * PS, rel=1e-12, abs=0)
    assert result.final == vout[-1] and abs(result.final - 0.004) < 1e-9
    assert result.traces["solver"][2] is vout


@pytest.mark.parametrize("out_span, fastest", [
    (20 * PS, 8 * PS),      # input 8 ps, output 16 ps
    (5 * PS, 4 * PS),       # input 8 ps, output 4 ps
])
def test_solver_case_fastest_edge_is_the_least(monkeypatch, out_span, fastest):
    result, = solved(monkeypatch, [outcome(*falling(out_span))], [unseen_ramp()])
    assert result.fastest == pytest.approx(fastest, rel=0, abs=0.01 * PS)


def test_solver_miss_and_measure_error_stay_with_their_cases(monkeypatch):
    t, vin, vout = falling()
    flat = np.full_like(t, VDD)
    outcomes = [outcome(t, vin, vout, miss="not settled within 1 % after 12 doublings"),
                outcome(t, vin, flat),
                outcome(t, vin, vout)]
    missed, unmeasured, good = solved(monkeypatch, outcomes, [unseen_ramp() for _ in outcomes])

    assert missed.miss == "solver: not settled within 1 % after 12 doublings"
    assert missed.solver is None and missed.traces == {}
    assert math.isnan(missed.window) and math.isnan(missed.final) and math.isnan(missed.fastest)

    assert unmeasured.miss.startswith("solver: output crosses")
    assert unmeasured.solver is None and math.isnan(unmeasured.fastest)
    assert unmeasured.window == pytest.approx(verify.DIRECT_WINDOW * 150 * PS, rel=1e-12, abs=0)
    assert "solver" in unmeasured.traces

    assert good.miss == "" and len(good.solver) == 1


def test_solver_cases_of_nothing():
    assert verify.solver_cases(inverter(), [], THRESHOLDS) == []


@pytest.mark.parametrize("out_span, fastest", [(20 * PS, 8 * PS), (5 * PS, 4 * PS)])
def test_driven_fastest_edge_is_the_least(monkeypatch, out_span, fastest):
    case = verify.Driven(verify.Network("resistor", 1e3), "rise", 1, 8 * PS, 2 * FF,
                         waveforms.ramp(8 * PS, VDD, True))
    monkeypatch.setattr(verify.solver, "solve", lambda model, listed: [outcome(*falling(out_span))])
    result, = verify.driven_cases(inverter(), [case], THRESHOLDS)
    assert result.fastest == pytest.approx(fastest, rel=0, abs=0.01 * PS)


# each edge's Cin peaks at one corner, at 0.9 fF on one edge and 0.6 fF on the other
@pytest.mark.parametrize("rise, fall", [(0.9 * FF, 0.6 * FF), (0.6 * FF, 0.9 * FF)])
def test_pin_capacitance_is_the_largest_of_both_edges(rise, fall):
    model = inverter()
    for edge, peak in (("rise", rise), ("fall", fall)):
        values = np.full((len(AXIS), len(AXIS)), 0.5 * peak)
        values[-1, -1] = peak
        model.charges[edge]["Cin"] = Table2D(AXIS, AXIS, values, name=f"Cin {edge}")
    assert verify.pin_capacitance(model) == pytest.approx(0.9 * FF, rel=0, abs=1e-6 * FF)


# the bound is 1 % of VDD (7 mV) either side of the solver's final level
@pytest.mark.parametrize("offset, settled", [
    (0.0101, False), (-0.0101, False), (0.02, False), (0.0099, True), (-0.0099, True),
])
def test_run_must_end_at_the_solver_final_level(offset, settled):
    final = 0.035
    t, vin, vout = falling(end=final + offset * VDD)
    trace = {"time": t, "v(n_a)": vin, "v(n_y)": vout}
    result = verify.CaseResult(unseen_ramp(), final=final)
    if settled:
        assert len(verify.transient_figures(trace, ARC, VDD, THRESHOLDS, result)) == 1
    else:
        with pytest.raises(waveforms.MeasureError, match="not settled"):
            verify.transient_figures(trace, ARC, VDD, THRESHOLDS, result)


# =============================================================================
# DC check of the point runs
# =============================================================================

def skewed_current(vin, vout):
    return 100 * US * (VDD / 2 - vout) - 30 * US * vin


def skewed(current=skewed_current):
    """A current table that changes when Vin and Vout are swapped."""
    vin, vout = np.meshgrid(AXIS, AXIS, indexing="ij")
    table = Table2D(AXIS, AXIS, current(vin, vout) * np.ones(vin.shape), name="I")
    return ArcModel(ARC, VDD, table, inverter().charges, signal=1e3)


# largest current of the grid, at Vin = Vout = 0.84 V
SKEWED_PEAK = 74.2 * UA


def dc_results(errors_pct=(0.0, 0.0, 0.0), column=None, shift=0.0, points=DC_POINTS):
    vin, vout = np.array(points).T
    data = {"v-sweep": vin, "v(n_y)": vout,
            "i(vout)": skewed_current(vin, vout) + np.array(errors_pct) / 100 * SKEWED_PEAK}
    if column:
        data[column] = data[column] + shift
    return {"dcpoints.txt": data}


def test_dc_check_reads_the_table_at_vin_then_vout():
    vin, vout = np.array(DC_POINTS).T
    check = verify.dc_check(skewed(), DC_POINTS, dc_results())
    assert check.table == pytest.approx(skewed_current(vin, vout), rel=0, abs=1e-12)
    assert check.peak == pytest.approx(SKEWED_PEAK, rel=1e-9, abs=0)
    assert check.passed is True


@pytest.mark.parametrize("error, passed", [(2.001, False), (1.999, True), (-2.001, False), (-1.999, True)])
def test_dc_check_bound_of_the_peak(error, passed):
    check = verify.dc_check(skewed(), DC_POINTS, dc_results((0.5, error, -0.25)))
    assert check.passed is passed
    assert check.share == pytest.approx(abs(error), rel=1e-6, abs=0)
    assert verify.DC_BOUND_PCT == 2.0


@pytest.mark.parametrize("errors, index", [((-3.0, 1.0, 0.5), 0), ((0.5, 1.0, -3.0), 2)])
def test_dc_check_worst_point_in_either_order(errors, index):
    check = verify.dc_check(skewed(), DC_POINTS, dc_results(errors))
    assert check.worst == index
    assert check.points[check.worst] == DC_POINTS[index]
    assert check.share == pytest.approx(3.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("rows", [2, 4])
def test_dc_check_of_wrong_row_count_fails(rows):
    points = [(0.1 + 0.1 * k, 0.2) for k in range(rows)]
    with pytest.raises(VerifyError, match=f"{rows} DC results for 3 points"):
        verify.dc_check(skewed(), DC_POINTS, dc_results(errors_pct=np.zeros(rows), points=points))


@pytest.mark.parametrize("column", ["v-sweep", "v(n_y)"])
@pytest.mark.parametrize("shift, placed", [
    (1.01e-6, False), (-1.01e-6, False), (0.01, False), (0.99e-6, True), (-0.99e-6, True),
])
def test_dc_check_of_results_off_the_drawn_points(column, shift, placed):
    results = dc_results(column=column, shift=shift)
    if placed:
        assert verify.dc_check(skewed(), DC_POINTS, results).passed is True
    else:
        with pytest.raises(VerifyError, match="not at the drawn points"):
            verify.dc_check(skewed(), DC_POINTS, results)


@pytest.mark.parametrize("column", ["v-sweep", "v(n_y)"])
def test_dc_check_of_garbled_point_fails(column):
    results = dc_results()
    results["dcpoints.txt"][column][1] = math.nan
    with pytest.raises(VerifyError, match="not at the drawn points"):
        verify.dc_check(skewed(), DC_POINTS, results)


def test_dc_check_of_zero_current_table_fails():
    with pytest.raises(VerifyError, match="current table is zero"):
        verify.dc_check(skewed(lambda vin, vout: 0.0), DC_POINTS, dc_results())


def test_dc_check_of_garbled_current_fails():
    results = dc_results()
    results["dcpoints.txt"]["i(vout)"][1] = math.nan
    assert verify.dc_check(skewed(), DC_POINTS, results).passed is False


# =============================================================================
# Checks of a configuration
# =============================================================================

ROW = "adcurra:liberty:INVx2_ASAP7_75t_R/tt/present"

# both cases give the written cell_fall and fall_transition at the ramp's point
READ_FIGURES = [(READING * SCALES["cell_fall"], READING * SCALES["fall_transition"])]


def other_group(pin="B", when=""):
    group = written_group()
    return ReadGroup(group.cell, pin, when, group.tables)


def run_check(monkeypatch, tmp_path, written, pending=None, model=True, misses=None, published=None, seen=None,
              arc=ARC, others=()):
    """verify.check of the inverter's arc with builds, drawings and runs stubbed; its ArcChecks.

    seen, when given, collects the folders written and the table folders played back.
    """
    seen = {} if seen is None else seen
    settings = SimpleNamespace(runs=str(tmp_path / "runs"))
    arc_model = inverter()
    cell = build.CellState(arc.cell, SimpleNamespace(slews=SLEWS, loads=LOADS, flavour="R"),
                           SimpleNamespace(vdd=VDD), SimpleNamespace(thresholds=THRESHOLDS), arcs=[arc, *others],
                           models={arc.label: arc_model} if model else {}, misses=misses or {})
    cases = [Unseen("ramp", "rise", 1, SLEW, LOAD, waveforms.ramp(SLEW, VDD, True)),
             Unseen("rc", "rise", 1, 15 * PS, 1.5 * FF, waveforms.rc_edge(15 * PS, VDD, True))]
    trace = {"time": np.array([0.0, 100 * PS]), "v(n_a)": np.zeros(2), "v(n_y)": np.zeros(2)}

    def solver_cases(model, drawn, thresholds):
        return [CaseResult(c, window=200 * PS, final=0.0, fastest=c.slew, solver=READ_FIGURES) for c in drawn]

    def run_all(jobs, settings, log, backend):
        vin, vout = np.array(DC_POINTS).T
        dc = {"dcpoints.txt": {"v-sweep": vin, "v(n_y)": vout, "i(vout)": arc_model.current(vin, vout)}}
        return [dc if job == "dc" else {f"tran{k}.txt": trace for k in range(job)} for job in jobs]

    # no kit, library, drawing or ngspice run
    monkeypatch.setattr("adcurra.kit.Kit", lambda name, corner: SimpleNamespace(wire_rc=lambda flavour: None))
    monkeypatch.setattr(build, "prepare", lambda kit, corner, names: [cell])
    monkeypatch.setattr(build, "arc_models", lambda cells, settings, log, backend: cells)
    monkeypatch.setattr(build, "read_pending", lambda: pending or {})
    monkeypatch.setattr(build, "run_all", run_all)
    monkeypatch.setattr(verify, "library_cells", lambda lib_dir, corner: written)
    monkeypatch.setattr(verify, "stack_sides", lambda kit, view: {"A": "in no stack"})
    monkeypatch.setattr(verify.xspice, "write", lambda model, view, folder: seen.setdefault("written", []).append(folder))
    monkeypatch.setattr(verify.xspice, "model_subcircuit", lambda model, view, prefix="": (f"* {prefix}", {}))
    monkeypatch.setattr(verify, "draw", lambda model, slews, loads, thresholds, seeds: (cases, 0.35))
    monkeypatch.setattr(verify, "solver_cases", solver_cases)
    monkeypatch.setattr(verify, "draw_driven", lambda model, slews, loads, thresholds, seeds, wire: [])
    monkeypatch.setattr(verify, "direct_run", lambda setup, arc, listed: len(listed))
    def playback_run(setup, model, listed, table_dir, text):
        assert text == f"* {table_dir}"
        seen.setdefault("played", set()).add(os.path.normpath(os.path.join(settings.runs, "run", table_dir)))
        return len(listed)

    monkeypatch.setattr(verify, "playback_run", playback_run)
    monkeypatch.setattr(verify, "dc_points", lambda vdd, seed, label, model=None: DC_POINTS)
    monkeypatch.setattr(verify, "dc_point_run", lambda setup, arc, points: "dc")
    monkeypatch.setattr(verify, "transient_figures", lambda data, arc, vdd, thresholds, result: READ_FIGURES)

    config = SimpleNamespace(corners=["tt"], kit="nokit", cells=[arc.cell], lib_dir=str(tmp_path / "lib"),
                             signoff="adcurra", seeds=[1])
    item, *rest = verify.check(config, "sequential", settings=settings, log=lambda text: None,
                               folder=str(tmp_path / "verify"), published=published)
    assert len(rest) == len(others)
    return item


def test_check_plays_back_what_the_build_published(monkeypatch, tmp_path):
    shipped = str(tmp_path / "xspice" / "tt" / ARC.cell)
    published = {os.path.join(shipped, "INVx2_ASAP7_75t_R_A_Y.sub"): "0" * 64}
    seen = {}

    item = run_check(monkeypatch, tmp_path, {ARC.cell: [written_group()]}, published=published, seen=seen)

    assert item.failures == []
    assert "written" not in seen
    assert seen["played"] == {shipped}


@pytest.mark.parametrize("written, published, failure", [
    ({}, {}, ""),
    ({ARC.cell: [written_group()]}, {}, "the build published no playback folder"),
    ({ARC.cell: [written_group()]}, None, ""),
])
def test_check_writes_other_tables_in_its_own_folder(monkeypatch, tmp_path, written, published, failure):
    own = str(tmp_path / "verify" / "xspice" / "tt" / ARC.cell)
    seen = {}

    item = run_check(monkeypatch, tmp_path, written, published=published, seen=seen)

    assert seen["written"] == [own] and seen["played"] == {own}
    assert any(failure in text for text in item.failures) if failure else not any(
        "published" in text for text in item.failures)


def test_check_reads_the_written_tables_at_ramp_cases_only(monkeypatch, tmp_path):
    item = run_check(monkeypatch, tmp_path, {ARC.cell: [written_group()]})

    assert item.gated and item.failures == []
    assert item.stack == "in no stack"
    assert [r.case.family for r in item.cases] == ["ramp", "rc"]
    assert [r.case.family for r, _ in item.liberty] == ["ramp"]
    (_, errors), = item.liberty
    assert [e.error for e in errors] == pytest.approx([0.0, 0.0], rel=0, abs=1e-6 * PS)
    assert item.dc.passed and verdict([item]) == []


@pytest.mark.parametrize("groups, count", [
    ([], 0),
    ([other_group()], 0),
    ([other_group("A", "B")], 0),
    ([written_group(), written_group()], 2),
])
def test_check_needs_one_timing_group_of_the_arc(monkeypatch, tmp_path, groups, count):
    item = run_check(monkeypatch, tmp_path, {ARC.cell: groups})

    assert item.gated
    assert item.failures[0] == f"{count} timing groups of pin A with when '' in the written library"
    if count:
        assert len(item.failures) == 1 and len(item.liberty) == 1
    else:
        assert item.failures[1:] == ["liberty: no ramp case to read the written tables at"]
    assert verdict([item])[0][0] is True


# a pin with one arc, here with its side input B at 1, is written with one
# timing group and no when; a group with when is not that group
@pytest.mark.parametrize("when, count", [("", 1), ("B", 0)])
def test_check_finds_the_one_group_of_a_pin_with_one_arc(monkeypatch, tmp_path, when, count):
    arc = Arc("INVx2_ASAP7_75t_R", "A", "Y", (("B", 1),))
    group = written_group()
    group.when = when
    item = run_check(monkeypatch, tmp_path, {arc.cell: [group]}, arc=arc)
    assert item.gated
    if count:
        assert item.failures == [] and len(item.liberty) == 1
    else:
        assert item.failures[0] == "0 timing groups of pin A with when '' in the written library"


# a pin with two arcs has a group with when for each, here B and !B, besides
# the slowest group without when
@pytest.mark.parametrize("whens, count", [(["B", "!B", ""], 1), (["!B", ""], 0), (["B", "B", ""], 2)])
def test_check_finds_the_group_of_each_arc_of_a_pin_with_two(monkeypatch, tmp_path, whens, count):
    arc = Arc("INVx2_ASAP7_75t_R", "A", "Y", (("B", 1),))
    other = Arc("INVx2_ASAP7_75t_R", "A", "Y", (("B", 0),))
    groups = []
    for when in whens:
        group = written_group()
        group.when = when
        groups.append(group)
    item = run_check(monkeypatch, tmp_path, {arc.cell: groups}, arc=arc, others=[other])
    if count == 1:
        assert item.failures == [] and len(item.liberty) == 1
    else:
        assert item.failures[0] == f"{count} timing groups of pin A with when 'B' in the written library"


@pytest.mark.parametrize("misses, text", [
    ({ARC.label: "charge run: garbled"}, "no model: charge run: garbled"),
    ({}, "no model: not built"),
])
def test_check_of_an_arc_without_a_model_fails(monkeypatch, tmp_path, misses, text):
    item = run_check(monkeypatch, tmp_path, {ARC.cell: [written_group()]}, model=False, misses=misses)
    assert item.failures == [text]
    assert item.cases == [] and item.dc is None
    assert verdict([item]) == [(True, f"FAIL {ARC.label} {text}")]


def test_check_of_a_cell_left_out_by_a_row(monkeypatch, tmp_path):
    item = run_check(monkeypatch, tmp_path, {}, pending={ROW: "drive too weak"})

    assert not item.gated and item.left_out
    assert item.row == f"{ROW}: drive too weak"
    assert item.why == f"left out of the library by {ROW}: drive too weak"
    assert item.failures == [] and item.liberty == []
    assert len(item.cases[0].errors) == 4
    assert verdict([item]) == []


def test_check_of_a_cell_missing_with_no_row_fails(monkeypatch, tmp_path):
    item = run_check(monkeypatch, tmp_path, {"DFFHQNx1_ASAP7_75t_R": [written_group()]})

    assert not item.gated and not item.left_out
    assert verdict([item]) == [(True, f"FAIL {ARC.label} missing from the written library with no present row")]


def test_stack_sides_name_each_input_of_a_cell():
    kit = SimpleNamespace(schematic=lambda flavour: case("schematic_stacks.cdl"))
    view = SimpleNamespace(name="NAND3_T", flavour="R", supply="VDD", ground="VSS", outputs=["Y"],
                           inputs=["A", "B", "C"])
    assert verify.stack_sides(kit, view) == {"A": "next to the rail", "B": "inside the stack",
                                             "C": "next to the output"}
    view = SimpleNamespace(name="INV_T", flavour="R", supply="VDD", ground="VSS", outputs=["Y"], inputs=["A"])
    assert verify.stack_sides(kit, view) == {"A": "in no stack"}


def test_stack_sides_join_both_places_of_an_input():
    # the nMOS of A1 sits next to the output and its pMOS next to the rail
    kit = SimpleNamespace(schematic=lambda flavour: case("schematic_two_places.cdl"))
    view = SimpleNamespace(name="AOI21_T", flavour="R", supply="VDD", ground="VSS", outputs=["Y"],
                           inputs=["A1", "A2", "B"])
    assert verify.stack_sides(kit, view) == {"A1": "next to the output and next to the rail",
                                             "A2": "next to the rail", "B": "next to the output"}


def test_summary_counts_the_cases_that_were_not_timed():
    # two fast cases, the fall case missed: its row names it beside the rise case's figures
    timed = CaseResult(Unseen("fast", "rise", None, 5 * PS, LOADS[0], waveforms.ramp(5 * PS, VDD, True)),
                       direct=[(20 * PS, 30 * PS)], playback=[(20.5 * PS, 30 * PS)], solver=[(20.4 * PS, 30 * PS)])
    verify.judge(timed)
    missed = CaseResult(Unseen("fast", "fall", None, 5 * PS, LOADS[0], waveforms.ramp(5 * PS, VDD, False)),
                        miss="solver: output leaves the table at 5.5 ps")
    item = verify.ArcChecks(ARC.cell, ARC.label, True, "", [timed, missed], threshold=0.35)
    text = verify.summary([item], "run", SimpleNamespace(source="unit", seeds=[1]))
    row = next(line for line in text.splitlines() if line.startswith("| fast |"))
    assert row.startswith("| fast | 2, 1 not timed | +0.500 ps (2.50 %) |")
    assert "| ramp | 0 | none |" in text


def test_summary_and_record_of_a_case_crossing_a_level_three_times():
    # the direct run and the playback cross 0.07 V three times, the solver's middle crossing is 0.5 ps late
    wave = waveforms.ramp(20 * PS, VDD, True)
    result = CaseResult(Unseen("plateau", "rise", 1, 20 * PS, LOADS[0], wave),
                        direct=[_edge(0, [18.0, 25.0, 27.0])], playback=[_edge(0, [18.0, 25.2, 27.0])],
                        solver=[_edge(0, [18.0, 25.5, 27.0])])
    plain = CaseResult(Unseen("ramp", "rise", 1, 20 * PS, LOADS[0], wave), direct=[_edge(0, [27.0])],
                       playback=[_edge(0, [27.0])], solver=[_edge(0, [27.1])])
    for case_result in (result, plain):
        verify.judge(case_result)
    item = verify.ArcChecks(ARC.cell, ARC.label, True, "", [plain, result], threshold=0.35)

    text = verify.summary([item], "run", SimpleNamespace(source="unit", seeds=[1]))
    record = verify._case_record(result)

    assert ("Cases whose direct output crosses a level more than once in an edge: 1, every crossing paired in "
            "order, worst crossing +0.500 ps (2.00 %).") in text
    assert record["solver_crossings_ps"] == [{"slew_lower_threshold_pct": pytest.approx([18.0, 25.5, 27.0],
                                                                                          rel=0, abs=1e-9)}]
    assert "solver_crossings_ps" not in verify._case_record(plain)
