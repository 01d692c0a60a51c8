# -----------------------------------------------------------------------------
# test_tables.py    Bilinear lookup of two-axis tables
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from adcurra.tables import Table2D, TableError, TableSet

# The values are not bilinear over the whole grid and every corner differs,
# so a lookup that reads the wrong cell or swaps the axes gives another number.
VALUES = np.array([
    [1.0, 2.0,  4.0],
    [3.0, 7.0,  5.0],
    [6.0, 8.0, 13.0],
])

EVEN_X   = [0.0, 1.0, 2.0]
EVEN_Y   = [0.0, 10.0, 20.0]
UNEVEN_X = [0.0, 1.0, 3.0]
UNEVEN_Y = [0.0, 10.0, 25.0]


def _between(low, high, fraction):
    return low + fraction * (high - low)


# =============================================================================
# Hand values
# =============================================================================

# last cell of both axes, tx = 0.25 and ty = 0.75:
#   corners v00 = 7, v10 = 8, v01 = 5, v11 = 13
#   0.75*0.25*7 + 0.25*0.25*8 + 0.75*0.75*5 + 0.25*0.75*13
#   = 1.3125 + 0.5 + 2.8125 + 2.4375 = 7.0625
LAST_CELL = 7.0625

# first cell, tx = ty = 0.25:
#   corners 1, 3, 2, 7
#   0.5625*1 + 0.1875*3 + 0.1875*2 + 0.0625*7 = 1.9375
FIRST_CELL = 1.9375

# x past the end: row x = 2 read at ty = 0.75, 8 + 0.75*(13 - 8)
X_PAST_END = 11.75

# y past the end: column y = 20 read at tx = 0.25, 5 + 0.25*(13 - 5)
Y_PAST_END = 7.0


def _queries(x, y):
    """Query points and hand values on the grid x, y of VALUES."""
    points = [
        (_between(x[1], x[2], 0.25), _between(y[1], y[2], 0.75), LAST_CELL),
        (_between(x[0], x[1], 0.25), _between(y[0], y[1], 0.25), FIRST_CELL),
        (x[2] + 3.0,                 _between(y[1], y[2], 0.75), X_PAST_END),
        (_between(x[1], x[2], 0.25), y[2] + 15.0,                Y_PAST_END),
        (x[2] + 3.0,                 y[2] + 15.0,                13.0),
        (x[0] - 1.0,                 y[0] - 5.0,                  1.0),
        (x[2] + 3.0,                 y[0] - 5.0,                  6.0),
        (x[0] - 1.0,                 y[2] + 15.0,                 4.0),
    ]
    xq, yq, expected = (np.array(column) for column in zip(*points))
    return xq, yq, expected


def _last_line(x, y):
    """Points on the last grid line of each axis and their hand values."""
    points = [
        (x[2],                       _between(y[1], y[2], 0.75), X_PAST_END),
        (_between(x[1], x[2], 0.25), y[2],                       Y_PAST_END),
        (x[2],                       y[2],                       13.0),
        (x[2],                       y[0],                        6.0),
    ]
    xq, yq, expected = (np.array(column) for column in zip(*points))
    return xq, yq, expected


GRIDS = [pytest.param(EVEN_X, EVEN_Y, True, id="even"),
         pytest.param(UNEVEN_X, UNEVEN_Y, False, id="uneven")]


# =============================================================================
# Table2D
# =============================================================================

@pytest.mark.parametrize("x, y, even", GRIDS)
def test_lookup_off_grid_and_in_last_interval(x, y, even):
    table = Table2D(x, y, VALUES)
    assert [axis.even for axis in table._axes] == [even, even]

    xq, yq, expected = _queries(x, y)
    assert table.lookup(xq, yq) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("x, y, even", GRIDS)
def test_lookup_on_last_grid_line(x, y, even):
    table = Table2D(x, y, VALUES)
    xq, yq, expected = _last_line(x, y)

    assert table.lookup(xq, yq) == pytest.approx(expected, rel=1e-12, abs=0)
    assert table(xq, yq) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("x, y, even", GRIDS)
def test_lookup_of_single_point(x, y, even):
    table = Table2D(x, y, VALUES)
    assert float(table.lookup(_between(x[1], x[2], 0.25), _between(y[1], y[2], 0.75))) == pytest.approx(LAST_CELL, rel=1e-9, abs=0)


@pytest.mark.parametrize("x, y, even", GRIDS)
def test_call_outside_fails_where_lookup_holds_edge(x, y, even):
    table = Table2D(x, y, VALUES)
    outside = [(x[2] + 0.5, y[1]), (x[0] - 0.5, y[1]), (x[1], y[2] + 0.5), (x[1], y[0] - 0.5)]
    for xq, yq in outside:
        with pytest.raises(TableError, match="outside"):
            table(np.array([xq]), np.array([yq]))

    # lookup of the same points holds the nearest edge
    assert table.lookup(np.array([x[2] + 0.5]), np.array([y[1]]))[0] == pytest.approx(8.0, rel=1e-9, abs=0)
    assert table.lookup(np.array([x[0] - 0.5]), np.array([y[1]]))[0] == pytest.approx(2.0, rel=1e-9, abs=0)
    assert table.lookup(np.array([x[1]]), np.array([y[2] + 0.5]))[0] == pytest.approx(5.0, rel=1e-9, abs=0)
    assert table.lookup(np.array([x[1]]), np.array([y[0] - 0.5]))[0] == pytest.approx(3.0, rel=1e-9, abs=0)


def test_transposed_swaps_axes():
    table = Table2D(UNEVEN_X, UNEVEN_Y, VALUES).transposed()
    xq, yq, expected = _queries(UNEVEN_X, UNEVEN_Y)
    assert table.lookup(yq, xq) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("x, y", [
    ([0.0, 1.0, 1.0], EVEN_Y),
    ([0.0, 2.0, 1.0], EVEN_Y),
    (EVEN_X, [20.0, 10.0, 0.0]),
    (EVEN_X, [0.0, 10.0, 10.0]),
])
def test_axes_that_do_not_rise_fail(x, y):
    with pytest.raises(TableError, match="rise"):
        Table2D(x, y, VALUES)


def test_short_axis_fails():
    with pytest.raises(TableError, match="two points"):
        Table2D([0.0], EVEN_Y, VALUES[:1])


@pytest.mark.parametrize("values", [VALUES[:2], VALUES[:, :2], VALUES.ravel()])
def test_shape_mismatch_fails(values):
    with pytest.raises(TableError, match="axes want"):
        Table2D(EVEN_X, EVEN_Y, values)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_values_not_finite_fail(bad):
    values = VALUES.copy()
    values[2, 1] = bad
    with pytest.raises(TableError, match="NaN"):
        Table2D(EVEN_X, EVEN_Y, values)


# =============================================================================
# TableSet
# =============================================================================

# VALUES.T on the same axes, last cell at tx = 0.25 and ty = 0.75:
#   corners v00 = 7, v10 = 5, v01 = 8, v11 = 13
#   0.1875*7 + 0.0625*5 + 0.5625*8 + 0.1875*13 = 8.5625
LAST_CELL_TRANSPOSE = 8.5625


@pytest.mark.parametrize("x, y, even", GRIDS)
def test_set_lookup_matches_hand_values(x, y, even):
    first = Table2D(x, y, VALUES, name="first")
    second = Table2D(x, y, VALUES.T, name="second")
    tables = TableSet([first, second])

    xq, yq, expected = _queries(x, y)
    values = tables.lookup(xq, yq)
    assert values.shape == (2, len(xq))
    assert values[0] == pytest.approx(expected, rel=1e-12, abs=0)
    assert values[1, 0] == pytest.approx(LAST_CELL_TRANSPOSE, rel=1e-12, abs=0)
    assert values[1] == pytest.approx(second.lookup(xq, yq), rel=1e-12, abs=0)

    xq, yq, expected = _last_line(x, y)
    assert tables.lookup(xq, yq)[0] == pytest.approx(expected, rel=1e-12, abs=0)


# A fourth y column, so that a row stride taken from the wrong axis shows.
WIDE   = np.array([
    [1.0, 2.0,  4.0, 0.0],
    [3.0, 7.0,  5.0, 9.0],
    [6.0, 8.0, 13.0, 2.0],
])
WIDE_Y = [0.0, 10.0, 20.0, 30.0]

# (1.25, 17.5) is the last cell above; (1.25, 27.5) is the last y cell,
# tx = 0.25 and ty = 0.75, corners v00 = 5, v10 = 13, v01 = 9, v11 = 2:
#   0.1875*5 + 0.0625*13 + 0.5625*9 + 0.1875*2 = 7.1875
WIDE_POINTS = [(1.25, 17.5, LAST_CELL), (1.25, 27.5, 7.1875), (2.0, 35.0, 2.0), (-1.0, 30.0, 0.0)]


def test_lookup_of_wide_table():
    xq, yq, expected = (np.array(column) for column in zip(*WIDE_POINTS))
    assert Table2D(EVEN_X, WIDE_Y, WIDE).lookup(xq, yq) == pytest.approx(expected, rel=1e-12, abs=0)

    tables = TableSet([Table2D(EVEN_X, WIDE_Y, WIDE), Table2D(EVEN_X, WIDE_Y, -WIDE)])
    assert tables.lookup(xq, yq)[0] == pytest.approx(expected, rel=1e-12, abs=0)
    assert tables.lookup(xq, yq)[1] == pytest.approx(-expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("x, y", [(UNEVEN_X, EVEN_Y), (EVEN_X, UNEVEN_Y), ([0.0, 1.0], EVEN_Y)])
def test_set_on_different_grids_fails(x, y):
    first = Table2D(EVEN_X, EVEN_Y, VALUES, name="first")
    second = Table2D(x, y, VALUES[:len(x)], name="second")
    with pytest.raises(TableError, match="second is not on the grid of first"):
        TableSet([first, second])
