# -----------------------------------------------------------------------------
# test_nldm.py    Grid refinement and pin capacitance of NLDM tables
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from adcurra.csm import ArcModel, grid
from adcurra.logic import Arc
from adcurra.nldm import FillError, Point, pin_capacitance, refine, refine_grid
from adcurra.tables import Table2D
from shared import THRESHOLDS

PS  = 1e-12
FF  = 1e-15
US  = 1e-6
VDD = 0.7
ARC = Arc("INVx2_ASAP7_75t_R", "A", "Y")
KEY = (ARC, "rise")

SLEWS = [5 * PS, 10 * PS, 20 * PS, 40 * PS, 80 * PS, 160 * PS, 320 * PS]
LOADS = [1.44 * FF, 2.88 * FF, 5.76 * FF, 11.52 * FF, 23.04 * FF, 46.08 * FF, 92.16 * FF]


# =============================================================================
# Synthetic figures
# =============================================================================

def plane(slew, load):
    """Bilinear delay: 40 ps + 0.3 slew + 1.5 ps/fF load + 0.01 ps/(ps fF) slew load."""
    return 40 * PS + 0.3 * slew + 1.5e3 * load + 1e13 * slew * load


def hat(x, left, peak, right):
    """1 at peak, falling linearly to 0 at left and right."""
    return float(np.clip(min((x - left) / (peak - left), (right - x) / (right - peak)), 0.0, 1.0))


def slew_bump(height, interval, load_index, base=plane):
    """Bump at the middle of one slew interval on one load row only.

    Along the load axis the bump is zero at the neighbouring load middles, so
    only the probes on that load row inside the slew interval see it.
    """
    left, right = SLEWS[interval], SLEWS[interval + 1]
    middle = 0.5 * (left + right)
    load = LOADS[load_index]
    below = 0.5 * (LOADS[load_index - 1] + load)
    above = 0.5 * (load + LOADS[load_index + 1])
    return lambda s, c: base(s, c) + height * hat(s, left, middle, right) * hat(c, below, load, above)


def load_bump(height, interval, slew_index, base=plane):
    left, right = LOADS[interval], LOADS[interval + 1]
    middle = 0.5 * (left + right)
    slew = SLEWS[slew_index]
    below = 0.5 * (SLEWS[slew_index - 1] + slew)
    above = 0.5 * (slew + SLEWS[slew_index + 1])
    return lambda s, c: base(s, c) + height * hat(c, left, middle, right) * hat(s, below, slew, above)


def evaluator(delay, slew=plane, calls=None, miss=None):
    def evaluate(points):
        if calls is not None:
            calls.append(list(points))
        figures = {}
        for point in points:
            if point == miss:
                figures[point] = {KEY: Point(math.nan, math.nan, "not settled within 1 % after 12 doublings")}
            else:
                figures[point] = {KEY: Point(delay(*point), slew(*point))}
        return figures
    return evaluate


def added(axis, start):
    return sorted(set(axis) - set(start))


# =============================================================================
# Refinement
# =============================================================================

def test_bilinear_figures_insert_nothing():
    calls = []
    slews, loads, figures, worst = refine_grid(evaluator(plane, calls=calls), SLEWS, LOADS)
    assert slews == SLEWS and loads == LOADS
    assert worst == 0.0
    assert len(calls) == 1
    assert set(calls[0]) == set(figures)


# The probe at (30 ps, 11.52 fF) reads 40 + 9 + 17.28 + 3.456 = 69.736 ps on the
# plane plus the bump h. The share is 1.5 % of the probe's own value, so the
# bump is at its limit where h = 0.015 (69.736 + h), h = 1.0620 ps.
SHARE_LIMIT = 0.015 * 69.736 * PS / 0.985


@pytest.mark.parametrize("factor, inserted", [(1.01, [30 * PS]), (0.99, [])])
def test_share_limit_of_one_middle(factor, inserted):
    assert plane(30 * PS, 11.52 * FF) == pytest.approx(69.736 * PS, rel=1e-12, abs=0)
    bump = slew_bump(factor * SHARE_LIMIT, interval=2, load_index=3)
    slews, loads, _, worst = refine_grid(evaluator(bump), SLEWS, LOADS)
    assert added(slews, SLEWS) == pytest.approx(inserted, rel=1e-12, abs=0)
    assert loads == LOADS
    assert worst == 0.0


def small(slew, load):
    """Delays near 10 ps, where 1.5 % is under the 0.5 ps floor."""
    return 8 * PS + 0.02 * slew + 0.1e3 * load


@pytest.mark.parametrize("height, inserted", [(0.51 * PS, [15 * PS]), (0.49 * PS, [])])
def test_floor_of_small_figures(height, inserted):
    # probe (15 ps, 5.76 fF) reads 8 + 0.3 + 0.576 = 8.876 ps; 1.5 % is 0.133 ps,
    # so the 0.5 ps floor decides; the bump sits on the slew figure this time
    bump = slew_bump(height, interval=1, load_index=2, base=small)
    slews, loads, _, _ = refine_grid(evaluator(small, slew=bump), SLEWS, LOADS)
    assert added(slews, SLEWS) == pytest.approx(inserted, rel=1e-12, abs=0)
    assert loads == LOADS


@pytest.mark.parametrize("axis", ["slew", "load"])
def test_middle_error_grows_its_own_axis(axis):
    # One axis carries a 2.5 ps bump at its 80-160 ps or 23.04-46.08 fF middle,
    # past a share of 1.64 ps or 1.80 ps there. The other axis carries a 1 ps
    # bump, under its share of about 1.05 ps. Once the middle is in, the bump
    # reads 1.25 ps off at the neighbouring probes, under their share.
    if axis == "slew":
        delay = load_bump(1 * PS, interval=2, slew_index=3, base=slew_bump(2.5 * PS, interval=4, load_index=3))
    else:
        delay = slew_bump(1 * PS, interval=2, load_index=3, base=load_bump(2.5 * PS, interval=4, slew_index=3))
    slews, loads, _, _ = refine_grid(evaluator(delay), SLEWS, LOADS)
    if axis == "slew":
        assert added(slews, SLEWS) == pytest.approx([120 * PS], rel=1e-12, abs=0)
        assert loads == LOADS
    else:
        assert slews == SLEWS
        assert added(loads, LOADS) == pytest.approx([34.56 * FF], rel=1e-12, abs=0)


def curved(slew_weight, load_weight):
    return lambda s, c: plane(s, c) + slew_weight * (s / (320 * PS)) ** 2 + load_weight * (c / (92.16 * FF)) ** 2


@pytest.mark.parametrize("axis", ["slew", "load"])
def test_curvature_grows_its_own_axis(axis):
    # 60 ps x (s / 320 ps)^2 misses the chord by 3.75 ps at the 240 ps middle,
    # past a share of 2.27 ps on the 1.44 fF row, while 0.2 ps x (c / 92.16 fF)^2
    # misses by 12.5 fs at most
    if axis == "slew":
        delay = curved(60 * PS, 0.2 * PS)
    else:
        delay = curved(0.2 * PS, 60 * PS)
    slews, loads, _, _ = refine_grid(evaluator(delay), SLEWS, LOADS)
    grown, kept, start = (slews, loads, LOADS) if axis == "slew" else (loads, slews, SLEWS)
    assert len(grown) > 7
    assert kept == start


def test_strong_curvature_stops_at_twelve_points():
    # 20 ps + 400 ps x ((s/320 ps)^3 + (c/92.16 fF)^3) misses its share in every
    # upper interval of both axes, so both axes fill up and a miss remains
    def delay(s, c):
        return 20 * PS + 400 * PS * ((s / (320 * PS)) ** 3 + (c / (92.16 * FF)) ** 3)
    slews, loads, _, worst = refine_grid(evaluator(delay), SLEWS, LOADS)
    assert len(slews) == 12 and len(loads) == 12
    assert worst > 0.0


# Eleven slews with the 20-40 ps and 80-160 ps intervals of the kit grid, and
# twelve loads around the 5.76, 11.52 and 23.04 fF points, so the bump hats
# keep their zeros. The probes on the 11.52 fF row read the plane (69.736 ps
# at 30 ps, 107.104 ps at 120 ps) plus the bump h, and a bump is past its share
# by h - 0.015 (plane + h).
ELEVEN  = sorted(SLEWS + [7.5 * PS, 15 * PS, 200 * PS, 240 * PS])
TWELVE  = sorted(LOADS + [1.8 * FF, 2.2 * FF, 55 * FF, 65 * FF, 75 * FF])


@pytest.mark.parametrize("low, high, inserted, worst_ps", [
    # 1.8 - 0.015 x 71.536 = 0.72696 ps against 2.2 - 0.015 x 109.304 = 0.56044 ps
    (1.8 * PS, 2.2 * PS, 30 * PS, 0.56044),
    # 1.3 - 0.015 x 71.036 = 0.23446 ps against 2.6 - 0.015 x 109.704 = 0.95444 ps
    (1.3 * PS, 2.6 * PS, 120 * PS, 0.23446),
])
def test_last_point_goes_to_larger_excess(low, high, inserted, worst_ps):
    # room for one slew point: the larger excess takes it, the other is reported
    delay = slew_bump(high, interval=4, load_index=3, base=slew_bump(low, interval=2, load_index=3))
    assert len(ELEVEN) == 11 and len(TWELVE) == 12
    slews, loads, _, worst = refine_grid(evaluator(delay), ELEVEN, TWELVE)
    assert added(slews, ELEVEN) == pytest.approx([inserted], rel=1e-12, abs=0)
    assert loads == TWELVE
    assert worst == pytest.approx(worst_ps * PS, rel=1e-4, abs=0)


def test_nan_figure_ends_refinement():
    # the curved delay would insert points, the miss at one probe stops it first
    miss = (30 * PS, 11.52 * FF)
    calls = []
    slews, loads, figures, _ = refine_grid(evaluator(curved(60 * PS, 60 * PS), calls=calls, miss=miss), SLEWS, LOADS)
    assert slews == SLEWS and loads == LOADS
    assert len(calls) == 1
    assert math.isnan(figures[miss][KEY].delay)


# =============================================================================
# Model figures
# =============================================================================

AXIS = grid(VDD)


def linear_model(cout, cm=0.0, cin=0.0, cmi=0.0):
    """I = 100 uS (VDD - Vin - Vout) with constant charges, (rise, fall) or one value."""
    vin, vout = np.meshgrid(AXIS, AXIS, indexing="ij")
    charges = {}
    for k, edge in enumerate(("rise", "fall")):
        charges[edge] = {
            name: Table2D(AXIS, AXIS, np.full(vin.shape, value[k] if isinstance(value, tuple) else value))
            for name, value in (("Cin", cin), ("Cm", cm), ("Cout", cout), ("Cmi", cmi))
        }
    return ArcModel(ARC, VDD, Table2D(AXIS, AXIS, 100 * US * (VDD - vin - vout), name="I"), charges, 1e3)


def test_refine_reports_model_miss():
    # Cm = 3 fF against Cout + CL = 2.5 fF: a 5 ps slew moves the output at
    # 0.7 V / 6.25 ps x 3 / 2.5 = 134 mV/ps and leaves the 0.84 V table top,
    # while a 320 ps slew peaks under 20 mV above VDD
    model = linear_model(cout=1 * FF, cm=3 * FF)
    result = refine([model], [5 * PS, 40 * PS, 320 * PS], [1.5 * FF, 6 * FF], THRESHOLDS)
    assert not result.passed
    assert result.tables == {}
    assert result.slews == [5 * PS, 40 * PS, 320 * PS]
    assert f"{ARC.label} rise at 5 ps, 1.5 fF: output leaves the table" in "\n".join(result.misses)
    assert f"{ARC.label} fall at 5 ps, 1.5 fF: output leaves the table" in "\n".join(result.misses)
    assert not any(" at 320 ps," in line for line in result.misses)


def test_pin_capacitance_of_linear_charges():
    # charge over swing: rise (0.6 + 0.25) fF, fall (0.5 + 0.15) fF, both positive.
    # The direction state starts at 0.5 and blends the other edge's Cin over the
    # first tens of mV: 0.1 fF x 0.5 x 50 mV / 0.7 V = 3.6 aF less on the rise,
    # more on the fall. Its Cmi share, while the output starts to move, is under 1 aF.
    model = linear_model(cout=1 * FF, cin=(0.6 * FF, 0.5 * FF), cmi=(0.25 * FF, 0.15 * FF))
    caps = pin_capacitance(model, 40 * PS, 2 * FF, THRESHOLDS)
    start = 0.1 * FF * 0.5 * 0.05 / VDD
    assert caps["rise"] == pytest.approx(0.85 * FF - start, rel=0, abs=0.001 * FF)
    assert caps["fall"] == pytest.approx(0.65 * FF + start, rel=0, abs=0.001 * FF)


def test_pin_capacitance_of_missed_case_fails():
    model = linear_model(cout=1 * FF, cm=3 * FF)
    with pytest.raises(FillError, match="leaves the table"):
        pin_capacitance(model, 1 * PS, 1 * FF, THRESHOLDS)
