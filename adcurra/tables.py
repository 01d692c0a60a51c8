# -----------------------------------------------------------------------------
# tables.py    Grid tables with bilinear and trilinear lookup
# -----------------------------------------------------------------------------

import numpy as np


class TableError(Exception):
    pass


class Table2D:
    """Values on a rectangular grid, read by bilinear interpolation."""

    def __init__(self, x, y, values, name="table"):
        self.name = name
        self.x = np.asarray(x, dtype=float)
        self.y = np.asarray(y, dtype=float)
        self.values = np.asarray(values, dtype=float)
        if self.x.ndim != 1 or self.y.ndim != 1 or len(self.x) < 2 or len(self.y) < 2:
            raise TableError(f"{name}: each axis needs at least two points")
        if np.any(np.diff(self.x) <= 0) or np.any(np.diff(self.y) <= 0):
            raise TableError(f"{name}: axes must rise strictly")
        if self.values.shape != (len(self.x), len(self.y)):
            raise TableError(f"{name}: values are {self.values.shape}, axes want {(len(self.x), len(self.y))}")
        if not np.all(np.isfinite(self.values)):
            raise TableError(f"{name}: values hold NaN or infinity")
        self._flat = np.ascontiguousarray(self.values).ravel()
        self._axes = (_Axis(self.x), _Axis(self.y))

    def inside(self, xq, yq):
        xq = np.asarray(xq, dtype=float)
        yq = np.asarray(yq, dtype=float)
        return (xq >= self.x[0]) & (xq <= self.x[-1]) & (yq >= self.y[0]) & (yq <= self.y[-1])

    def lookup(self, xq, yq):
        """Values at the query points; points outside are read at the edge."""
        i, tx = self._axes[0].cell(xq)
        j, ty = self._axes[1].cell(yq)
        stride = len(self.y)
        k = i * stride + j
        v00 = self._flat.take(k)
        v10 = self._flat.take(k + stride)
        v01 = self._flat.take(k + 1)
        v11 = self._flat.take(k + stride + 1)
        return v00 + tx * (v10 - v00) + ty * (v01 - v00) + tx * ty * (v11 - v10 - v01 + v00)

    def __call__(self, xq, yq):
        if not np.all(self.inside(xq, yq)):
            raise TableError(f"{self.name}: point outside the table")
        return self.lookup(xq, yq)

    def transposed(self):
        return Table2D(self.y, self.x, self.values.T, name=self.name)


class _Axis:
    """Interval and fraction of query points; evenly spaced axes skip the search."""

    def __init__(self, axis):
        self.axis = axis
        self.low, self.high = axis[0], axis[-1]
        self.last = len(axis) - 2
        steps = np.diff(axis)
        self.even = bool(np.allclose(steps, steps[0], rtol=1e-9, atol=0.0))
        self.scale = 1.0 / steps[0]

    def cell(self, query):
        query = np.minimum(np.maximum(query, self.low), self.high)
        if self.even:
            position = (query - self.low) * self.scale
            index = np.minimum(position.astype(np.intp), self.last)
            return index, position - index
        index = np.minimum(np.searchsorted(self.axis, query, side="right") - 1, self.last)
        low = self.axis[index]
        return index, (query - low) / (self.axis[index + 1] - low)


class TableSet:
    """Several tables on one grid, read together at the same points."""

    def __init__(self, tables):
        first = tables[0]
        for table in tables[1:]:
            if not (np.array_equal(table.x, first.x) and np.array_equal(table.y, first.y)):
                raise TableError(f"{table.name} is not on the grid of {first.name}")
        self.x, self.y = first.x, first.y
        self.names = [t.name for t in tables]
        self._axes = first._axes
        self._stride = len(first.y) - 1

        # bilinear coefficients of every grid cell, [cell, term, table]
        v = np.stack([t.values for t in tables], axis=-1)
        v00, v10, v01, v11 = v[:-1, :-1], v[1:, :-1], v[:-1, 1:], v[1:, 1:]
        terms = np.stack([v00, v10 - v00, v01 - v00, v11 - v10 - v01 + v00], axis=2)
        self._terms = np.ascontiguousarray(terms.reshape(-1, 4, len(tables)))

    def lookup(self, xq, yq):
        """Array [table, point] of bilinear values, edges held outside."""
        i, tx = self._axes[0].cell(xq)
        j, ty = self._axes[1].cell(yq)
        terms = self._terms.take(i * self._stride + j, axis=0)
        tx = tx[:, None]
        ty = ty[:, None]
        return (terms[:, 0] + tx * terms[:, 1] + ty * terms[:, 2] + (tx * ty) * terms[:, 3]).T


class Table3D:
    """Values on a three-axis grid, read by trilinear interpolation."""

    def __init__(self, x, y, z, values, name="table"):
        self.name = name
        self.x = np.asarray(x, dtype=float)
        self.y = np.asarray(y, dtype=float)
        self.z = np.asarray(z, dtype=float)
        self.values = np.asarray(values, dtype=float)
        axes = (self.x, self.y, self.z)
        if any(axis.ndim != 1 or len(axis) < 2 for axis in axes):
            raise TableError(f"{name}: each axis needs at least two points")
        if any(np.any(np.diff(axis) <= 0) for axis in axes):
            raise TableError(f"{name}: axes must rise strictly")
        shape = tuple(len(axis) for axis in axes)
        if self.values.shape != shape:
            raise TableError(f"{name}: values are {self.values.shape}, axes want {shape}")
        if not np.all(np.isfinite(self.values)):
            raise TableError(f"{name}: values hold NaN or infinity")
        self._flat = np.ascontiguousarray(self.values).ravel()
        self._axes = tuple(_Axis(axis) for axis in axes)
        self._corners = _corner_offsets(shape)

    def inside(self, xq, yq, zq):
        inside = True
        for axis, query in zip((self.x, self.y, self.z), (xq, yq, zq)):
            query = np.asarray(query, dtype=float)
            inside = inside & (query >= axis[0]) & (query <= axis[-1])
        return inside

    def lookup(self, xq, yq, zq):
        """Values at the query points; points outside are read at the edge."""
        index, fractions = _cells(self._axes, xq, yq, zq)
        corners = [self._flat.take(index + offset) for offset in self._corners]
        return _trilinear(corners, *fractions)

    def __call__(self, xq, yq, zq):
        if not np.all(self.inside(xq, yq, zq)):
            raise TableError(f"{self.name}: point outside the table")
        return self.lookup(xq, yq, zq)


class TableSet3D:
    """Several three-axis tables on one grid, read together at the same points."""

    def __init__(self, tables):
        first = tables[0]
        for table in tables[1:]:
            if not all(np.array_equal(a, b) for a, b in zip((table.x, table.y, table.z), (first.x, first.y, first.z))):
                raise TableError(f"{table.name} is not on the grid of {first.name}")
        self.x, self.y, self.z = first.x, first.y, first.z
        self.names = [t.name for t in tables]
        self._axes = first._axes
        self._corners = first._corners

        # a row of every table at each grid node, [node, table]
        values = np.stack([t.values for t in tables], axis=-1)
        self._values = np.ascontiguousarray(values.reshape(-1, len(tables)))

    def lookup(self, xq, yq, zq):
        """Array [table, point] of trilinear values, edges held outside."""
        index, fractions = _cells(self._axes, xq, yq, zq)
        index = np.atleast_1d(index)
        corners = [self._values.take(index + offset, axis=0) for offset in self._corners]
        return _trilinear(corners, *(np.atleast_1d(t)[:, None] for t in fractions)).T


def lookup_slopes(table_set, xq, yq, zq):
    """Trilinear values of a TableSet3D and their slopes along y and z, each [table, point].

    The slopes are those of the cell that holds each point, which is what
    Newton's iteration sees of a piecewise-linear table.
    """
    axes = table_set._axes
    (i, tx), (j, ty), (k, tz) = (axis.cell(np.atleast_1d(np.asarray(q, dtype=float)))
                                 for axis, q in zip(axes, (xq, yq, zq)))
    ny, nz = len(axes[1].axis), len(axes[2].axis)
    index = (i * ny + j) * nz + k
    c = [table_set._values.take(index + offset, axis=0).T for offset in table_set._corners]
    width_y = np.diff(axes[1].axis)[j]
    width_z = np.diff(axes[2].axis)[k]

    def mix(a, b, t):
        return a + t * (b - a)

    # corners c[4 dx + 2 dy + dz]
    x00, x01, x10, x11 = (mix(c[n], c[n + 4], tx) for n in (0, 1, 2, 3))
    values = mix(mix(x00, x10, ty), mix(x01, x11, ty), tz)
    slope_y = mix(x10 - x00, x11 - x01, tz) / width_y
    slope_z = mix(x01 - x00, x11 - x10, ty) / width_z
    return values, slope_y, slope_z


def _corner_offsets(shape):
    """Flat offsets of a cell's eight corners, x in the high bit and z in the low."""
    _, ny, nz = shape
    return np.array([dx * ny * nz + dy * nz + dz for dx in (0, 1) for dy in (0, 1) for dz in (0, 1)])


def _cells(axes, xq, yq, zq):
    """Flat index of the cell of each point, and its fractions along x, y and z."""
    (i, tx), (j, ty), (k, tz) = (axis.cell(query) for axis, query in zip(axes, (xq, yq, zq)))
    ny, nz = len(axes[1].axis), len(axes[2].axis)
    return np.asarray((i * ny + j) * nz + k), (np.asarray(tx), np.asarray(ty), np.asarray(tz))


def _trilinear(corners, tx, ty, tz):
    """Eight corner arrays in the order of _corner_offsets, halved along x, then y, then z."""
    faces = [_between(corners[n], corners[n + 4], tx) for n in range(4)]
    edges = [_between(faces[n], faces[n + 2], ty) for n in range(2)]
    return _between(edges[0], edges[1], tz)


def _between(low, high, fraction):
    # in place on the fresh arrays of take, which halves the time of a set
    high -= low
    high *= fraction
    high += low
    return high
