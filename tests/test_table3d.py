# -----------------------------------------------------------------------------
# test_table3d.py    Three-axis tables and their table3D files
# -----------------------------------------------------------------------------

import os
import re
import subprocess

import numpy as np
import pytest

from adcurra import xspice
from adcurra.table3d import FRAME_POINTS, frame_axis3, framed3d, model_line3d, read_table3d_text, table3d_text
from adcurra.tables import Table3D, TableError, TableSet3D
from adcurra.xspice import PlaybackError

# Values are currents in uA, on axes in volts. The 27 values differ, so a cell
# read at the wrong stride or with two axes swapped gives another number.
VALUES = np.array([
    [[ 1.0,  4.0,  2.0], [ 7.0,  3.0,  9.0], [ 5.0, 11.0,  6.0]],
    [[ 8.0, 13.0, 10.0], [12.0, 20.0, 14.0], [17.0, 15.0, 23.0]],
    [[19.0, 16.0, 25.0], [21.0, 27.0, 18.0], [26.0, 22.0, 24.0]],
])

# y is evenly spaced and x and z are not, so both cell searches are taken
X = [0.0, 0.2, 0.7]
Y = [0.0, 0.35, 0.7]
Z = [-0.1, 0.3, 0.8]

# Table files hold ten significant digits, which is 5e-9 uA on values below
# 100 uA. Values far out in an extended frame are compared to 1e-9 of their size.
LOOKUP_TOLERANCE  = 1e-12   # uA
NGSPICE_TOLERANCE = 1e-8    # uA, read as volts at the model output


# =============================================================================
# Hand values
# =============================================================================

# last interval of every axis, tx = 0.25, ty = 0.5, tz = 0.75:
#   along x  20 -> 27: 21.75   14 -> 18: 15   15 -> 22: 16.75   23 -> 24: 23.25
#   along y  (21.75 + 16.75) / 2 = 19.25      (15 + 23.25) / 2 = 19.125
#   along z  19.25 + 0.75 * (19.125 - 19.25) = 19.15625
LAST_CELL = 19.15625

# first cell, tx = ty = tz = 0.25:
#   along x  1 -> 8: 2.75   4 -> 13: 6.25   7 -> 12: 8.25   3 -> 20: 7.25
#   along y  2.75 + 0.25 * 5.5 = 4.125     6.25 + 0.25 * 1 = 6.5
#   along z  4.125 + 0.25 * 2.375 = 4.71875
FIRST_CELL = 4.71875

# first x cell, last y cell, first z cell, tx = 0.25, ty = 0.5, tz = 0.25:
#   along x  7 -> 12: 8.25   3 -> 20: 7.25   5 -> 17: 8   11 -> 15: 12
#   along y  8.125   9.625
#   along z  8.125 + 0.25 * 1.5 = 8.5
MIXED_CELL = 8.5

# held outside, the other two axes as in LAST_CELL:
#   x above   y 27 -> 22: 24.5, 18 -> 24: 21, z 24.5 - 0.75 * 3.5 = 21.875
#   y above   x 15 -> 22: 16.75, 23 -> 24: 23.25, z 16.75 + 0.75 * 6.5 = 21.625
#   z below   x 12 -> 21: 14.25, 17 -> 26: 19.25, y 16.75
X_ABOVE = 21.875
Y_ABOVE = 21.625
Z_BELOW = 16.75

INSIDE = [
    (0.325, 0.525,  0.675, LAST_CELL),
    (0.05,  0.0875, 0.0,   FIRST_CELL),
    (0.05,  0.525,  0.0,   MIXED_CELL),
]
OUTSIDE = [
    (1.0,   0.525,  0.675, X_ABOVE),
    (0.325, 2.0,    0.675, Y_ABOVE),
    (0.325, 0.525, -0.5,   Z_BELOW),
    (-1.0, -1.0,    5.0,    2.0),
    (5.0,   5.0,   -5.0,   26.0),
]


def _columns(points):
    return tuple(np.array(column) for column in zip(*points))


def _current(x, y, z):
    """A smooth current that pulls a node on z back into the span from either side, uA."""
    return 10.0 * (0.35 - z) * (2.0 + x) + 5.0 * z * z + 0.5 * x * y


def _current_table(extend_axis=2):
    """_current on the grid, its z dependence placed on extend_axis."""
    grid = np.meshgrid(X, Y, Z, indexing="ij")
    values = np.moveaxis(_current(*grid), 2, extend_axis)
    axes = [X, Y]
    axes.insert(extend_axis, Z)
    return Table3D(*axes, values, name="current")


def _with_z_on(extend_axis, x, y, z):
    points = [x, y]
    points.insert(extend_axis, z)
    return points


# =============================================================================
# Table3D and TableSet3D
# =============================================================================

def test_lookup_off_grid_and_in_last_interval():
    table = Table3D(X, Y, Z, VALUES)
    assert [axis.even for axis in table._axes] == [False, True, False]

    x, y, z, expected = _columns(INSIDE)
    assert table.lookup(x, y, z) == pytest.approx(expected, rel=0, abs=LOOKUP_TOLERANCE)
    assert table(x, y, z) == pytest.approx(expected, rel=0, abs=LOOKUP_TOLERANCE)
    assert float(table.lookup(0.325, 0.525, 0.675)) == pytest.approx(LAST_CELL, rel=0, abs=LOOKUP_TOLERANCE)


def test_lookup_on_grid_nodes():
    table = Table3D(X, Y, Z, VALUES)
    grid = np.meshgrid(X, Y, Z, indexing="ij")
    assert np.array_equal(table.lookup(*grid), VALUES)


def test_lookup_outside_holds_edge_and_call_fails():
    table = Table3D(X, Y, Z, VALUES)
    x, y, z, expected = _columns(OUTSIDE)
    assert table.lookup(x, y, z) == pytest.approx(expected, rel=0, abs=LOOKUP_TOLERANCE)
    assert not np.any(table.inside(x, y, z))

    for point in OUTSIDE:
        with pytest.raises(TableError, match="outside"):
            table(*(np.array([value]) for value in point[:3]))


@pytest.mark.parametrize("x, y, z", [
    ([0.0, 0.7, 0.2], Y, Z),
    (X, [0.0, 0.35, 0.35], Z),
    (X, Y, [0.8, 0.3, -0.1]),
])
def test_axes_that_do_not_rise_fail(x, y, z):
    with pytest.raises(TableError, match="rise"):
        Table3D(x, y, z, VALUES)


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_values_not_finite_fail(bad):
    values = VALUES.copy()
    values[2, 0, 1] = bad
    with pytest.raises(TableError, match="NaN"):
        Table3D(X, Y, Z, values)


def test_short_axis_and_wrong_shape_fail():
    with pytest.raises(TableError, match="two points"):
        Table3D(X, Y, [0.0], VALUES[:, :, :1])
    with pytest.raises(TableError, match="axes want"):
        Table3D(X, Y, Z, VALUES[:, :, :2])


def test_set_equals_single_lookups():
    rng = np.random.default_rng(7)
    tables = [Table3D(X, Y, Z, VALUES, name="hand"), _current_table(), Table3D(X, Y, Z, -VALUES.T, name="turned")]
    tables_set = TableSet3D(tables)
    assert tables_set.names == ["hand", "current", "turned"]

    count = 20000
    x, y, z = (rng.uniform(-0.3, 1.0, count) for _ in range(3))
    values = tables_set.lookup(x, y, z)
    assert values.shape == (3, count)
    for row, table in zip(values, tables):
        assert row == pytest.approx(table.lookup(x, y, z), rel=0, abs=LOOKUP_TOLERANCE)

    x, y, z, expected = _columns(INSIDE + OUTSIDE)
    assert tables_set.lookup(x, y, z)[0] == pytest.approx(expected, rel=0, abs=LOOKUP_TOLERANCE)


def test_set_on_different_grids_fails():
    first = Table3D(X, Y, Z, VALUES, name="first")
    second = Table3D(X, Y, [-0.1, 0.3, 0.9], VALUES, name="second")
    with pytest.raises(TableError, match="second is not on the grid of first"):
        TableSet3D([first, second])


# =============================================================================
# Table files
# =============================================================================

# three x, four y and two z, so that a block or row in the wrong order fails
SMALL = Table3D([0.0, 0.1, 0.3], [0.0, 0.2, 0.4, 0.7], [0.0, 0.5],
                np.arange(24, dtype=float).reshape(3, 4, 2) * 1.5 - 7.0, name="small")


def test_text_reads_back():
    text = table3d_text(SMALL, "small")
    back = read_table3d_text(text)
    for axis, written in ((back.x, SMALL.x), (back.y, SMALL.y), (back.z, SMALL.z)):
        assert np.array_equal(axis, written)
    assert np.array_equal(back.values, SMALL.values)

    # a row holds x at one y and z, and the z blocks come last
    rows = [line for line in text.splitlines() if not line.startswith("*")]
    assert rows[:3] == ["3", "4", "2"]
    assert [float(v) for v in rows[6].split()] == list(SMALL.values[:, 0, 0])
    assert [float(v) for v in rows[7].split()] == list(SMALL.values[:, 1, 0])
    assert [float(v) for v in rows[10].split()] == list(SMALL.values[:, 0, 1])


def _edit_row(text, index, edit):
    """text with its index-th line of numbers after the header changed by edit."""
    lines = text.splitlines()
    numbers = [n for n, line in enumerate(lines) if not line.startswith("*")]
    line = numbers[6 + index]
    lines[line] = edit(lines[line])
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("\n3\n", "\n4\n", 1), "for a 4 by 4 by 2 table"),
    (lambda text: text.replace("\n2\n", "\n3\n", 1), "for a 3 by 4 by 3 table"),
    (lambda text: _edit_row(text, 7, lambda line: ""), "7 rows of 3 values for a 3 by 4 by 2"),
    (lambda text: _edit_row(text, 2, lambda line: line.replace("e+00", "e+0x", 1)), "does not parse"),
    (lambda text: _edit_row(text, 5, lambda line: line.rsplit(" ", 1)[0]), "unequal length"),
    (lambda text: _edit_row(text, 0, lambda line: line.replace(" ", " 1.0 ", 1)), "unequal length"),
    (lambda text: text.replace("0.000000000e+00 1.000000000e-01", "1.000000000e-01 0.000000000e+00"), "rise"),
    (lambda text: "* nothing\n", "does not parse"),
])
def test_garbled_text_fails(edit, message):
    with pytest.raises(PlaybackError, match=message):
        read_table3d_text(edit(table3d_text(SMALL, "small")), name="small")


# =============================================================================
# Frames
# =============================================================================

def test_frame_axis_grows_from_two_steps():
    axis = frame_axis3(np.array([0.0, 0.1, 0.3]), points=3, growth=3.0)
    assert axis == pytest.approx([-2.6, -0.8, -0.2, 0.0, 0.1, 0.3, 0.7, 1.9, 5.5], rel=0, abs=1e-12)

    # the default frame of a 10 mV grid reaches past 100 kV on each side
    default = frame_axis3(np.linspace(0.0, 0.7, 71))
    assert len(default) == 71 + 2 * FRAME_POINTS
    assert default[0] < -1e5 and default[-1] > 1e5


def test_frame_holds_every_axis():
    table = Table3D(X, Y, Z, VALUES)
    framed = framed3d(table)
    assert np.array_equal(framed.x, frame_axis3(np.array(X)))
    assert framed.values.shape == (3 + 2 * FRAME_POINTS,) * 3

    x, y, z, expected = _columns(INSIDE + OUTSIDE)
    assert framed.lookup(x, y, z) == pytest.approx(expected, rel=0, abs=LOOKUP_TOLERANCE)
    assert framed.lookup(-3e4, 4e4, 9e4) == pytest.approx(VALUES[0, 2, 2], rel=0, abs=LOOKUP_TOLERANCE)


@pytest.mark.parametrize("extend_axis", [0, 1, 2])
def test_frame_extends_one_axis_with_the_end_slopes(extend_axis):
    table = _current_table(extend_axis)
    framed = framed3d(table, extend_axis=extend_axis)

    def value(x, y, z):
        return float(table.lookup(*_with_z_on(extend_axis, x, y, z)))

    # z goes on straight from each end, x and y are held
    for x, y in ((0.33, 0.12), (0.6, 0.69), (-2.0, 0.4), (0.1, 7.0), (30.0, -30.0)):
        top = (value(x, y, Z[2]) - value(x, y, Z[1])) / (Z[2] - Z[1])
        bottom = (value(x, y, Z[1]) - value(x, y, Z[0])) / (Z[1] - Z[0])
        for z in (0.9, 3.3, 250.0):
            expected = value(x, y, Z[2]) + top * (z - Z[2])
            assert float(framed.lookup(*_with_z_on(extend_axis, x, y, z))) == pytest.approx(expected, rel=1e-9,
                                                                                            abs=1e-9)
        for z in (-0.2, -4.0, -900.0):
            expected = value(x, y, Z[0]) + bottom * (z - Z[0])
            assert float(framed.lookup(*_with_z_on(extend_axis, x, y, z))) == pytest.approx(expected, rel=1e-9,
                                                                                            abs=1e-9)


# uA along z; at the top the slope of the last interval is +4 uA/V in BASES[0],
# and at the bottom +5 uA/V in BASES[1], so that the frame would push a node away
BASES = [pytest.param([3.0, -3.0, -1.0], id="top"), pytest.param([1.0, 3.0, -3.0], id="bottom")]


def _base_table(base):
    grid = np.meshgrid(X, Y, Z, indexing="ij")
    values = np.array(base)[None, None, :] + 0.1 * grid[0] - 0.2 * grid[1]
    return Table3D(X, Y, Z, values, name="pushing")


@pytest.mark.parametrize("base", BASES)
def test_frame_that_pushes_a_node_away_fails(base):
    with pytest.raises(PlaybackError, match="pushing: the value does not pull a node outside the span of z back in"):
        framed3d(_base_table(base), extend_axis=2)


@pytest.mark.parametrize("base", BASES)
def test_least_slope_makes_the_frame_restore(base):
    table = _base_table(base)
    framed = framed3d(table, extend_axis=2, least_slope=1.0)

    # the pushing end leaves at -1 uA/V, the other keeps its own steeper slope
    top = min((base[2] - base[1]) / (Z[2] - Z[1]), -1.0)
    bottom = min((base[1] - base[0]) / (Z[1] - Z[0]), -1.0)
    for x, y in ((0.33, 0.12), (-5.0, 5.0)):
        edge_top = float(table.lookup(x, y, Z[2]))
        edge_bottom = float(table.lookup(x, y, Z[0]))
        assert float(framed.lookup(x, y, 40.0)) == pytest.approx(edge_top + top * (40.0 - Z[2]), rel=1e-9, abs=1e-9)
        assert float(framed.lookup(x, y, -40.0)) == pytest.approx(edge_bottom + bottom * (-40.0 - Z[0]), rel=1e-9,
                                                                  abs=1e-9)


# =============================================================================
# Through ngspice
# =============================================================================

# wrdata writes nine digits unless numdgt is set
DECK = """* table3D read back at single points
Vx x 0 0
Vy y 0 0
Vz z 0 0
Ahand %vd(x 0) %vd(y 0) %vd(z 0) %vd(hand 0) hand
{hand}
Acurrent %vd(x 0) %vd(y 0) %vd(z 0) %vd(current 0) current
{current}
Rhand hand 0 1k
Rcurrent current 0 1k

.control
set num_threads=1
set wr_singlescale
set numdgt=15
set appendwrite
{body}
quit
.endc
.end
"""


def _ngspice(folder, points):
    """ngspice's stdout and its readings [point, (x, y, z, hand, current)] at points."""
    hand = framed3d(Table3D(X, Y, Z, VALUES, name="hand"))
    current = framed3d(_current_table(), extend_axis=2)
    (folder / "hand.tbl").write_text(table3d_text(hand, "hand values in uA"))
    (folder / "current.tbl").write_text(table3d_text(current, "current in uA, extended along z"))

    body = []
    for x, y, z in points:
        body += [f"alter Vy dc={y:.15g}", f"alter Vz dc={z:.15g}", f"dc Vx {x:.15g} {x:.15g} 1",
                 "wrdata readings.txt v(y) v(z) v(hand) v(current)", "destroy all"]
    deck = DECK.format(hand=model_line3d("hand", "hand.tbl"), current=model_line3d("current", "current.tbl"),
                       body="\n".join(body))
    (folder / "deck.cir").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True, timeout=120,
                         env=dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder)))
    assert run.returncode == 0, run.stdout + run.stderr
    readings = np.loadtxt(folder / "readings.txt", ndmin=2)
    assert readings.shape == (len(points), 5)
    return run.stdout, readings, hand, current


@pytest.mark.ngspice
def test_table3d_file_read_through_ngspice(tmp_path):
    # off the grid, in the last interval, and in the frame held or extended
    points = [point[:3] for point in INSIDE] + [
        (0.6, 0.1, 0.5), (0.33, 0.69, 0.79), (1.3, 0.2, 0.1), (0.4, -2.0, 2.5), (0.1, 0.6, -3.0), (0.2, 0.2, 1500.0)]
    stdout, readings, hand, current = _ngspice(tmp_path, points)
    x, y, z = _columns(points)

    assert readings[:, :3] == pytest.approx(np.column_stack([x, y, z]), rel=1e-12, abs=0)
    assert "exceeds table limits" not in stdout
    assert readings[:, 3] == pytest.approx(hand.lookup(x, y, z), rel=0, abs=NGSPICE_TOLERANCE)
    assert readings[:, 4] == pytest.approx(current.lookup(x, y, z), rel=1e-9, abs=NGSPICE_TOLERANCE)
    assert readings[:3, 3] == pytest.approx([point[3] for point in INSIDE], rel=0, abs=NGSPICE_TOLERANCE)
    assert readings[:5, 4] == pytest.approx(_current_table().lookup(x[:5], y[:5], z[:5]), rel=0, abs=NGSPICE_TOLERANCE)


@pytest.mark.ngspice
@pytest.mark.parametrize("axis", [0, 1, 2])
def test_point_beyond_the_frame_is_reported(tmp_path, axis):
    far = frame_axis3(np.array((X, Y, Z)[axis]))[-1] + 1000.0
    point = [0.3, 0.4, 0.5]
    point[axis] = far
    stdout, readings, hand, current = _ngspice(tmp_path, [tuple(point)])

    # table3D names the axis and the input, goes on with the value at the edge,
    # and the message is one that xspice.FAILURES catches
    message = (rf"Instance: ahand\s+Message: {'xyz'[axis]} value {re.escape(f'{far:g}')} exceeds table limits,\n"
               rf"\s+please enlarge range of your table\.")
    assert re.search(message, stdout)
    assert any(failure in stdout for failure in xspice.FAILURES)
    edge = list(point)
    edge[axis] = (hand.x, hand.y, hand.z)[axis][-1]
    assert readings[0, 3] == pytest.approx(float(hand.lookup(*edge)), rel=0, abs=NGSPICE_TOLERANCE)


@pytest.mark.ngspice
@pytest.mark.parametrize("rows_cut", [1, 4])
def test_file_cut_at_a_row_end_stops_the_run(tmp_path, rows_cut):
    # table2D reads such a file silently; table3D must not, because the stack
    # subcircuits carry no guard
    text = table3d_text(framed3d(Table3D(X, Y, Z, VALUES, name="hand")), "hand values in uA")
    lines = text.rstrip("\n").split("\n")
    (tmp_path / "hand.tbl").write_text("\n".join(lines[:-rows_cut]) + "\n")
    deck = ("* cut table3D file\nVx x 0 0.3\nVy y 0 0.4\nVz z 0 0.5\n"
            "Ahand %vd(x 0) %vd(y 0) %vd(z 0) %vd(hand 0) hand\n" + model_line3d("hand", "hand.tbl") +
            "\nRhand hand 0 1k\n.control\nset num_threads=1\nop\nprint v(hand)\nquit\n.endc\n.end\n")
    (tmp_path / "deck.cir").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                         env=dict(os.environ, OMP_NUM_THREADS="1", HOME=str(tmp_path)))
    log = run.stdout + run.stderr
    assert "Not enough" in log
    assert any(failure in log for failure in xspice.FAILURES)
