# -----------------------------------------------------------------------------
# test_playback.py    XSPICE table files and playback subcircuits
# -----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from string import Template
from types import SimpleNamespace

import numpy as np
import pytest

from adcurra import csm, ngspice, solver, verify, xspice
from adcurra.logic import Arc
from adcurra.ngspice import Run, RunError
from adcurra.tables import Table2D
from adcurra.waveforms import edges, pulse, ramp

from conftest import case
from shared import THRESHOLDS

CELL = "INVx2_ASAP7_75t_R"

# corners all differ, and the x axis is not evenly spaced
X = np.array([-0.1, 0.0, 0.25, 0.4, 0.8])
Y = np.array([-0.2, 0.1, 0.3, 0.9])
VALUES = np.array([[1.0 + 2.0 * x + 3.0 * y + 5.0 * x * y + 0.7 * x * x for y in Y] for x in X])

# off the grid in both axes, one in each last interval and one in the corner cell
POINTS = [(0.1, 0.2), (0.33, -0.05), (0.7, 0.5), (-0.05, 0.75), (0.79, 0.89)]

TABLE_DECK = """* table2D read back at single points
Vx x 0 0
Vy y 0 0
Atable %vd(x 0) %vd(y 0) %vd(out 0) readback
.model readback table2d (offset=0 gain=1 order=2 verbose=1 file="../run/table.tbl")
Rout out 0 1k

.control
set wr_vecnames
set wr_singlescale
set appendwrite
{body}
quit
.endc
.end
"""


def _table_run(points):
    body = []
    for x, y in points:
        body += [f"alter Vy dc={y:.9g}", f"dc Vx {x:.9g} {x:.9g} 1", "wrdata table.txt v(out)", "destroy all"]
    deck = TABLE_DECK.format(body="\n".join(body))
    return Run("table", deck, {"table.txt": (["v-sweep", "v(out)"], len(points))}, failures=xspice.FAILURES)


def _settings_with_table(tmp_path, text):
    """Settings of a run whose deck names ../run/table.tbl, as the key and the run both read it."""
    settings = ngspice.Settings(cache=str(tmp_path / "cache"), runs=str(tmp_path / "runs"))
    os.makedirs(tmp_path / "runs" / "run", exist_ok=True)
    (tmp_path / "runs" / "run" / "table.tbl").write_text(text)
    return settings


# =============================================================================
# Table files
# =============================================================================

def test_table_text_reads_back():
    table = Table2D(X, Y, VALUES)
    back = xspice.read_table_text(xspice.table_text(table, "test"))
    assert np.array_equal(back.x, X) and np.array_equal(back.y, Y)
    assert np.allclose(back.values, VALUES, rtol=1e-9, atol=0)


@pytest.mark.ngspice
def test_table_read_through_ngspice_off_the_grid(tmp_path):
    table = Table2D(X, Y, VALUES)
    text = xspice.table_text(table, "test")
    settings = _settings_with_table(tmp_path, text)

    result = ngspice.run(_table_run(POINTS), settings)[0]["table.txt"]

    expected = [float(table.lookup(x, y)) for x, y in POINTS]
    assert np.allclose(result["v(out)"], expected, rtol=1e-7, atol=0)
    # a transposed file would read another value at these points
    swapped = Table2D(X, Y, VALUES[::-1, ::-1])
    assert np.abs(result["v(out)"] - [swapped.lookup(x, y) for x, y in POINTS]).max() > 0.1


@pytest.mark.ngspice
@pytest.mark.parametrize("point", [(0.85, 0.2), (0.1, -0.25)])
def test_point_outside_table_fails(tmp_path, point):
    text = xspice.table_text(Table2D(X, Y, VALUES), "test")
    settings = _settings_with_table(tmp_path, text)
    with pytest.raises(RunError, match="exceeds table limits"):
        ngspice.run(_table_run([point]), settings)


@pytest.mark.ngspice
@pytest.mark.parametrize("edit, message", [
    (lambda rows: rows.replace("\n-1.000000000e-01 ", "\n", 1), "Not enough"),
    (lambda rows: rows.replace("\n-2.000000000e-01 ", "\n-2.000000000e-01 0.5 ", 1), "Too many"),
])
def test_garbled_table_file_fails(tmp_path, edit, message):
    text = edit(xspice.table_text(Table2D(X, Y, VALUES), "test"))
    settings = _settings_with_table(tmp_path, text)
    with pytest.raises(RunError, match=message):
        ngspice.run(_table_run(POINTS[:1]), settings)


@pytest.mark.parametrize("message", xspice.FAILURES)
def test_each_table_message_fails_a_log(message):
    with pytest.raises(RunError):
        ngspice.check_log(f"Instance: a.x1.acurrent   Message: {message} here\n", 0, xspice.FAILURES)


@pytest.mark.parametrize("text", [
    "* nothing\n3\n2\n1 2\n1 2\n1 2 3\n1 2 3\n",
    "2\n2\n0 1\n0 1\n1 2\n",
    "2\n2\n0 1\n0 1\n1 2\n3 4\n5 6\n",
    "2\n2\n0 1\n0 1\n1 2\n3\n",
    "2\n2\n0 1\n0 1\n1 2\n3 x\n",
    "2 2\n2\n0 1\n0 1\n1 2\n3 4\n",
    "2\n2\n1 0\n0 1\n1 2\n3 4\n",
    "",
])
def test_garbled_table_text_fails(text):
    with pytest.raises(xspice.PlaybackError):
        xspice.read_table_text(text)


def test_missing_table_file_fails_with_its_name(tmp_path):
    with pytest.raises(xspice.PlaybackError, match=f"table file {tmp_path / 'none.tbl'}"):
        xspice.check_table_file(str(tmp_path / "none.tbl"))


def test_deck_tables_in_order():
    deck = ('* file="skipped.tbl"\n.model a table2d (file="x/a.tbl")\n.model b table2d (verbose=1 file=b.tbl)\n'
            '.model c table2d (file="x/a.tbl")\n.include models.pm\n')
    assert xspice.deck_tables(deck) == ["x/a.tbl", "b.tbl"]


# =============================================================================
# Table frame
# =============================================================================

def test_frame_axis_doubles_from_two_steps():
    axis = np.array([0.0, 0.01, 0.02])
    framed = xspice.frame_axis(axis, points=3)
    assert framed == pytest.approx([-0.14, -0.06, -0.02, 0.0, 0.01, 0.02, 0.04, 0.08, 0.16], rel=0, abs=1e-15)


def test_frame_holds_charges_and_leaves_the_span_alone():
    table = Table2D(X, Y, VALUES)
    framed = xspice.framed(table)
    inside = np.searchsorted(framed.x, X), np.searchsorted(framed.y, Y)
    assert framed.values[np.ix_(*inside)] == pytest.approx(VALUES, rel=0, abs=0)
    # beyond a corner the corner value is held, on both axes
    assert framed.values[0, 0] == VALUES[0, 0] and framed.values[-1, -1] == VALUES[-1, -1]
    assert framed.values[-1, inside[1][2]] == VALUES[-1, 2]


def inverter_current():
    # I = 1 mS (0.5 - Vout) - 0.2 mS Vin, which pulls any output outside the span back in
    vin, vout = np.meshgrid(X, Y, indexing="ij")
    return Table2D(X, Y, 1e-3 * (0.5 - vout) - 0.2e-3 * vin, name="I")


def test_frame_carries_the_current_straight_along_vout():
    framed = xspice.framed(inverter_current(), extend=True)
    vin, vout = np.meshgrid(framed.x, framed.y, indexing="ij")
    held = np.clip(vin, X[0], X[-1])
    assert framed.values == pytest.approx(1e-3 * (0.5 - vout) - 0.2e-3 * held, rel=1e-9, abs=1e-15)


@pytest.mark.parametrize("shift", [+0.95e-3, -0.95e-3])
def test_frame_of_a_current_that_does_not_pull_back_fails(shift):
    # shifted up, the current pushes an output above the span further up; down, below it further down
    table = inverter_current()
    bad = Table2D(table.x, table.y, table.values + shift, name="I")
    with pytest.raises(xspice.PlaybackError, match="does not pull an output outside the span back in"):
        xspice.framed(bad, extend=True)


# =============================================================================
# Playback of the INVx2 model
# =============================================================================

@pytest.fixture(scope="module")
def inverter(inverter_playback):
    cell, _, model, settings, table_dir, _ = inverter_playback
    return cell, model, settings, table_dir


def _play(inverter, waves, load):
    cell, model, settings, table_dir = inverter
    outcomes = solver.solve(model, [solver.Case(w, load) for w in waves])
    cases = [verify.DirectCase(w, load, 2 * o.window) for w, o in zip(waves, outcomes)]
    result = ngspice.run(verify.playback_run(cell.setup, model, cases, table_dir), settings)[0]
    return outcomes, [result[f"tran{k}.txt"] for k in range(len(waves))]


@pytest.mark.ngspice
def test_playback_past_both_rails_stays_inside_tables(inverter):
    cell, model, _, _ = inverter
    vdd = cell.setup.vdd
    waves = [ramp(5e-12, vdd, True), ramp(5e-12, vdd, False)]

    _, (rise, fall) = _play(inverter, waves, min(cell.view.loads))

    # the Miller kick drives the output past each rail before it switches
    assert rise["v(n_y)"].max() > vdd + 0.01
    assert fall["v(n_y)"].min() < -0.01
    span = model.terms("rise")["I"].y
    for trace in (rise, fall):
        assert span[0] < trace["v(n_y)"].min() and trace["v(n_y)"].max() < span[-1]


@pytest.mark.ngspice
def test_input_leaving_the_span_is_named(inverter):
    # the frame keeps ngspice going past the measured span; the project's check names the node
    cell, model, settings, table_dir = inverter
    vdd = cell.setup.vdd
    wave = ramp(20e-12, 1.3 * vdd, True)
    case = verify.DirectCase(wave, min(cell.view.loads), 100e-12)
    trace = ngspice.run(verify.playback_run(cell.setup, model, [case], table_dir), settings)[0]["tran0.txt"]
    found = verify.outside_span(model, trace, ("v(n_a)", "v(n_y)"))
    assert found.startswith("playback v(n_a) at 0.84") and "leaves the measured span" in found
    assert verify.outside_span(model, trace, ("v(n_y)",)) == ""


@pytest.mark.ngspice
def test_solver_against_playback_on_a_ramp(inverter):
    cell, model, _, _ = inverter
    vdd = cell.setup.vdd
    waves = [ramp(40e-12, vdd, True), ramp(40e-12, vdd, False)]

    outcomes, traces = _play(inverter, waves, 5.76e-15)

    for wave, outcome, trace, rising in zip(waves, outcomes, traces, (True, False)):
        (model_delay, model_slew), = edges(outcome.t, outcome.vin, outcome.vout, vdd, THRESHOLDS, rising, not rising)
        (delay, slew), = edges(trace["time"], trace["v(n_a)"], trace["v(n_y)"], vdd, THRESHOLDS, rising, not rising)
        assert model_delay == pytest.approx(delay, rel=0.005, abs=0)
        assert model_slew == pytest.approx(slew, rel=0.005, abs=0)


@pytest.mark.ngspice
def test_solver_against_playback_on_a_turning_pulse(inverter):
    # the return edge starts 25 ps after the ramp ends, while the output still settles
    cell, model, _, _ = inverter
    vdd = cell.setup.vdd
    wave = pulse(20e-12, 25e-12, vdd, True)

    (outcome,), (trace,) = _play(inverter, [wave], 5.76e-15)

    solved = edges(outcome.t, outcome.vin, outcome.vout, vdd, THRESHOLDS, True, False)
    played = edges(trace["time"], trace["v(n_a)"], trace["v(n_y)"], vdd, THRESHOLDS, True, False)
    assert len(solved) == len(played) == 2
    for (model_delay, model_slew), (delay, slew) in zip(solved, played):
        assert model_delay == pytest.approx(delay, rel=0.005, abs=0)
        assert model_slew == pytest.approx(slew, rel=0.005, abs=0)


def _fall_charges_scaled(model, scale):
    """A copy of the model whose fall charge tables are scale times the rise ones."""
    fall = {name: Table2D(table.x, table.y, scale * table.values, name=f"{name} fall")
            for name, table in model.charges["rise"].items()}
    return csm.ArcModel(arc=model.arc, vdd=model.vdd, current=model.current,
                        charges={"rise": model.charges["rise"], "fall": fall}, signal=model.signal)


def _play_skewed(inverter, folder, waves, load=5.76e-15):
    """Solver outcomes and playback traces of a copy of the model whose fall tables are twice the rise ones."""
    cell, model, settings, _ = inverter
    skewed = _fall_charges_scaled(model, 2.0)
    xspice.write(skewed, cell.view, str(folder))
    table_dir = os.path.relpath(folder, os.path.join(settings.runs, "run"))
    outcomes = solver.solve(skewed, [solver.Case(w, load) for w in waves])
    cases = [verify.DirectCase(w, load, 2 * o.window) for w, o in zip(waves, outcomes)]
    result = ngspice.run(verify.playback_run(cell.setup, skewed, cases, table_dir), settings)[0]
    return outcomes, [result[f"tran{k}.txt"] for k in range(len(waves))]


@pytest.mark.ngspice
def test_playback_takes_the_rise_tables_for_a_rising_input(inverter, tmp_path):
    # Fall tables twice the rise ones move the delay of the R inverter by about
    # 6 % where the direction blend picks the wrong side.
    vdd = inverter[0].setup.vdd
    outcomes, traces = _play_skewed(inverter, tmp_path, [ramp(40e-12, vdd, True), ramp(40e-12, vdd, False)])

    for outcome, trace, rising in zip(outcomes, traces, (True, False)):
        (model_delay, _), = edges(outcome.t, outcome.vin, outcome.vout, vdd, THRESHOLDS, rising, not rising)
        (delay, _), = edges(trace["time"], trace["v(n_a)"], trace["v(n_y)"], vdd, THRESHOLDS, rising, not rising)
        assert model_delay == pytest.approx(delay, rel=0.005, abs=0)


@pytest.mark.ngspice
def test_written_subcircuit_blends_rise_tables_on_the_rising_side(inverter, tmp_path):
    # the direction node reads +1 for a rising input, so (1 + V(direction)) weights the rise tables
    cell, model, _, _ = inverter
    path = xspice.write(model, cell.view, str(tmp_path))
    with open(path) as handle:
        text = handle.read()

    state = f"V(direction,{cell.view.ground})"
    for charge in csm.CHARGES:
        rise = f"V({charge.lower()}_rise,{cell.view.ground})"
        fall = f"V({charge.lower()}_fall,{cell.view.ground})"
        assert f"(0.5 * ((1 + {state}) * {rise} + (1 - {state}) * {fall}))" in text


@pytest.mark.ngspice
def test_direction_node_follows_the_solver_state_on_a_turning_pulse(inverter, tmp_path):
    # With fall tables twice the rise ones a wrong rate of the direction node moved
    # a delay by 0.12 % at most, inside the delay check, so the node itself is held
    # to the solver's state on the played input. A rate ten times too fast turns the
    # state in 5 mV of travel, where the solver's takes 50 mV.
    vdd = inverter[0].setup.vdd
    (outcome,), (trace,) = _play_skewed(inverter, tmp_path, [pulse(20e-12, 25e-12, vdd, True)])

    state = 2.0 * solver.directions(trace["v(n_a)"])[0] - 1.0
    assert np.abs(trace[verify.DIRECTION_TRACE] - state).max() < 0.02
    # the state went all the way over on both edges
    assert trace[verify.DIRECTION_TRACE].max() > 0.99 and trace[verify.DIRECTION_TRACE][-1] < -0.99
    solved = edges(outcome.t, outcome.vin, outcome.vout, vdd, THRESHOLDS, True, False)
    played = edges(trace["time"], trace["v(n_a)"], trace["v(n_y)"], vdd, THRESHOLDS, True, False)
    for (model_delay, _), (delay, _) in zip(solved, played):
        assert model_delay == pytest.approx(delay, rel=0.005, abs=0)


@pytest.mark.ngspice
def test_direction_node_holds_while_the_input_is_flat(inverter):
    # The node's 1e-21 S leak moves it by 2e-12 in 2 ns; the 1e-12 S that it has at
    # DC would move it by 2e-3, and the solver's state does not move at all.
    cell, model, settings, table_dir = inverter
    wave = ramp(20e-12, cell.setup.vdd, True)
    case = verify.DirectCase(wave, 5.76e-15, 2e-9)
    trace = ngspice.run(verify.playback_run(cell.setup, model, [case], table_dir), settings)[0]["tran0.txt"]
    held = trace[verify.DIRECTION_TRACE][trace["time"] > 100e-12]
    assert held.min() > 0.99 and held.max() - held.min() < 1e-5


# drivers in front of a playback receiver: the kit's BUFx2 through the signal wire
RECEIVER_WIRE   = 40.0      # um
RECEIVER_SPLITS = 10



def _receiver_run(kit, inverter_playback, folder, flavour, rising, transistor, length=RECEIVER_WIRE):
    """Log, exit status, delay and time points of a user's deck with default options: the kit's BUFx2
    of the flavour drives signal wire into the INVx2_R receiver, played back or of the kit."""
    from adcurra import netlist
    cell, arc, _, _, _, tables = inverter_playback
    shutil.copytree(tables, folder)
    driver = f"BUFx2_ASAP7_75t_{flavour}"
    (folder / f"{driver}.sp").write_text(netlist.adapt(kit.netlist(flavour), driver, flavour))
    wire = kit.wire_rc(flavour)
    resistance = wire.resistance * length / RECEIVER_SPLITS
    capacitance = wire.capacitance * length / RECEIVER_SPLITS
    nodes = ["w0"] + [f"w{k}" for k in range(1, RECEIVER_SPLITS)] + ["a"]
    lines = [line for k in range(RECEIVER_SPLITS) for line in
             (f"Rw{k} {nodes[k]} {nodes[k + 1]} {resistance:.6g}", f"Cw{k} {nodes[k + 1]} 0 {capacitance:.6g}")]
    name = xspice.subckt_name(arc)
    receiver = folder / (f"{name}.sub" if not transistor else "receiver.sp")
    if transistor:
        receiver.write_text((tables.parent / "netlists" / f"{cell.name}.sp").read_text())
    ports = {cell.view.ground: "0", cell.view.supply: "vdd", arc.pin: "a", arc.out: "y"}
    vdd = cell.setup.vdd
    with open(case("user_receiver.sp")) as handle:
        deck = Template(handle.read()).substitute(
            receiver=cell.name if transistor else name, driver=driver, length=f"{length:g}",
            models=kit.models, driver_file=f"{driver}.sp", receiver_file=receiver.name, vdd=vdd,
            start=0.0 if rising else vdd, end=vdd if rising else 0.0, wire="\n".join(lines),
            ports=" ".join(ports[p] for p in cell.view.ports) + " " + (cell.name if transistor else name),
            load="2f", osdi=kit.osdi, half=vdd / 2)
    (folder / "run.sp").write_text(deck)
    found = ngspice.simulator_install()
    process = subprocess.run([found.binary, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                             errors="replace",
                             env=ngspice.run_environment(str(folder), found.spinit), timeout=300)
    log = process.stdout + process.stderr
    delay = re.search(r"^delay\s+=\s+(\S+)", log, re.M)
    points = re.search(r"^Transient timepoints\s+=\s+(\d+)", log, re.M)
    return log, process.returncode, float(delay[1]) if delay else None, int(points[1]) if points else None


# seen in a user's deck before the frame reached past Newton's iterates and the
# direction node had a conductance at DC
OPERATING_POINT_FAILURES = ("gmin stepping failed", "source stepping failed", "Transient op", "singular matrix",
                            "exceeds table limits", "rror", "aborted")


@pytest.mark.ngspice
@pytest.mark.parametrize("flavour", ["L", "R"])
@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_receiver_behind_a_kit_driver_and_wire_finds_its_operating_point(kit, inverter_playback, tmp_path,
                                                                          flavour, rising):
    log, returncode, delay, _ = _receiver_run(kit, inverter_playback, tmp_path / "playback", flavour, rising, False)
    assert returncode == 0 and not [text for text in OPERATING_POINT_FAILURES if text in log]
    assert delay is not None and delay > 0


@pytest.mark.ngspice
@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_receiver_behind_a_kit_driver_and_wire_against_the_transistor_cell(kit, inverter_playback, tmp_path,
                                                                           rising):
    # BUFx2_R, whose net the transistor receiver solves at ngspice's defaults; behind
    # BUFx2_L its rising case found no operating point within 600 s
    _, _, played, _ = _receiver_run(kit, inverter_playback, tmp_path / "playback", "R", rising, False)
    log, returncode, direct, _ = _receiver_run(kit, inverter_playback, tmp_path / "transistor", "R", rising, True)
    assert returncode == 0 and direct is not None, log[-2000:]
    assert played == pytest.approx(direct, rel=0.05, abs=2e-12)


# time points of the playback over the transistor cell's in the same settled deck
RECEIVER_POINTS_RATIO = 1.5


@pytest.mark.ngspice
def test_receiver_behind_a_kit_driver_and_short_wire_takes_about_the_transistor_steps(kit, inverter_playback,
                                                                                       tmp_path):
    # BUFx2_R through 10 um, receiver input falling: the playback took 5051 time points
    # against 4676 for the transistor cell, and 13315 with a leak of 1e-12 S in a transient
    _, _, _, played = _receiver_run(kit, inverter_playback, tmp_path / "playback", "R", False, False, length=10.0)
    _, _, _, direct = _receiver_run(kit, inverter_playback, tmp_path / "transistor", "R", False, True, length=10.0)
    assert played is not None and direct is not None
    assert played <= RECEIVER_POINTS_RATIO * direct


# =============================================================================
# Table guards
# =============================================================================

def test_guard_reads_the_last_row_of_weight():
    # the last row (y = 0.9) is largest at x = 0.8, the table's edge, so the point moves a quarter inward
    x, y, expected, scale = xspice.guard_point(Table2D(X, Y, VALUES))
    assert x == pytest.approx(0.8 - 0.25 * 0.4, rel=0, abs=1e-12)
    assert y == pytest.approx(0.9 - 0.25 * 0.6, rel=0, abs=1e-12)
    assert expected == pytest.approx(float(Table2D(X, Y, VALUES).lookup(np.array([x]), np.array([y]))[0]),
                                     rel=1e-12, abs=0)
    assert scale == pytest.approx(np.abs(VALUES).max(), rel=1e-12, abs=0)


def test_guard_skips_rows_of_zeros_at_the_end():
    # rows past y = 0.1 are below 1e-3 of the largest value, so the guard reads the row at 0.1,
    # 1.3 + 2.5 x + 0.7 x^2, largest at the table's edge x = 0.8 and read a quarter interval inward
    values = VALUES.copy()
    values[:, 2:] = 1e-4 * np.sign(values[:, 2:])
    x, y, _, _ = xspice.guard_point(Table2D(X, Y, values))
    assert y == pytest.approx(0.1, rel=0, abs=1e-12)
    assert x == pytest.approx(0.7, rel=0, abs=1e-12)


def test_guard_of_a_table_of_zeros_is_a_comment():
    table = Table2D(X, Y, np.zeros_like(VALUES))
    assert xspice.guard_point(table) is None
    lines = xspice.guard_lines("t.tbl", xspice.table_text(table, "zeros"), "t.tbl")
    assert lines == ["* t.tbl holds only zeros, which no cut can change"]


# noopiter goes straight to gmin stepping, and gminsteps=0 then on to source stepping
STEPPING = ["", "noopiter", "noopiter gminsteps=0"]
ANALYSES = {"op": ".op", "dc": ".dc Vin 0 0.7 0.35\n.print dc v(y)"}

# v(y) as batch ngspice prints it, at the operating point or the sweep's first row
FIGURES = {"op": r"^\s*y\s+(\S+)\s*$", "dc": r"^0\s+\S+\s+(\S+)\s*$"}


def _user_deck(inverter_playback, folder, analysis, options, cut):
    """Log and exit status of a user's deck that drives a copy of the INVx2 playback through 5 kOhm."""
    cell, arc, _, _, _, tables = inverter_playback
    name = xspice.subckt_name(arc)
    shutil.copytree(tables, folder)
    if cut:
        current = folder / f"{name}_I.tbl"
        current.write_text("".join(current.read_text().splitlines(keepends=True)[:70]))
    nodes = {cell.view.ground: "0", cell.view.supply: "vdd", arc.pin: "a", arc.out: "y"}
    (folder / "run.sp").write_text(
        f"* user deck\n.include {name}.sub\nVdd vdd 0 {cell.setup.vdd}\nVin source 0 0\nRsource source a 5k\n"
        f"X1 {' '.join(nodes[port] for port in cell.view.ports)} {name}\nCload y 0 2f\n"
        f".options xtrtol=7 {options}\n{ANALYSES[analysis]}\n.end\n")
    found = ngspice.simulator_install()
    process = subprocess.run([found.binary, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                             errors="replace",
                             env=ngspice.run_environment(str(folder), found.spinit))
    return process.stdout + process.stderr, process.returncode


@pytest.mark.ngspice
@pytest.mark.parametrize("options", STEPPING)
@pytest.mark.parametrize("analysis", ANALYSES)
def test_guard_stops_a_cut_table_outside_a_transient(inverter_playback, tmp_path, analysis, options):
    # head -n 70 leaves 60 of the 143 rows of the I table; with 119 rows and no guard the output sat at 0.36 V
    name = xspice.subckt_name(inverter_playback[1]).lower()
    log, returncode = _user_deck(inverter_playback, tmp_path / "tables", analysis, options, cut=True)
    assert "out of range for ln" in log and f"in line bguard_{name}_i\n" in log
    assert returncode != 0 and not re.search(FIGURES[analysis], log, re.M)


@pytest.mark.ngspice
@pytest.mark.parametrize("options", STEPPING)
@pytest.mark.parametrize("analysis", ANALYSES)
def test_guard_of_intact_tables_is_quiet_outside_a_transient(inverter_playback, tmp_path, analysis, options):
    vdd = inverter_playback[0].setup.vdd
    log, returncode = _user_deck(inverter_playback, tmp_path / "tables", analysis, options, cut=False)
    ngspice.check_log(log, returncode, xspice.FAILURES)
    found = re.search(FIGURES[analysis], log, re.M)
    assert float(found[1]) == pytest.approx(vdd, rel=0, abs=1e-3)


def test_written_header_states_what_the_guards_cover(inverter_playback):
    _, arc, _, _, _, tables = inverter_playback
    lines = (tables / f"{xspice.subckt_name(arc)}.sub").read_text().splitlines()
    head = " ".join(line[2:] for line in lines if line.startswith("* "))
    assert "the guards below stop the operating point, a DC sweep or a transient with an error" in head
    assert ("a table edited within its range after writing is read as written, and a guard sees the edit "
            "only at its own point") in head


@pytest.mark.ngspice
@pytest.mark.parametrize("cut", [None, 1, 3])
def test_guard_through_ngspice(tmp_path, cut):
    # a file cut after `cut` data rows stops the transient in the guard's line; the whole file runs quiet
    text = xspice.table_text(Table2D(X, Y, VALUES), "test")
    lines = text.splitlines()
    if cut is not None:
        data = [k for k, line in enumerate(lines) if line and not line.startswith("*")][4:]
        text = "\n".join(lines[: data[cut - 1] + 1]) + "\n"
    (tmp_path / "t.tbl").write_text(text)
    guard = xspice.guard_lines("t.tbl", xspice.table_text(Table2D(X, Y, VALUES), "test"), str(tmp_path / "t.tbl"))
    deck = "* guard\n" + "\n".join(guard) + "\nR1 a 0 1k\nV1 a 0 1\n.control\ntran 1p 10p\nquit\n.endc\n.end\n"
    (tmp_path / "run.sp").write_text(deck)
    found = ngspice.simulator_install()
    process = subprocess.run([found.binary, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                             errors="replace",
                             env=ngspice.run_environment(str(tmp_path), found.spinit))
    log = process.stdout + process.stderr
    if cut is None:
        ngspice.check_log(log, process.returncode, xspice.FAILURES)
    else:
        assert "out of range for ln" in log and "in line bguard_t" in log and "aborted" in log


# A last row just over 1e-3 of the largest magnitude is guarded, a quarter
# interval inside the edge. Just under it, the guard moves up to the row at 0.3.
@pytest.mark.parametrize("share, row", [(1.001e-3, 0.9 - 0.25 * 0.6), (0.999e-3, 0.3)])
def test_guard_row_at_its_share_of_the_largest(share, row):
    values = VALUES.copy()
    scale = np.abs(values[:, :3]).max()
    values[:, 3] *= share * scale / np.abs(values[:, 3]).max()

    x, y, _, found = xspice.guard_point(Table2D(X, Y, values))

    assert found == pytest.approx(scale, rel=1e-12, abs=0)
    assert y == pytest.approx(row, rel=0, abs=1e-12)
    assert x == pytest.approx(0.7, rel=0, abs=1e-12)


# =============================================================================
# Subcircuit header
# =============================================================================

def _written(tmp_path):
    """Subcircuit of a synthetic inverter model and its tables, written into tmp_path."""
    charges = {edge: {name: Table2D(X, Y, 1e-15 * VALUES, name=f"{name} {edge}") for name in csm.CHARGES}
               for edge in ("rise", "fall")}
    model = csm.ArcModel(arc=Arc(CELL, "A", "Y"), vdd=0.7, current=inverter_current(), charges=charges, signal=1e3)
    view = SimpleNamespace(ports=["A", "VDD", "VSS", "Y"], ground="VSS")
    return xspice.write(model, view, str(tmp_path))


def _rewrite(path, change):
    with open(path) as handle:
        text = handle.read()
    changed = change(text)
    assert changed != text
    with open(path, "w") as handle:
        handle.write(changed)


def _nudge_last_value(text):
    lines = text.splitlines()
    words = lines[-1].split()
    words[0] = f"{float(words[0]) * 1.001:.9e}"
    return "\n".join(lines[:-1] + [" ".join(words)]) + "\n"


def test_header_of_intact_tables_passes(tmp_path):
    assert xspice.check_header(_written(tmp_path)) == 1 + 2 * len(csm.CHARGES)


def test_table_edited_in_value_fails_the_header(tmp_path):
    # the row count stays, so only the digest tells
    path = _written(tmp_path)
    table = os.path.splitext(path)[0] + "_I.tbl"
    rows = len(xspice.check_table_file(table).y)
    _rewrite(table, _nudge_last_value)
    assert len(xspice.check_table_file(table).y) == rows
    with pytest.raises(xspice.PlaybackError, match=re.escape(table)):
        xspice.check_header(path)


def test_header_row_count_of_an_intact_table_fails(tmp_path):
    path = _written(tmp_path)
    file = os.path.basename(os.path.splitext(path)[0]) + "_I.tbl"
    _rewrite(path, lambda text: re.sub(rf"({re.escape(file)}\s+)(\d+)( rows)",
                                       lambda found: f"{found[1]}{int(found[2]) + 1}{found[3]}", text, count=1))
    with pytest.raises(xspice.PlaybackError, match=re.escape(file)):
        xspice.check_header(path)


def test_header_that_lists_no_tables_fails(tmp_path):
    path = _written(tmp_path)
    _rewrite(path, lambda text: "".join(line for line in text.splitlines(keepends=True)
                                        if not re.search(r"\.tbl\s+\d+ rows", line)))
    with pytest.raises(xspice.PlaybackError, match=re.escape(path)):
        xspice.check_header(path)


@pytest.mark.parametrize("name, message", [
    ("playback_absent.sub",        "subcircuit {path}: No such file or directory"),
    ("playback_latin1.sub",        "subcircuit {path}: byte 75 is not UTF-8"),
    ("playback_missing_table.sub", "table file {folder}/playback_missing_I.tbl: No such file or directory"),
])
def test_header_check_of_an_unreadable_file_fails_in_one_line(name, message):
    path = case(name)
    with pytest.raises(xspice.PlaybackError) as failure:
        xspice.check_header(path)
    assert str(failure.value) == message.format(path=path, folder=os.path.dirname(path))
    assert failure.value.__context__ is None or failure.value.__suppress_context__


def test_header_check_of_a_folder_fails_in_one_line(tmp_path):
    path = tmp_path / f"{CELL}_csm_A_Y.sub"
    path.mkdir()
    with pytest.raises(xspice.PlaybackError) as failure:
        xspice.check_header(str(path))
    assert str(failure.value) == f"subcircuit {path}: Is a directory"
