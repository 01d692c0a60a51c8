# -----------------------------------------------------------------------------
# test_verify.py    Charge table checks against AC capacitances
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from adcurra import csm
from adcurra.csm import CHARGES, ArcModel
from adcurra.tables import Table2D
from adcurra.csm import AC_BOUND_PCT, TableCheck, ac_check, worst_difference

VDD    = 0.7
POINTS = [(0.0, 0.0), (0.0, 0.7), (0.7, 0.0)]

# constant charge tables, farads; the AC reference is the rise and fall average
RISE = {"Cin": 1.0e-16, "Cm": 2.0e-17, "Cout": 3.0e-16, "Cmi": 4.0e-17}
FALL = {"Cin": 1.2e-16, "Cm": 3.0e-17, "Cout": 2.6e-16, "Cmi": 5.0e-17}


# =============================================================================
# Worst difference
# =============================================================================

@pytest.mark.parametrize("table, at", [
    ([5.0, 1.0, 1.5], (0.0, 0.0)),
    ([1.5, 1.0, 5.0], (0.7, 0.0)),
    ([1.0, 5.0, 1.5], (0.0, 0.7)),
])
def test_worst_difference_above_reference(table, at):
    worst, where = worst_difference(table, [1.0, 1.0, 1.0], POINTS)
    assert worst == pytest.approx(4.0, rel=1e-9, abs=0)
    assert where == at


@pytest.mark.parametrize("table, at", [
    ([-3.0, 1.5, 0.0], (0.0, 0.0)),
    ([0.0, 1.5, -3.0], (0.7, 0.0)),
])
def test_worst_difference_below_reference(table, at):
    # 1 - (-3) = 4 beats 1.5 - 1 = 0.5 and 1 - 0 = 1
    worst, where = worst_difference(table, [1.0, 1.0, 1.0], POINTS)
    assert worst == pytest.approx(4.0, rel=1e-9, abs=0)
    assert where == at


@pytest.mark.parametrize("table, reference", [
    ([1.0, 2.0], [1.0, 2.0, 3.0]),
    ([[1.0], [2.0], [3.0]], [1.0, 2.0, 3.0]),
    ([1.0, np.nan, 3.0], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, 3.0], [1.0, 2.0, np.inf]),
])
def test_worst_difference_of_bad_tables_fails(table, reference):
    with pytest.raises(ValueError):
        worst_difference(table, reference, POINTS)


def test_worst_difference_of_single_value_fails():
    with pytest.raises(ValueError):
        worst_difference([1.0], [1.0, 2.0, 3.0], POINTS)


@pytest.mark.parametrize("worst, passed", [(4.99e-17, True), (5.01e-17, False)])
def test_table_check_bound(worst, passed):
    # 5 % of 1e-15 F is 5e-17 F
    check = TableCheck("Cin", worst, 1e-15, (0.0, 0.0))
    assert AC_BOUND_PCT == 5.0
    assert check.passed is passed


def test_table_check_of_zero_table_fails():
    assert TableCheck("Cm", 0.0, 0.0, (0.0, 0.0)).passed is False


# =============================================================================
# AC check
# =============================================================================

@pytest.fixture
def model():
    axis = csm.grid(VDD)
    flat = np.zeros((len(axis), len(axis)))
    charges = {edge: {name: Table2D(axis, axis, flat + values[name], name=f"{name} {edge}")
                      for name in CHARGES}
               for edge, values in (("rise", RISE), ("fall", FALL))}
    return ArcModel(arc=None, vdd=VDD, current=Table2D(axis, axis, flat, name="I"),
                    charges=charges, signal=1e3)


@pytest.fixture
def ac():
    size = (csm.HOLD_POINTS, csm.HOLD_POINTS)
    return {name: np.full(size, 0.5 * (RISE[name] + FALL[name])) for name in CHARGES}


def test_ac_check_of_equal_tables_passes(model, ac):
    checks = ac_check(model, ac)

    assert [check.name for check in checks] == list(CHARGES)
    for check in checks:
        assert check.passed
        assert check.worst == pytest.approx(0.0, abs=1e-30)
        assert check.largest == pytest.approx(0.5 * (RISE[check.name] + FALL[check.name]), rel=1e-9, abs=0)


@pytest.mark.parametrize("name", CHARGES)
@pytest.mark.parametrize("share, passed", [(5.1, False), (4.9, True)])
def test_ac_check_with_one_table_offset(model, ac, name, share, passed):
    average = 0.5 * (RISE[name] + FALL[name])
    ac[name] = ac[name] + share / 100.0 * average

    checks = {check.name: check for check in ac_check(model, ac)}
    assert checks[name].passed is passed
    assert checks[name].share == pytest.approx(share, rel=1e-9, abs=0)
    for other in CHARGES:
        if other != name:
            assert checks[other].passed


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_ac_check_reports_point_of_worst_difference(model, ac, sign):
    # one point off, at Vin = hold[30] and Vout = hold[5] so that swapped axes show
    hold = csm.holds(VDD)
    average = 0.5 * (RISE["Cout"] + FALL["Cout"])
    ac["Cout"][30, 5] += sign * 0.2 * average

    checks = {check.name: check for check in ac_check(model, ac)}
    assert not checks["Cout"].passed
    assert checks["Cout"].worst == pytest.approx(0.2 * average, rel=1e-9, abs=0)
    assert checks["Cout"].at == pytest.approx((hold[30], hold[5]), rel=1e-9, abs=0)
