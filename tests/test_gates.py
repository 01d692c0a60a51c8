# -----------------------------------------------------------------------------
# test_gates.py    Gates read on tables that vary both ways
# -----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from adcurra import csm
from adcurra.csm import CHARGES, ArcModel, grid
from adcurra.logic import Arc
from adcurra.ngspice import RunError, check_log
from adcurra.nldm import Point, _misses_between, refine, simulate
from adcurra.solver import Case, solve
from adcurra.tables import Table2D
from adcurra.csm import ac_check
from adcurra.waveforms import Wave, ramp
from conftest import case
from shared import THRESHOLDS

VDD   = 0.7
AXIS  = grid(VDD)
PS    = 1e-12
FF    = 1e-15
US    = 1e-6
ARC   = Arc("INVx2_ASAP7_75t_R", "A", "Y")
EDGES = ("rise", "fall")


def arc_model(charge):
    """I = 100 uS (VDD - Vin - Vout); charge(edge, name, vin, vout) fills each charge table."""
    vin, vout = np.meshgrid(AXIS, AXIS, indexing="ij")
    charges = {edge: {name: Table2D(AXIS, AXIS, np.full(vin.shape, charge(edge, name, vin, vout)),
                                    name=f"{name} {edge}")
                      for name in CHARGES}
               for edge in EDGES}
    return ArcModel(ARC, VDD, Table2D(AXIS, AXIS, 100 * US * (VDD - vin - vout), name="I"), charges, signal=1e3)


def output_only(cout):
    """Charge tables with Cout from cout(edge, vin, vout) and the rest zero."""
    return lambda edge, name, vin, vout: cout(edge, vin, vout) if name == "Cout" else 0.0


# =============================================================================
# AC comparison
# =============================================================================

# (constant, per V of Vin, per V of Vout, per V^2 of Vin Vout) in 0.1 fF. Rise
# and fall differ, and in each average the Vin and Vout slopes differ by 0.1
# to 1.1 of those units, so a swapped lookup is off by up to that times 0.98 V.
# The Cm average runs from +0.0175 fF to -0.029 fF, so its largest magnitude is
# neither its largest nor its smallest value.
COEFFICIENTS = {
    "Cin":  ((1.0,  0.8,  0.2, 0.1), (1.2,  0.6, -0.1,  0.3)),
    "Cm":   ((0.1, -0.5,  0.1, 0.0), (0.0, -0.3,  0.05, -0.1)),
    "Cout": ((3.0,  0.3, -1.0, 0.2), (2.6,  0.1, -0.8,  0.4)),
    "Cmi":  ((0.4,  0.05, 0.3, 0.0), (0.5,  0.15, 0.1, -0.2)),
}


def surface(terms, vin, vout):
    constant, slope_in, slope_out, product = terms
    return 1e-16 * (constant + slope_in * vin + slope_out * vout + product * vin * vout)


def both_ways(edge, name, vin, vout):
    return surface(COEFFICIENTS[name][EDGES.index(edge)], vin, vout)


@pytest.fixture
def reference():
    """Rise and fall average on the hold grid, [Vin, Vout]; bilinear, so the tables read it exactly."""
    vin, vout = np.meshgrid(csm.holds(VDD), csm.holds(VDD), indexing="ij")
    return {name: 0.5 * (surface(rise, vin, vout) + surface(fall, vin, vout))
            for name, (rise, fall) in COEFFICIENTS.items()}


def test_ac_check_reads_varying_tables_the_right_way(reference):
    assert reference["Cm"].max() == pytest.approx(0.0175 * FF, rel=1e-3, abs=0)
    assert reference["Cm"].min() == pytest.approx(-0.029 * FF, rel=1e-2, abs=0)

    checks = {check.name: check for check in ac_check(arc_model(both_ways), reference)}
    for name in CHARGES:
        largest = np.abs(reference[name]).max()
        assert checks[name].worst <= 1e-9 * largest
        assert checks[name].largest == pytest.approx(largest, rel=1e-12, abs=0)
        assert checks[name].passed


@pytest.mark.parametrize("name", CHARGES)
@pytest.mark.parametrize("share, passed", [(4.9, True), (5.1, False)])
def test_ac_check_bound_is_a_share_of_the_largest_magnitude(reference, name, share, passed):
    # the offset sits at Vin = hold[30], Vout = hold[5], where the average is not its largest
    hold = csm.holds(VDD)
    largest = np.abs(reference[name]).max()
    reference[name][30, 5] += share / 100.0 * largest

    check = {check.name: check for check in ac_check(arc_model(both_ways), reference)}[name]
    assert check.share == pytest.approx(share, rel=1e-6, abs=0)
    assert check.passed is passed
    assert check.at == pytest.approx((hold[30], hold[5]), rel=1e-12, abs=0)


# =============================================================================
# NLDM tables on a grid of 3 slews by 4 loads
# =============================================================================

SLEWS = [10 * PS, 20 * PS, 40 * PS]
LOADS = [1 * FF, 2 * FF, 3 * FF, 4 * FF]


def edge_outputs(rise, fall):
    return arc_model(output_only(lambda edge, vin, vout: rise if edge == "rise" else fall))


def test_refine_tables_follow_slews_down_and_loads_across():
    # tau runs from 20 ps to 57 ps; delay and slew are near enough bilinear
    # over this grid that refinement inserts nothing
    model = edge_outputs(1 * FF, 1.7 * FF)
    result = refine([model], SLEWS, LOADS, THRESHOLDS)
    assert result.slews == SLEWS and result.loads == LOADS
    assert result.passed and result.worst == 0.0

    for edge in EDGES:
        own = simulate(model, [(edge, s, c) for s in SLEWS for c in LOADS], THRESHOLDS)
        for what in ("delay", "slew"):
            table = result.tables[(ARC, edge, what)]
            assert table.shape == (3, 4)
            for i in range(3):
                for j in range(4):
                    assert table[i, j] == pytest.approx(getattr(own[4 * i + j], what), rel=1e-9, abs=0)


def test_refine_with_excess_left_fails():
    # From 5 ps to 320 ps the output slew goes from 2.2 tau to near the input
    # slew, far from its chord at 162.5 ps; a limit of three points lets no
    # middle in.
    model = edge_outputs(1 * FF, 1.7 * FF)
    result = refine([model], [5 * PS, 160 * PS, 320 * PS], LOADS, THRESHOLDS, max_points=3)
    assert result.misses == []
    assert result.tables[(ARC, "rise", "slew")].shape == (3, 4)
    assert result.worst > 0.0
    assert result.passed is False


# =============================================================================
# Misses between grid lines
# =============================================================================

GRID_SLEWS = [10 * PS, 20 * PS, 40 * PS]
GRID_LOADS = [1 * FF, 2 * FF, 4 * FF, 8 * FF]
KEY        = (ARC, "rise")


def plane(slew, load):
    """40 ps + 0.3 slew + 1.5 ps/fF load + 0.01 ps/(ps fF) slew load, read exactly."""
    return 40 * PS + 0.3 * slew + 1.5e3 * load + 1e13 * slew * load


def hat(x, left, peak, right):
    return float(np.clip(min((x - left) / (peak - left), (right - x) / (right - peak)), 0.0, 1.0))


# Each bump is zero on every grid line it must not touch. The centre bump
# peaks at the centre of the cell 20-40 ps by 4-8 fF; the slew bumps peak on
# the 4 fF row, zero at 3 fF and 6 fF; the load bump peaks on the 20 ps
# column, zero at 15 ps and 30 ps. Excess is h - 0.015 (plane + h):
#   centre   h = 3.0 ps at (30 ps, 6 fF), plane 59.8 ps: 3.0 - 0.942  = 2.058 ps
#   slew     h = 1.5 ps at (30 ps, 4 fF), plane 56.2 ps: 1.5 - 0.8655 = 0.6345 ps
#   slew     h = 1.5 ps at (15 ps, 4 fF), plane 51.1 ps: 1.5 - 0.789  = 0.711 ps
#   load     h = 1.6 ps at (20 ps, 6 fF), plane 56.2 ps: 1.6 - 0.867  = 0.733 ps
BUMPS = {
    "centre":    lambda s, c: 3.0 * PS * hat(s, 20 * PS, 30 * PS, 40 * PS) * hat(c, 4 * FF, 6 * FF, 8 * FF),
    "slew 1":    lambda s, c: 1.5 * PS * hat(s, 20 * PS, 30 * PS, 40 * PS) * hat(c, 3 * FF, 4 * FF, 6 * FF),
    "slew 0":    lambda s, c: 1.5 * PS * hat(s, 10 * PS, 15 * PS, 20 * PS) * hat(c, 3 * FF, 4 * FF, 6 * FF),
    "load 2":    lambda s, c: 1.6 * PS * hat(c, 4 * FF, 6 * FF, 8 * FF) * hat(s, 15 * PS, 20 * PS, 30 * PS),
}
CENTRE = 2.058 * PS
SLEW_1 = 0.6345 * PS
SLEW_0 = 0.711 * PS
LOAD_2 = 0.733 * PS


def bumped(*names):
    def evaluate(points):
        delay = lambda s, c: plane(s, c) + sum(BUMPS[name](s, c) for name in names)
        return {point: {KEY: Point(delay(*point), plane(*point))} for point in points}
    return evaluate


@pytest.mark.parametrize("names, slew_excess, load_excess", [
    # a centre miss alone counts for both of its intervals
    (("centre",),           [0.0, CENTRE],    [0.0, 0.0, CENTRE]),
    # its slew interval misses along the 4 fF row: neither interval takes it
    (("centre", "slew 1"),  [0.0, SLEW_1],    [0.0, 0.0, 0.0]),
    # its load interval misses along the 20 ps column: neither interval takes it
    (("centre", "load 2"),  [0.0, 0.0],       [0.0, 0.0, LOAD_2]),
    # a grid-line miss in another slew interval leaves the rule alone
    (("centre", "slew 0"),  [SLEW_0, CENTRE], [0.0, 0.0, CENTRE]),
])
def test_centre_miss_counts_only_where_no_grid_line_misses(names, slew_excess, load_excess):
    _, excess_s, excess_c, failed, worst = _misses_between(bumped(*names), GRID_SLEWS, GRID_LOADS)
    assert failed == []
    assert list(excess_s) == pytest.approx(slew_excess, rel=1e-6, abs=1e-18)
    assert list(excess_c) == pytest.approx(load_excess, rel=1e-6, abs=1e-18)
    assert worst == pytest.approx(CENTRE, rel=1e-6, abs=0)


# =============================================================================
# Solver limits
# =============================================================================

def test_step_count_follows_the_smallest_output_capacitance():
    # Cout rise runs 1 to 4 fF along Vout and Cout fall 2 to 5 fF along Vin,
    # so the shortest tau is (1 + 1) fF / 100 uS = 20 ps. The first window
    # takes the largest, 5 fF: 3 x 6 fF x 0.7 V / 35 uA = 360 ps after the
    # 10 us ramp ends at 10.000002 us, 500019 steps of 20 ps in all.
    def cout(edge, vin, vout):
        share = (vout if edge == "rise" else vin) - AXIS[0]
        return (1 * FF if edge == "rise" else 2 * FF) + 3 * FF * share / (AXIS[-1] - AXIS[0])
    model = arc_model(output_only(cout))
    outcome = solve(model, [Case(ramp(8e-6, VDD, True), 1 * FF)])[0]
    match = re.fullmatch(r"needs (\d+) steps, over 100000", outcome.miss)
    assert match, outcome.miss
    assert abs(int(match[1]) - 500019) <= 1


@pytest.mark.parametrize("low, miss", [
    (AXIS[0] - 0.001, "input waveform leaves the table span"),
    (AXIS[0],         ""),
])
def test_input_below_the_table_is_a_miss(low, miss):
    model = arc_model(output_only(lambda edge, vin, vout: 1 * FF))
    dip = Wave([0.0, 2 * PS, 6 * PS, 10 * PS], [0.0, 0.0, low, 0.0])
    assert solve(model, [Case(dip, 1 * FF)])[0].miss == miss


# =============================================================================
# Log check
# =============================================================================

def test_line_ending_in_ignored_fails():
    with open(case("ngspice_clean_log.txt")) as handle:
        text = handle.read()
    line = "Warning: node number 4 not available for instance xdut, ignored!"
    with pytest.raises(RunError, match="ngspice log: Warning: node number 4"):
        check_log(text + line + "\n", 0)
