# -----------------------------------------------------------------------------
# xspice.py    Playback subcircuits of XSPICE table2D sources
# -----------------------------------------------------------------------------

import hashlib
import os
import re
from functools import partial

import numpy as np

from .csm import CHARGES
from .files import write_if_changed
from .ngspice import RunError
from .solver import DIRECTION_START, DIRECTION_VOLTS
from .tables import Table2D, TableError

# table2D prints these for a table it cannot read or a point outside it, and
# otherwise goes on with a zero or a stale output
FAILURES = ("exceeds table limits", "cannot open file", "Not enough", "Too many")

# capacitance nodes carry femtofarads as volts, so that their error is judged
# on the scale of the values and not against vntol
CAP_SCALE = 1e15

# Each slope is the branch current of a unit copy of its node into SLOPE_CAP,
# so that a charge current C dV/dt is a product that Newton differentiates.
# A B source's ddt() enters the Newton matrix with no derivative at all.
SLOPE_CAP = 1e-15

# The direction node holds 2w - 1 of the solver's direction state w, so that
# its operating point, a leak and any rshunt all pull it to w = 0.5. Its
# capacitor is far below the slope copies', so that ngspice's truncation-error
# test, which counts charge, leaves the step to the cell's own nodes.
DIRECTION_CAP  = 1e-18
DIRECTION_LEAK = 1e-21     # S, a time constant of 1000 s

# At DC the leak is DIRECTION_DC instead, because at 1e-21 S the node was a
# singular row of ngspice's matrix and source stepping failed on it. In a
# transient the node keeps 1e-21 S: at 1e-12 S it left +-1 while the input
# was flat, and a settled deck took five times the iterations of the transistor
# cell.
DIRECTION_DC   = 1e-12     # S

# Guards read each table file once more per deck at one point of its last two
# rows and stop the operating point, a DC sweep or a transient with an ngspice
# error when the value differs from the written one, which is what a file cut
# short gives.
GUARD_SHARE     = 0.25     # of a row interval, inside the guarded row
GUARD_ROW_SHARE = 1e-3     # of the table's largest magnitude, least in the guarded row
GUARD_TOLERANCE = 1e-6     # of the table's largest magnitude

# An operating point starts every XSPICE input at 0 V and limits each Newton
# step of it to a quarter of its value or 0.1 V, whichever is larger. A guard's
# inputs therefore take some sixty iterates to reach a point near 70 kV, and the
# guard reads other points of its table on the way. Two mult devices see the
# same inputs under the same limit and hold GUARD_REACH_GAIN times the squared
# distance still to go, and the check opens once both are below
# GUARD_REACH_OPEN. The gain keeps Newton from converging on the iterate where
# the inputs arrive, so the check is evaluated at the point at least once.
GUARD_REACH_GAIN = 1e6     # V per V squared
GUARD_REACH_OPEN = 1e-4    # V, a distance of 10 uV

# Newton's iterates of the operating point leave the measured span by volts,
# and table2D gives them no value there. The files therefore carry a frame of
# FRAME_POINTS points beyond each end of each axis, at steps doubling from two
# grid steps, reaching about 84 kV at a 10 mV grid. A kit BUFx2 behind 40 um of
# wire drove a playback receiver's input to 38 kV in the iterates of ngspice's
# gmin stepping, and a frame of 20 V then left the operating point unsolved. In
# the frame the current goes on straight along Vout with the slope of the last
# interval and is held along Vin, and the charges are held. The project's
# checks fail on any state in the frame.
FRAME_POINTS = 22

TABLE_FILE = re.compile(r'\bfile\s*=\s*"?([^"\s)]+\.(?:tbl|t3d))"?', re.I)


class PlaybackError(Exception):
    pass


# =============================================================================
# Table files
# =============================================================================

def table_text(table, title):
    """ngspice table2D file: x (Vin) across a row, y (Vout) down the rows."""
    lines = [f"* {title}", "* columns (x)", str(len(table.x)), "* rows (y)", str(len(table.y)),
             "* x values", " ".join(f"{v:.9e}" for v in table.x),
             "* y values", " ".join(f"{v:.9e}" for v in table.y),
             "* values, a row for each y"]
    lines += [" ".join(f"{v:.9e}" for v in table.values[:, j]) for j in range(len(table.y))]
    return "\n".join(lines) + "\n"


def read_table_text(text, name="table"):
    """The Table2D of a table2D file, [x, y]; a count that disagrees with the header fails."""
    rows = [line.split() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    try:
        nx, ny = int(rows[0][0]), int(rows[1][0])
        x = np.array(rows[2], dtype=float)
        y = np.array(rows[3], dtype=float)
        lengths = {len(row) for row in rows[4:]}
        if len(rows[0]) != 1 or len(rows[1]) != 1 or len(lengths) > 1:
            raise ValueError("rows of unequal length")
        values = np.array([[float(v) for v in row] for row in rows[4:]])
    except (IndexError, ValueError) as error:
        raise PlaybackError(f"{name}: table file does not parse: {error}") from None
    if len(x) != nx or len(y) != ny or values.shape != (ny, nx):
        raise PlaybackError(f"{name}: table file holds {len(x)} x, {len(y)} y and {values.shape[0]} rows of "
                            f"{values.shape[1] if values.ndim == 2 else 0} values for a {nx} by {ny} table")
    try:
        return Table2D(x, y, values.T, name=name)
    except TableError as error:
        raise PlaybackError(str(error)) from None


def _file_bytes(path, kind):
    try:
        with open(path, "rb") as handle:
            return handle.read()
    except OSError as error:
        raise PlaybackError(f"{kind} {path}: {error.strerror}") from None


def _file_text(data, path, kind):
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise PlaybackError(f"{kind} {path}: byte {error.start} is not UTF-8") from None


def check_table_file(path):
    """Fails with the file named when a table file is missing, unreadable or does not match its header."""
    text = _file_text(_file_bytes(path, "table file"), path, "table file")
    return read_any_table(text, path)


def read_any_table(text, path):
    """A table2D file (.tbl) or a table3D file (.t3d)."""
    if path.endswith(".t3d"):
        from .table3d import read_table3d_text
        return read_table3d_text(text, name=f"table file {path}")
    return read_table_text(text, name=f"table file {path}")


def deck_tables(deck):
    """Table files that the model lines of a deck name, in order."""
    found = []
    for line in deck.splitlines():
        if line.lstrip().startswith("*"):
            continue
        for match in TABLE_FILE.finditer(line):
            if match[1] not in found:
                found.append(match[1])
    return found


def table_check(deck):
    """Check for ngspice.Run: every table file the deck names, read from the run folder."""
    return partial(_check_deck_tables, deck)


def _check_deck_tables(deck, base):
    for file in deck_tables(deck):
        try:
            check_table_file(os.path.normpath(os.path.join(base, file)))
        except PlaybackError as error:
            raise RunError(str(error)) from None


def frame_axis(axis, points=FRAME_POINTS):
    step = axis[1] - axis[0]
    reach = 2.0 * step * (2.0 ** np.arange(1, points + 1) - 1.0)
    return np.concatenate([axis[0] - reach[::-1], axis, axis[-1] + reach])


def framed(table, extend=False):
    """The table with its frame; extend carries the current straight along Vout."""
    x, y = table.x, table.y
    fx, fy = frame_axis(x), frame_axis(y)
    cx, cy = np.clip(fx, x[0], x[-1]), np.clip(fy, y[0], y[-1])
    values = table.lookup(*np.meshgrid(cx, cy, indexing="ij"))
    if extend:
        ends = ((fy < y[0], y[0], y[1]), (fy > y[-1], y[-2], y[-1]))
        for mask, low, high in ends:
            slope = (table.lookup(cx, np.full_like(cx, high)) - table.lookup(cx, np.full_like(cx, low))) / (high - low)
            edge = y[0] if low == y[0] else y[-1]
            values[:, mask] += slope[:, None] * (fy[mask] - edge)[None, :]
        # the cell must pull an output at either end of the span or beyond it back in
        if np.any(values[:, fy <= y[0]] <= 0) or np.any(values[:, fy >= y[-1]] >= 0):
            raise PlaybackError(f"{table.name}: the current does not pull an output outside the span back in")
    return Table2D(fx, fy, values, name=table.name)


# =============================================================================
# Subcircuit
# =============================================================================

def subckt_name(arc):
    name = f"{arc.cell}_csm_{arc.pin}_{arc.out}"
    for pin, value in arc.side:
        name += f"_{pin}{value}"
    return name


def _model_line(name, path, gain=1.0):
    return f'.model {name} table2d (offset=0 gain={gain:g} order=2 verbose=1 file="{path}")'


def subcircuit(model, view, prefix=""):
    """Subcircuit text and its table files {file name: text} for one arc.

    prefix is put before each table file name in the model lines, as ngspice
    will open it from its working folder.
    """
    arc = model.arc
    name = subckt_name(arc)
    pin, out, ground = arc.pin, arc.out, view.ground
    sense = f"%vd({pin} {ground}) %vd({out} {ground})"
    files = {}

    def table_file(table, label, extend=False):
        file = f"{name}_{label}.tbl"
        files[file] = table_text(framed(table, extend), f"{name} {label}: Vin on x, Vout on y")
        return os.path.join(prefix, file) if prefix else file

    terms = {edge: model.terms(edge) for edge in ("rise", "fall")}
    span = model.current.x
    body = [f".subckt {name} {' '.join(view.ports)}",
            "",
            "* output current, driven into the output",
            f"Acurrent {sense} %id({ground} {out}) {name}_I",
            _model_line(f"{name}_I", table_file(terms["rise"]["I"], "I", extend=True))]

    body += ["", "* capacitances in fF, rise and fall tables apart"]
    for edge in ("rise", "fall"):
        for charge in CHARGES:
            label = f"{charge}_{edge}"
            body += [f"A{label} {sense} %vd({label.lower()} {ground}) {name}_{label}",
                     _model_line(f"{name}_{label}", table_file(terms[edge][charge], label), CAP_SCALE)]

    body += ["", f"* slopes: each branch current is -{SLOPE_CAP * CAP_SCALE:g} fF times the slope of its node",
             f"Eslope_in slope_in {ground} {pin} {ground} 1",
             f"Cslope_in slope_in {ground} {SLOPE_CAP:g}",
             f"Eslope_out slope_out {ground} {out} {ground} 1",
             f"Cslope_out slope_out {ground} {SLOPE_CAP:g}"]

    # the slope current is SLOPE_CAP dVin/dt, and DIRECTION_CAP turns it back into volts
    if DIRECTION_START != 0.5:
        raise PlaybackError("the direction node holds 2w - 1 and starts at w = 0.5")
    rate = DIRECTION_CAP / SLOPE_CAP / DIRECTION_VOLTS
    state = f"V(direction,{ground})"
    body += ["", f"* input direction 2w - 1: w moves toward 1 while the input rises and 0 while it falls,",
             f"* by e each {DIRECTION_VOLTS * 1e3:g} mV of input travel",
             f"Bdirection {ground} direction I = {rate:.6g} * (max(0, -i(Eslope_in)) * (1 - {state}) - "
             f"max(0, i(Eslope_in)) * (1 + {state})) - "
             f"(time > 0 ? {DIRECTION_LEAK:g} : {DIRECTION_DC:g}) * {state}",
             f"Cdirection direction {ground} {DIRECTION_CAP:g}"]

    def blend(charge):
        low, high = f"V({charge.lower()}_fall,{ground})", f"V({charge.lower()}_rise,{ground})"
        return f"(0.5 * ((1 + {state}) * {high} + (1 - {state}) * {low}))"

    body += ["", "* charge currents: Cm dVin/dt - Cout dVout/dt into the output,",
             "* Cin dVin/dt - Cmi dVout/dt drawn from the input",
             f"Boutput {ground} {out} I = {blend('Cout')} * i(Eslope_out) - {blend('Cm')} * i(Eslope_in)",
             f"Binput {pin} {ground} I = {blend('Cmi')} * i(Eslope_out) - {blend('Cin')} * i(Eslope_in)",
             f".ends {name}"]

    guards = ["* table guards, one set a deck: a file cut short stops the run with an error",
              "* in the line Bguard_ of its table"]
    for file, text in files.items():
        guards += guard_lines(file, text, os.path.join(prefix, file) if prefix else file)

    head = [f"* {name}: current-source model of {arc.label}",
            "* written by adcurra xspice.py from the cell's DC and charge runs; needs no reset or .nodeset",
            f"* measured span {span[0]:.6g} to {span[-1]:.6g} V on both axes; a state outside it is",
            "* not measured, and the tables carry a frame only so that Newton keeps a value there",
            "* ngspice lowers trtol to 1 for any A device; .options xtrtol=7 restores its default",
            "* table2D reads a file cut at a row end without a message, so the guards below stop the",
            "* operating point, a DC sweep or a transient with an error when one is cut short",
            "* a table edited within its range after writing is read as written, and a guard sees the",
            "* edit only at its own point; xspice.check_header, against the SHA-256 below, and adcurra's",
            "* own runs, against the SHA-256 that the build recorded, find it",
            "* the files, with their rows and SHA-256:"]
    head += file_list(files, 4)
    return "\n".join(head + guards + [""] + body) + "\n", files


def file_list(files, header_rows):
    """Header lines naming each table file with its rows of values and its SHA-256."""
    lines = []
    for file, text in files.items():
        rows = len([line for line in text.splitlines() if line and not line.startswith("*")]) - header_rows
        lines.append(f"*   {file}  {rows} rows  sha256 {hashlib.sha256(text.encode()).hexdigest()}")
    return lines


def model_subcircuit(model, view, prefix=""):
    """Subcircuit of any model kind; the one-state model is written here."""
    if getattr(model, "kind", "one-state") == "one-state":
        return subcircuit(model, view, prefix)
    return model.subcircuit(view, prefix)


def guard_point(table):
    """Where a guard reads a table, the value there, and the table's largest magnitude.

    The point lies on the last row that holds a value of GUARD_ROW_SHARE of the
    largest or more, in that row's largest column, and a quarter interval inside
    where that is the table's edge. A file cut anywhere before the end of that
    row then reads another value. A table of zeros has no point, because no cut
    can change it.
    """
    scale = float(np.abs(table.values).max())
    if scale == 0:
        return None
    rows = np.nonzero(np.abs(table.values).max(axis=0) >= GUARD_ROW_SHARE * scale)[0]
    row = int(rows[-1])
    column = int(np.argmax(np.abs(table.values[:, row])))

    def inside(axis, index):
        if index == 0:
            return axis[0] + GUARD_SHARE * (axis[1] - axis[0])
        if index == len(axis) - 1:
            return axis[-1] - GUARD_SHARE * (axis[-1] - axis[-2])
        return axis[index]

    x = float(f"{inside(table.x, column):.9e}")
    y = float(f"{inside(table.y, row):.9e}")
    return x, y, float(table.lookup(np.array([x]), np.array([y]))[0]), scale


def guard_lines(file, text, path):
    """Top-level lines that read table file path at one point and stop the run on a mismatch."""
    table = read_table_text(text, name=file)
    point = guard_point(table)
    if point is None:
        return [f"* {file} holds only zeros, which no cut can change"]
    x, y, expected, scale = point
    stem = os.path.splitext(file)[0]
    node = f"guard_{stem}"

    # constant B sources, because source stepping scales a V source
    lines = [f"Bpoint_{stem}_x {node}_x 0 V = {x:.9e}",
             f"Bpoint_{stem}_y {node}_y 0 V = {y:.9e}",
             f"Aguard_{stem} %vd({node}_x 0) %vd({node}_y 0) %vd({node} 0) {node}",
             f".model {node} table2d (offset={-expected / scale:.12e} gain={1.0 / scale:.12e} order=2 verbose=1 "
             f'file="{path}")']

    # distance still to go on each axis
    for axis, value in (("x", x), ("y", y)):
        lines += [f"Areach_{stem}_{axis} [%vd({node}_{axis} 0) %vd({node}_{axis} 0)] %vd({node}_reach_{axis} 0) "
                  f"{node}_reach_{axis}",
                  f".model {node}_reach_{axis} mult (in_offset=[{-value:.9e} {-value:.9e}] "
                  f"out_gain={GUARD_REACH_GAIN:g})"]

    reached = " && ".join(f"abs(V({node}_reach_{axis})) < {GUARD_REACH_OPEN:g}" for axis in ("x", "y"))
    lines.append(f"Bguard_{stem} {node}_check 0 V = {reached} ? "
                 f"ln(1 - {1.0 / GUARD_TOLERANCE:g} * abs(V({node}))) : 0")
    return lines


def check_header(path):
    """Every table that a written subcircuit lists, against its row count and digest."""
    folder = os.path.dirname(path)
    text = _file_text(_file_bytes(path, "subcircuit"), path, "subcircuit")
    listed = re.findall(r"^\*\s+(\S+\.(?:tbl|t3d))\s+(\d+) rows\s+sha256 ([0-9a-f]{64})$", text, re.M)
    if not listed:
        raise PlaybackError(f"{path} lists no table files")
    for file, rows, digest in listed:
        table_path = os.path.join(folder, file)
        data = _file_bytes(table_path, "table file")
        table = read_any_table(_file_text(data, table_path, "table file"), table_path)
        count = len(table.y) * (len(table.z) if hasattr(table, "z") else 1)
        if count != int(rows) or hashlib.sha256(data).hexdigest() != digest:
            raise PlaybackError(f"table file {table_path} is not the one {path} was written with")
    return len(listed)


def write(model, view, folder):
    """Subcircuit and tables into folder, the tables named beside it."""
    text, files = model_subcircuit(model, view)
    for file, content in files.items():
        write_if_changed(os.path.join(folder, file), content)
    path = os.path.join(folder, f"{subckt_name(model.arc)}.sub")
    write_if_changed(path, text)
    return path
