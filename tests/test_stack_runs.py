# -----------------------------------------------------------------------------
# test_stack_runs.py    Runs and tables of the stack kind
# -----------------------------------------------------------------------------

import pickle

import numpy as np
import pytest

from adcurra import csm
from adcurra.csm import ModelError, ramp_sample_times
from adcurra.kinds import claim, onestate, stack, structure
from adcurra.kit import KitError
from adcurra.table3d import framed3d
from adcurra.tables import Table3D

VDD = 0.7
NA  = 1e-9


def synthetic_currents(vin, vout, vn):
    """I_Y and I_N in amperes, every term different so that a swapped axis shows."""
    current_y = 1e-5 * (0.3 - 0.9 * vout + 0.2 * vin + 0.4 * vn + 0.1 * vin * vn)
    current_n = 1e-5 * (0.1 - 1.3 * vn + 0.5 * vout - 0.2 * vin * vout)
    return current_y, current_n


def dc_results(shift=None):
    """Results of every DC session as the ngspice runs leave them; shift = (order, i, j, k, amperes)."""
    vin, vout, vn = stack.axes(VDD)
    pieces = {"in": stack.segments(stack.INPUT_AXIS, VDD), "out": stack.segments(stack.OUTPUT_AXIS, VDD)}
    results = {}
    for order, other in (("in", "out"), ("out", "in")):
        for block in range(0, len(vn), stack.DC_LEVELS):
            columns = {name: [] for name in ("v-sweep", "slow", "v(n_inner)", "i(vout)", "i(vinner)")}
            for level in vn[block:block + stack.DC_LEVELS]:
                # one nested sweep a pair of segments, the first source fastest
                for fast in pieces[order]:
                    for rest in pieces[other]:
                        slow, quick = np.meshgrid(rest, fast, indexing="ij")
                        a, y = (quick, slow) if order == "in" else (slow, quick)
                        current_y, current_n = synthetic_currents(a, y, level)
                        if shift and shift[0] == order:
                            _, i, j, k, amount = shift
                            mask = (np.isclose(a, vin[i], rtol=0, atol=1e-6) & np.isclose(y, vout[j], rtol=0, atol=1e-6)
                                    & np.isclose(level, vn[k], rtol=0, atol=1e-6))
                            current_y = current_y + amount * mask
                        for name, values in (("v-sweep", quick), ("slow", slow), ("v(n_inner)", np.full_like(a, level)),
                                             ("i(vout)", current_y), ("i(vinner)", current_n)):
                            columns[name].append(values.ravel())
            slow_name = "v(n_y)" if order == "in" else "v(n_a)"
            data = {name: np.concatenate(values) for name, values in columns.items()}
            data[slow_name] = data.pop("slow")
            results[f"dc-{order}-{block // stack.DC_LEVELS}"] = {"dc.txt": data}
    return results


def setup():
    return csm.Setup(cell=None, models="", osdi="", netlist="", vdd=VDD, temp=25.0)


# =============================================================================
# DC tables
# =============================================================================

def test_current_tables_from_both_orders():
    current_y, current_n = stack.current_tables(setup(), dc_results())
    grid = np.meshgrid(*stack.axes(VDD), indexing="ij")
    expected_y, expected_n = synthetic_currents(*grid)
    assert np.abs(current_y.values - expected_y).max() < 1e-15
    assert np.abs(current_n.values - expected_n).max() < 1e-15


@pytest.mark.parametrize("order", ["in", "out"])
@pytest.mark.parametrize("amount, fails", [(0.9 * NA, False), (1.2 * NA, True)])
def test_sweep_orders_that_differ_fail(order, amount, fails):
    # The orders may differ by 1 nA plus 1e-5 of the current (under 0.2 nA on these tables).
    results = dc_results(shift=(order, 7, 30, 40, amount))
    if fails:
        with pytest.raises(ModelError, match=r"I_Y of the two sweep orders differs by 1\.2 nA at Vin"):
            stack.current_tables(setup(), results)
    else:
        stack.current_tables(setup(), results)


def test_sweep_off_the_grid_fails():
    results = dc_results()
    results["dc-out-1"]["dc.txt"]["v(n_inner)"][5] += 1e-3
    with pytest.raises(ModelError, match="off the table grid"):
        stack.current_tables(setup(), results)


def test_missing_sweep_order_fails():
    results = {key: value for key, value in dc_results().items() if not key.startswith("dc-out")}
    with pytest.raises(ModelError, match="no sweep with Vout fastest"):
        stack.current_tables(setup(), results)


def test_repeated_block_fails():
    results = dc_results()
    results["dc-in-99"] = results["dc-in-1"]
    with pytest.raises(ModelError, match=r"with Vin fastest miss 0 grid points and repeat \d+"):
        stack.current_tables(setup(), results)


def test_missing_block_fails():
    results = dc_results()
    del results["dc-in-1"]
    with pytest.raises(ModelError):
        stack.current_tables(setup(), results)


def test_dc_axes_span_the_table_in_their_segments():
    vin, vout, vn = stack.axes(VDD)
    assert (vin[0], vin[-1]) == pytest.approx((-0.14, 0.84), rel=0, abs=1e-12)
    assert (vout[0], vout[-1]) == pytest.approx((-0.14, 0.84), rel=0, abs=1e-12)
    assert (vn[0], vn[-1]) == pytest.approx((-0.21, 0.91), rel=0, abs=1e-12)
    # 5 mV from 0.175 V to 0.525 V on the input and around 0.07 V and 0.63 V on the output
    assert np.diff(vin[(vin > 0.174) & (vin < 0.526)]) == pytest.approx(0.005, rel=0, abs=1e-12)
    for low in (0.035, 0.595):
        assert np.diff(vout[(vout > low - 1e-3) & (vout < low + 0.071)]) == pytest.approx(0.005, rel=0, abs=1e-12)
    assert np.diff(vout[(vout > 0.104) & (vout < 0.596)]) == pytest.approx(0.0196, rel=0, abs=1e-12)
    assert np.diff(vn) == pytest.approx(0.02, rel=0, abs=1e-12)
    assert (len(vin), len(vout), len(vn)) == (103, 72, 57)


@pytest.mark.parametrize("layout, message", [
    (((-0.2, 0.0, 7), (0.05, 1.2, 20)), "meet at 0 and 0.05 VDD"),
    (((-0.2, 0.0, 7), (0.0, 1.2, 0)), "in 0 intervals is not a segment"),
    (((-0.2, 0.0, 7), (0.0, 1.2, 2.5)), "in 2.5 intervals is not a segment"),
    (((0.2, 0.0, 7),), "0.2 to 0 VDD in 7 intervals is not a segment"),
])
def test_garbled_axis_layout_fails(layout, message):
    with pytest.raises(ModelError, match=message):
        stack.segments(layout, VDD)


# =============================================================================
# Charge runs
# =============================================================================

@pytest.mark.parametrize("edge", ["up", "down"])
def test_ramps_have_a_corner_at_every_sample_time(edge):
    for axis in stack.charge_axes(VDD):
        low, high, tstep, hold = stack._ramp_shape(axis)
        slow, fast, tstop = stack.dense_ramps(low, high, hold, tstep)
        t_slow, t_fast, _ = ramp_sample_times(axis, low, high, hold, edge)
        for text, times in ((slow, t_slow), (fast, t_fast)):
            corners = np.array(text.split(), dtype=float).reshape(-1, 2)
            # within 1 fs of a corner, and the ramp passes the grid value there to the
            # nine digits that the deck prints
            gaps = np.abs(corners[:, 0][None, :] - times[:, None]).min(axis=1)
            assert gaps.max() < 1e-15
            assert np.interp(times, corners[:, 0], corners[:, 1]) == pytest.approx(axis, abs=1e-8)
            assert corners[-1, 0] == pytest.approx(tstop, abs=1e-15)


def test_ramps_match_the_two_rate_ramps():
    low, high, tstep, hold = stack._ramp_shape(stack.charge_axes(VDD)[2])
    dense = stack.dense_ramps(low, high, hold, tstep)
    plain = csm.two_rate_ramps(low, high, hold)
    assert dense[2] == pytest.approx(plain[2], abs=1e-15)
    times = np.linspace(0.0, plain[2], 997)
    for mine, theirs in zip(dense[:2], plain[:2]):
        a = np.array(mine.split(), dtype=float).reshape(-1, 2)
        b = np.array(theirs.split(), dtype=float).reshape(-1, 2)
        # two_rate_ramps prints its times to seven digits, 1e-6 V of the ramp
        assert np.interp(times, a[:, 0], a[:, 1]) == pytest.approx(np.interp(times, b[:, 0], b[:, 1]), abs=1e-6)


@pytest.mark.parametrize("worse", ["up", "down"])
def test_up_down_takes_the_largest_difference(worse):
    shape = (3, 3, 3)
    tables = {edge: {name: np.full(shape, 1.0) for name in stack.K_NAMES} for edge in ("up", "down")}
    tables[worse]["YN"][1, 2, 0] = 1.06
    tables[worse]["YN"][0, 0, 2] = 1.02
    other = "down" if worse == "up" else "up"
    tables[other]["NA"][2, 1, 1] = 1.03
    shares = stack.up_down(tables)
    # largest |up - down| over the largest |average|: 0.06 / 1.03 and 0.03 / 1.015
    assert shares["YN"] == pytest.approx(100 * 0.06 / 1.03, abs=1e-9)
    assert shares["NA"] == pytest.approx(100 * 0.03 / 1.015, abs=1e-9)
    assert shares["AA"] == 0.0


# =============================================================================
# Check points
# =============================================================================

def test_ac_points_lie_inside_charge_cells_and_reach_the_last():
    points = stack.ac_points(VDD)
    assert len(points) == stack.AC_POINTS ** 3
    for axis, values in zip(stack.charge_axes(VDD), points.T):
        step = axis[1] - axis[0]
        assert np.abs(values[:, None] - axis[None, :]).min() == pytest.approx(0.5 * step, abs=1e-12)
        assert values.max() == pytest.approx(0.5 * (axis[-2] + axis[-1]), abs=1e-12)
        assert values.min() == pytest.approx(0.5 * (axis[0] + axis[1]), abs=1e-12)


def test_dc_points_off_the_grid_and_in_every_last_interval():
    points = np.array(stack.dc_points(VDD, np.random.default_rng(5), random=20, last=3))
    assert points.shape == (20 + 4 * 3, 3)
    grid = stack.axes(VDD)
    for axis, values in zip(grid, points.T):
        # a twentieth of the interval that holds the point
        k = np.clip(np.searchsorted(axis, values), 1, len(axis) - 1)
        step = axis[k] - axis[k - 1]
        assert np.all(np.minimum(values - axis[k - 1], axis[k] - values) > 0.05 * step)
    tops = points[20:]
    for k in range(3):
        assert np.all(tops[3 * k:3 * k + 3, k] > grid[k][-2])
    assert np.all(tops[9:] > np.array([axis[-2] for axis in grid]))


def test_dc_compare_reads_both_currents():
    points = [(0.11, 0.52, 0.31), (0.63, 0.05, -0.12)]
    grid = np.meshgrid(*stack.axes(VDD), indexing="ij")
    current_y, current_n = synthetic_currents(*grid)
    model = stack.StackModel(arc=None, vdd=VDD, current_y=Table3D(*stack.axes(VDD), current_y, name="I_Y"),
                             current_n=Table3D(*stack.axes(VDD), current_n, name="I_N"),
                             charges=_charges(), signal=1e4)
    model.arc = type("Arc", (), {"out": "Y", "label": "CELL/A->Y"})()
    direct_y, direct_n = synthetic_currents(*np.array(points).T)
    result = {"dcpoints.txt": {"v-sweep": np.array([0.11, 0.63]), "v(n_y)": np.array([0.52, 0.05]),
                               "v(n_inner)": np.array([0.31, -0.12]), "i(vout)": direct_y, "i(vinner)": direct_n}}
    found, names, table, direct, peak = stack.dc_compare(model, points, result)
    assert names == ["I_Y", "I_Y", "I_N", "I_N"]
    assert np.abs(table - direct).max() < 1e-12 * 1e-5 + 1e-17
    assert peak == pytest.approx(np.abs(current_y).max(), rel=1e-12, abs=1e-18)

    result["dcpoints.txt"]["v(n_inner)"] = np.array([0.31, -0.11])
    with pytest.raises(ModelError, match="not at the drawn points"):
        stack.dc_compare(model, points, result)


def _charges(value=1e-16):
    grid = stack.charge_axes(VDD)
    shape = tuple(len(axis) for axis in grid)
    return {name: Table3D(*grid, np.full(shape, value), name=f"K_{name}") for name in stack.K_NAMES}


def test_model_survives_pickling():
    grid = np.meshgrid(*stack.axes(VDD), indexing="ij")
    current_y, current_n = synthetic_currents(*grid)
    model = stack.StackModel(arc=None, vdd=VDD, current_y=Table3D(*stack.axes(VDD), current_y, name="I_Y"),
                             current_n=Table3D(*stack.axes(VDD), current_n, name="I_N"),
                             charges=_charges(), signal=1e4)
    again = pickle.loads(pickle.dumps(model))
    x = np.array([[0.3, 0.2], [0.1, 0.5]])
    rates = model.rates(np.array([0.2, 0.4]), np.zeros(2), np.zeros(2), x, np.array([1e-15, 2e-15]))
    assert again.rates(np.array([0.2, 0.4]), np.zeros(2), np.zeros(2), x, np.array([1e-15, 2e-15])) == \
        pytest.approx(rates, rel=1e-15, abs=0)


# =============================================================================
# Frame of a current whose face pushes
# =============================================================================

def test_frame_restores_from_the_first_point_where_the_face_pushes():
    # I_N at the lowest Vn is -2 uA (pushing further down); the frame must pull up
    # by at least 1 uA/V times the distance from its first point on.
    x, y, z = [0.0, 0.5], [0.0, 0.5], [0.0, 0.1, 0.2]
    values = np.zeros((2, 2, 3))
    values[..., 0], values[..., 1], values[..., 2] = -2e-6, -3e-6, -4e-6
    framed = framed3d(Table3D(x, y, z, values, name="I_N"), extend_axis=2, least_slope=1e-6)
    below = framed.z[framed.z < 0.0]
    inside = framed.values[0, 0, framed.z < 0.0]
    assert np.all(inside >= 1e-6 * (0.0 - below) - 1e-18)
    above = framed.z > 0.2
    assert np.all(framed.values[0, 0, above] < 0.0)


# =============================================================================
# Model kinds of the kit's cells
# =============================================================================

@pytest.mark.parametrize("cell, kind", [("INVx2", onestate), ("NAND2xp5", stack), ("NOR2x1", stack)])
@pytest.mark.parametrize("flavour", ["R", "L", "SL"])
def test_kit_cells_take_their_kind(kit, cell, kind, flavour):
    name = f"{cell}_ASAP7_75t_{flavour}"
    assert claim(structure(kit.schematic(flavour), name)) is kind


@pytest.mark.parametrize("cell, names", [("BUFx4", "internal net"), ("AOI21xp5", "inner net net"),
                                         ("OAI22xp5", "inner net net")])
def test_kit_cells_no_kind_claims_are_refused(kit, cell, names):
    name = f"{cell}_ASAP7_75t_R"
    with pytest.raises(KitError, match=f"{name}: no model kind claims a cell with .*{names}"):
        claim(structure(kit.schematic("R"), name))


# =============================================================================
# Inner node range of verify
# =============================================================================

@pytest.mark.parametrize("first, second", [((0.1, 0.9), (-0.2, 0.5)), ((-0.2, 0.5), (0.1, 0.9))])
def test_inner_range_takes_the_least_and_the_greatest(first, second):
    from adcurra.verify import ArcChecks

    item = ArcChecks("CELL", "CELL/A->Y", True, "", [])
    item.widen(np.array([]))
    assert item.inner is None
    item.widen(np.linspace(*first, 5))
    item.widen(np.linspace(*second, 7))
    assert item.inner == [-0.2, 0.9]
