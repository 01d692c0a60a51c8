# -----------------------------------------------------------------------------
# xspice.py    Playback subcircuits of XSPICE table2D sources
# -----------------------------------------------------------------------------

import os

import numpy as np

from .csm import CHARGES
from .files import write_if_changed
from .tables import Table2D

# table2D prints these for a table it cannot read or a point outside it, and
# otherwise goes on with a zero or a stale output
FAILURES = ("exceeds table limits", "cannot open file", "Not enough", "Too many")

# capacitance nodes carry femtofarads as volts, so that their error is judged
# on the scale of the values and not against vntol
CAP_SCALE = 1e15

# direction of the input: the state node relaxes to 1 while the input rises
# and to 0 while it falls, with this time constant, and holds while it is flat
DIRECTION_TAU   = 0.05e-12
DIRECTION_SLOPE = 1e6          # V/s, input slope taken as fully moving
DIRECTION_CAP   = 1e-12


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
    """The Table2D of a table2D file, [x, y]."""
    rows = [line.split() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]
    try:
        nx, ny = int(rows[0][0]), int(rows[1][0])
        x = np.array(rows[2], dtype=float)
        y = np.array(rows[3], dtype=float)
        values = np.array([[float(v) for v in row] for row in rows[4:]])
    except (IndexError, ValueError) as error:
        raise PlaybackError(f"{name}: table file does not parse: {error}") from None
    if len(x) != nx or len(y) != ny or values.shape != (ny, nx):
        raise PlaybackError(f"{name}: table file holds {len(x)} x, {len(y)} y and {values.shape} values "
                            f"for a {nx} by {ny} table")
    return Table2D(x, y, values.T, name=name)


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

    def table_file(table, label):
        file = f"{name}_{label}.tbl"
        files[file] = table_text(table, f"{name} {label}: Vin on x, Vout on y")
        return os.path.join(prefix, file) if prefix else file

    terms = {edge: model.terms(edge) for edge in ("rise", "fall")}
    lines = [f"* {name}: current-source model of {arc.label}",
             "* written by adcurra xspice.py from the cell's DC and charge runs",
             "* start each analysis with reset, because ddt() keeps its state from the last,",
             "* and set a .nodeset of the output near VDD/2 for the operating point",
             f".subckt {name} {' '.join(view.ports)}",
             "",
             "* output current, driven into the output",
             f"Acurrent {sense} %id({ground} {out}) {name}_I",
             _model_line(f"{name}_I", table_file(terms["rise"]["I"], "I"))]

    lines += ["", "* capacitances in fF, rise and fall tables apart"]
    for edge in ("rise", "fall"):
        for charge in CHARGES:
            label = f"{charge}_{edge}"
            lines += [f"A{label} {sense} %vd({label.lower()} {ground}) {name}_{label}",
                      _model_line(f"{name}_{label}", table_file(terms[edge][charge], label), CAP_SCALE)]

    slope = f"ddt(V({pin},{ground}))"
    rate = DIRECTION_CAP / DIRECTION_TAU
    lines += ["", "* input direction: 1 after a rise, 0 after a fall, held while flat",
              f"Bdirection {ground} direction I = {rate:.6g} * ("
              f"max(0, min(1, {slope} / {DIRECTION_SLOPE:g})) * (1 - V(direction,{ground})) - "
              f"max(0, min(1, -{slope} / {DIRECTION_SLOPE:g})) * V(direction,{ground}))",
              f"Cdirection direction {ground} {DIRECTION_CAP:g}",
              f"Rdirection direction {ground} 1e15"]

    def blend(charge):
        return (f"(V(direction,{ground}) * V({charge.lower()}_rise,{ground}) + "
                f"(1 - V(direction,{ground})) * V({charge.lower()}_fall,{ground}))")

    scale = f"{1.0 / CAP_SCALE:g}"
    lines += ["", "* charge currents: Cm dVin/dt - Cout dVout/dt into the output,",
              "* Cin dVin/dt - Cmi dVout/dt drawn from the input",
              f"Boutput {ground} {out} I = {scale} * ({blend('Cm')} * {slope} - "
              f"{blend('Cout')} * ddt(V({out},{ground})))",
              f"Binput {pin} {ground} I = {scale} * ({blend('Cin')} * {slope} - "
              f"{blend('Cmi')} * ddt(V({out},{ground})))",
              f".ends {name}"]
    return "\n".join(lines) + "\n", files


def write(model, view, folder):
    """Subcircuit and tables into folder, the tables named beside it."""
    text, files = subcircuit(model, view)
    for file, content in files.items():
        write_if_changed(os.path.join(folder, file), content)
    path = os.path.join(folder, f"{subckt_name(model.arc)}.sub")
    write_if_changed(path, text)
    return path

