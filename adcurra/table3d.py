# -----------------------------------------------------------------------------
# table3d.py    XSPICE table3D files and their frames
# -----------------------------------------------------------------------------

import io

import numpy as np

from .tables import Table3D, TableError
from .xspice import PlaybackError

# Newton's iterates leave the measured span by kilovolts, as for the 2-D files
# of xspice.py, so every axis carries FRAME_POINTS points beyond each end at
# steps growing by FRAME_GROWTH from two grid steps. That reaches 1.1e7 grid
# steps (112 kV at 10 mV) with 24 points added to an axis, where the doubling
# frame of xspice.py adds 44. table3D takes its derivative over the two steps
# around a point, so in the frame it reports 2g / (1 + g) times the true slope
# for a growth g (1.6 at 4, read with verbose=2), and Newton's steps there fall
# short by up to half but do not overshoot.
FRAME_POINTS = 12
FRAME_GROWTH = 4.0


# =============================================================================
# Table files
# =============================================================================

def table3d_text(table, title):
    """ngspice table3D file: x across a row, a row for each y, a block of rows for each z."""
    lines = [f"* {title}",
             "* x count", str(len(table.x)),
             "* y count", str(len(table.y)),
             "* z count", str(len(table.z)),
             "* x values", _row(table.x),
             "* y values", _row(table.y),
             "* z values", _row(table.z)]
    for k, z in enumerate(table.z):
        lines.append(f"* z = {z:.9e}, a row for each y")
        lines.append(_rows(table.values[:, :, k].T))
    return "\n".join(lines) + "\n"


def _row(values):
    return " ".join(f"{v:.9e}" for v in values)


def _rows(values):
    """Rows of a 2-D array as _row writes them, formatted in one pass."""
    text = io.StringIO()
    np.savetxt(text, values, fmt="%.9e", delimiter=" ")
    return text.getvalue().rstrip("\n")


def read_table3d_text(text, name="table"):
    """The Table3D of a table3D file, [x, y, z]; a count that disagrees with the header fails."""
    # table3D takes a line as a comment only when the asterisk is its first character
    rows = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    try:
        if len(rows) < 6 or any(len(row) != 1 for row in rows[:3]):
            raise ValueError("the header is not three counts and three axes")
        nx, ny, nz = (int(row[0]) for row in rows[:3])
        x, y, z = (np.array(row, dtype=float) for row in rows[3:6])
        lengths = sorted({len(row) for row in rows[6:]})
        if len(lengths) > 1:
            raise ValueError(f"rows of unequal length ({', '.join(map(str, lengths))} values)")
        values = np.array(rows[6:], dtype=float)
    except ValueError as error:
        raise PlaybackError(f"{name}: table file does not parse: {error}") from None
    if (len(x), len(y), len(z)) != (nx, ny, nz) or values.shape != (ny * nz, nx):
        raise PlaybackError(f"{name}: table file holds {len(x)} x, {len(y)} y, {len(z)} z and {len(rows) - 6} rows "
                            f"of {lengths[0] if lengths else 0} values for a {nx} by {ny} by {nz} table")
    try:
        return Table3D(x, y, z, values.reshape(nz, ny, nx).transpose(2, 1, 0), name=name)
    except TableError as error:
        raise PlaybackError(str(error)) from None


# table3D reads its value trilinearly and takes the derivatives from an ENO fit
# of the given order. At its default order of 3, ngspice 45 stopped with a
# segmentation fault on a file with three points or fewer on an axis, so the
# order is 2 as in xspice.py. Its AC gain for z is stored on y, which leaves an
# .ac analysis through the device wrong on both inputs.
def model_line3d(name, path, gain=1.0):
    return f'.model {name} table3d (offset=0 gain={gain:g} order=2 verbose=1 file="{path}")'


# =============================================================================
# Frames
# =============================================================================

def frame_axis3(axis, points=FRAME_POINTS, growth=FRAME_GROWTH):
    """The axis with points beyond each end, at steps growing by growth from two end steps."""
    growing = 2.0 * growth ** np.arange(points)
    low = axis[0] - np.cumsum(growing * (axis[1] - axis[0]))
    high = axis[-1] + np.cumsum(growing * (axis[-1] - axis[-2]))
    return np.concatenate([low[::-1], axis, high])


def framed3d(table, extend_axis=None, least_slope=0.0, points=FRAME_POINTS, growth=FRAME_GROWTH):
    """The table with its frame, held outside the span on every axis but extend_axis.

    Along extend_axis the value goes on straight from each end with the slope
    of the last interval. Where least_slope is above zero the slope is made at
    least that restoring, and steep enough that the first frame point already
    pulls back in by least_slope times its distance, even where the face does
    not.
    """
    axes = (table.x, table.y, table.z)
    frames = [frame_axis3(axis, points, growth) for axis in axes]
    held = [np.clip(frame, axis[0], axis[-1]) for frame, axis in zip(frames, axes)]
    values = table.lookup(*np.meshgrid(*held, indexing="ij"))
    if extend_axis is None:
        return Table3D(*frames, values, name=table.name)

    # straight on from each end of the extend axis
    axis, frame = axes[extend_axis], frames[extend_axis]
    below, above = frame < axis[0], frame > axis[-1]
    shape = [1, 1, 1]
    shape[extend_axis] = len(frame)
    for mask, low, high, edge, sign in ((below, axis[0], axis[1], axis[0], 1.0),
                                        (above, axis[-2], axis[-1], axis[-1], -1.0)):
        slope = (_slab(table, held, extend_axis, high) - _slab(table, held, extend_axis, low)) / (high - low)
        if least_slope > 0:
            # steep enough to restore from the first frame point on, whatever the sign at the face
            first = np.min(np.abs(frame[mask] - edge))
            face = _slab(table, held, extend_axis, edge)
            slope = np.minimum(np.minimum(slope, -least_slope), sign * face / first - least_slope)
        values += slope * np.where(mask, frame - edge, 0.0).reshape(shape)

    # the frame must pull a node outside the span back in
    along = np.moveaxis(values, extend_axis, -1)
    if np.any(along[..., below] <= 0) or np.any(along[..., above] >= 0):
        raise PlaybackError(f"{table.name}: the value does not pull a node outside the span of "
                            f"{'xyz'[extend_axis]} back in")
    return Table3D(*frames, values, name=table.name)


def _slab(table, held, extend_axis, value):
    """Values on the held axes with the extend axis at one value, one thick along it."""
    axes = list(held)
    axes[extend_axis] = np.array([value])
    return table.lookup(*np.meshgrid(*axes, indexing="ij"))
