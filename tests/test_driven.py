# -----------------------------------------------------------------------------
# test_driven.py    Playback under real drivers, wires and chains
# -----------------------------------------------------------------------------

import os
import shutil
import subprocess

import numpy as np
import pytest

from adcurra import bench, ngspice, verify, xspice
from adcurra.ngspice import RunError
from adcurra.waveforms import edges, ramp
from adcurra.verify import Network, VerifyError

from shared import THRESHOLDS, within

CELL  = "INVx2_ASAP7_75t_R"
PS    = 1e-12
FF    = 1e-15
HERE  = os.path.dirname(os.path.abspath(__file__))
ROOT  = os.path.dirname(HERE)


@pytest.fixture(scope="module")
def inverter(inverter_playback):
    return inverter_playback


def _both(inverter, cases):
    """Direct and playback traces of the same cases, one session each."""
    cell, arc, model, settings, table_dir, _ = inverter
    direct = ngspice.run(verify.direct_run(cell.setup, arc, cases), settings)[0]
    played = ngspice.run(verify.playback_run(cell.setup, model, cases, table_dir), settings)[0]
    return [direct[f"tran{k}.txt"] for k in range(len(cases))], [played[f"tran{k}.txt"] for k in range(len(cases))]


def _figures(trace, rising, source="v(n_src)"):
    return edges(trace["time"], trace[source], trace["v(n_y)"], 0.7, THRESHOLDS, rising, not rising)


# =============================================================================
# Networks
# =============================================================================

@pytest.mark.parametrize("kind, resistance, capacitance, segments", [
    ("ideal", 1.0, 0.0, 0),
    ("resistor", 0.0, 0.0, 0),
    ("resistor", 100.0, 1 * FF, 0),
    ("wire", 100.0, 0.0, 10),
    ("wire", 100.0, 1 * FF, 0),
    ("cable", 100.0, 1 * FF, 10),
])
def test_network_of_wrong_shape_fails(kind, resistance, capacitance, segments):
    with pytest.raises(VerifyError):
        Network(kind, resistance, capacitance, segments)


def test_wire_segments_add_up():
    wire = Network("wire", 4000.0, 20 * FF, 4, 100.0)
    alters = wire.alters()
    assert alters[0] == "alter Rw1 1.000000e+03" and alters[1] == "alter Cw1 5.000000e-15"
    assert len(alters) == 8 and alters[-1] == "alter Cw4 5.000000e-15"
    text = wire.text("A")
    assert "Rw1 n_src n_w1 1" in text and "Rw4 n_w3 n_a 1" in text and "Cw4 n_a 0 1f" in text


def test_wire_from_the_platform(kit):
    # 150 um of set_wire_rc -signal: 0.0323151 kOhm and 0.173323 fF per um
    wire = verify.wire_network(150.0, kit.wire_rc("R"))
    assert wire.resistance == pytest.approx(4847.265, rel=1e-9, abs=0)
    assert wire.capacitance == pytest.approx(25.99845 * FF, rel=1e-9, abs=0)
    assert wire.segments == verify.WIRE_SEGMENTS == 10


def test_session_of_two_topologies_fails():
    wave = ramp(20 * PS, 0.7, True)
    cases = [verify.DirectCase(wave, FF, 100 * PS, network=Network("resistor", 100.0)),
             verify.DirectCase(wave, FF, 100 * PS, network=Network("wire", 100.0, FF, 2))]
    with pytest.raises(VerifyError, match="2 driver topologies"):
        verify._network(cases)


def test_driven_chunks_keep_topologies_apart():
    def result(network):
        return verify.DrivenResult(verify.Driven(network, "rise", 1, 10 * PS, FF, None))
    ladder = Network("wire", 100.0, FF, 10, 1.0)
    results = [result(Network("resistor", 100.0)), result(ladder), result(Network("resistor", 1e3))]
    parts = verify._driven_chunks(results)
    assert [[r.case.network.kind for r in part] for part in parts] == [["resistor", "resistor"], ["wire"]]


# =============================================================================
# Driven draws
# =============================================================================

def test_driven_draw_covers_every_driver_and_edge(kit):
    from test_unseen import LOADS, SLEWS, inverter as linear_inverter
    model = linear_inverter()
    cases = verify.draw_driven(model, SLEWS, LOADS, THRESHOLDS, [1, 2], kit.wire_rc("R"))
    drawn = [c for c in cases if c.seed is not None]
    fixed = [c for c in cases if c.seed is None]
    assert len(drawn) == 2 * 2 * (len(verify.RESISTANCES) + len(verify.WIRE_LENGTHS))
    assert len(fixed) == 2 * len(verify.FIXED_DRIVERS) * len(verify.FIXED_SLEWS) == 8
    drivers = {(c.network.kind, c.network.resistance if c.network.kind == "resistor" else c.network.length)
               for c in drawn}
    assert drivers == {("resistor", 100.0), ("resistor", 1e3), ("resistor", 5e3), ("wire", 20.0), ("wire", 150.0)}
    assert {(c.network.kind, c.network.resistance if c.network.kind == "resistor" else c.network.length, c.edge,
             c.slew) for c in fixed} == {(kind, value, edge, slew) for kind, value in verify.FIXED_DRIVERS
                                         for edge in ("rise", "fall") for slew in verify.FIXED_SLEWS}
    assert [c.load for c in fixed] == [pytest.approx(1.13 * LOADS[0], rel=1e-12, abs=0)] * 8
    for case in cases:
        assert verify.off_grid(case.slew, SLEWS) and verify.off_grid(case.load, LOADS)
        rising = case.edge == "rise"
        assert case.wave.v[0] == (0.0 if rising else 0.7) and case.wave.v[-1] == (0.7 if rising else 0.0)
    again = verify.draw_driven(model, SLEWS, LOADS, THRESHOLDS, [1, 2], kit.wire_rc("R"))
    assert [(c.slew, c.load) for c in again] == [(c.slew, c.load) for c in cases]


def test_fixed_driven_point_on_a_grid_fails(kit):
    from test_unseen import LOADS, SLEWS, inverter as linear_inverter
    with pytest.raises(VerifyError, match="fixed driven point 2.7e-11 lies on a grid value"):
        verify.draw_driven(linear_inverter(), SLEWS + [27 * PS], LOADS, THRESHOLDS, [1], kit.wire_rc("R"))


# =============================================================================
# Judgement of driven cases
# =============================================================================

def _failures(item):
    # an item with no ramp case also misses the written-table check, which is not under test here
    return [text for text in item.failures if not text.startswith("liberty:")]


def _driven_item(value, reference, what="delay"):
    case = verify.Driven(Network("resistor", 5e3), "rise", 1, 50 * PS, 10 * FF, None)
    result = verify.DrivenResult(case)
    figures = {"delay": (value, 30 * PS), "slew": (40 * PS, value)}
    references = {"delay": (reference, 30 * PS), "slew": (40 * PS, reference)}
    result.playback, result.direct = [figures[what]], [references[what]]
    verify.judge_driven(result)
    item = verify.ArcChecks(CELL, f"{CELL}/A->Y", True, "", [], driven=[result])
    verify._judge_arc(item)
    return item


@pytest.mark.parametrize("what", ["delay", "slew"])
@pytest.mark.parametrize("value, fails", [(101.9 * PS, False), (105.0 * PS, False), (105.01 * PS, True),
                                          (94.99 * PS, True)])
def test_driven_case_just_past_the_bound_fails(what, value, fails):
    # 5 % of a 100 ps reference is 5 ps
    failures = _failures(_driven_item(value, 100 * PS, what))
    assert bool(failures) == fails
    if fails:
        assert failures[0].startswith(f"{what} playback driven rise through 5000 Ohm")


@pytest.mark.parametrize("value, fails", [(32.0 * PS, False), (32.01 * PS, True), (27.99 * PS, True)])
def test_driven_case_floor_of_two_picoseconds(value, fails):
    assert bool(_failures(_driven_item(value, 30 * PS))) == fails


def test_driven_case_without_figures_fails():
    case = verify.Driven(Network("resistor", 5e3), "fall", 1, 50 * PS, 10 * FF, None)
    result = verify.DrivenResult(case, playback=[(10 * PS, 10 * PS)])
    verify.judge_driven(result)
    item = verify.ArcChecks(CELL, f"{CELL}/A->Y", True, "", [], driven=[result])
    verify._judge_arc(item)
    assert result.miss == "no direct-run result to compare with"
    assert _failures(item) == ["driven fall through 5000 Ohm, 50 ps, 10 fF: no direct-run result to compare with"]


def test_driven_worst_edge_in_either_order():
    for first, second in (((100 * PS, 30 * PS), (108 * PS, 30 * PS)), ((108 * PS, 30 * PS), (100 * PS, 30 * PS))):
        case = verify.Driven(Network("resistor", 1e3), "rise", 1, 50 * PS, 10 * FF, None)
        result = verify.DrivenResult(case, playback=[first, second], direct=[(100 * PS, 30 * PS)] * 2)
        verify.judge_driven(result)
        item = verify.ArcChecks(CELL, f"{CELL}/A->Y", True, "", [], driven=[result])
        verify._judge_arc(item)
        assert _failures(item) == ["delay playback driven rise through 1000 Ohm, 50 ps, 10 fF: +8.000 ps (8.00 %) "
                                 "against 100.000 ps"]


# =============================================================================
# The playback under drivers, against the transistor cell
# =============================================================================

def _driven_case(network, rising, load=5 * FF, slew=20 * PS, window=600 * PS):
    wave = ramp(slew, 0.7, rising)
    return verify.DirectCase(wave, load, window, fastest=slew, network=network)


@pytest.mark.ngspice
@pytest.mark.parametrize("network, rising", [
    (Network("resistor", 3e3), True),
    (Network("resistor", 3e3), False),
    (Network("resistor", 300.0), True),
    (Network("wire", 3e3, 0.1 * FF, 1), True),
    (Network("wire", 3e3, 1 * FF, 1), True),
    (Network("resistor", 10e3), False),
])
def test_driven_playback_against_the_transistor_cell(inverter, network, rising):
    # each of these aborted within 20 fs with "Timestep too small" when the charge
    # currents were ddt() terms; the deck holds neither reset nor .nodeset
    (direct,), (played,) = _both(inverter, [_driven_case(network, rising)])
    (delay, slew), = _figures(played, rising)
    (ref_delay, ref_slew), = _figures(direct, rising)
    assert within(delay, ref_delay, 5.0, 2 * PS) and within(slew, ref_slew, 5.0, 2 * PS)
    assert delay == pytest.approx(ref_delay, rel=0, abs=0.5 * PS)
    assert played["time"][-1] == pytest.approx(600 * PS, rel=0, abs=0.001 * PS)


@pytest.mark.ngspice
def test_driven_playback_without_xtrtol(inverter):
    # a user's deck without xtrtol runs with ngspice's trtol of 1 for A devices
    cell, arc, model, settings, table_dir, _ = inverter
    case = _driven_case(Network("wire", 4847.0, 26 * FF, 10, 150.0), False)
    direct = ngspice.run(verify.direct_run(cell.setup, arc, [case]), settings)[0]["tran0.txt"]
    played = ngspice.run(verify.playback_run(cell.setup, model, [case], table_dir, options=verify.DIRECT_OPTIONS),
                         settings)[0]["tran0.txt"]
    assert "xtrtol" not in verify.DIRECT_OPTIONS
    (delay, slew), = _figures(played, False)
    (ref_delay, ref_slew), = _figures(direct, False)
    assert within(delay, ref_delay, 5.0, 2 * PS) and within(slew, ref_slew, 5.0, 2 * PS)


@pytest.mark.ngspice
def test_three_runs_in_one_session_agree(inverter):
    # with ddt() the second run of one case in a session came 15 % early
    case = _driven_case(Network("resistor", 3e3), True)
    _, played = _both(inverter, [case, case, case])
    first = _figures(played[0], True)
    for trace in played[1:]:
        (delay, slew), = _figures(trace, True)
        assert delay == pytest.approx(first[0][0], rel=0, abs=1e-4 * PS)
        assert slew == pytest.approx(first[0][1], rel=0, abs=1e-4 * PS)


@pytest.mark.ngspice
def test_playback_deck_needs_no_reset_or_nodeset(inverter):
    cell, arc, model, _, table_dir, _ = inverter
    deck = verify.playback_run(cell.setup, model, [_driven_case(Network("resistor", 3e3), False)], table_dir).deck
    lines = [line.strip().lower() for line in deck.splitlines() if not line.lstrip().startswith("*")]
    assert not [line for line in lines if line.startswith((".nodeset", ".ic", "reset"))]
    assert not [line for line in lines if "ddt(" in line]


# points an axis of a written table at 0.7 V: the measured grid and its frame on both sides
SIDE = 99 + 2 * xspice.FRAME_POINTS


def _cut(path, keep):
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(keep(text))


@pytest.mark.ngspice
@pytest.mark.parametrize("keep, message", [
    (lambda text: "\n".join(text.splitlines()[: len(text.splitlines()) // 2]) + "\n", "rows of"),
    (lambda text: text[: len(text) // 2], "table file"),
    (lambda text: text.replace(f"\n{SIDE}\n", f"\n{SIDE - 1}\n", 1), f"for a {SIDE - 1} by {SIDE} table"),
])
def test_damaged_table_fails_the_run_with_the_file_named(inverter, tmp_path, keep, message):
    cell, arc, model, settings, _, tables = inverter
    damaged = tmp_path / "tables"
    shutil.copytree(tables, damaged)
    current = damaged / f"{xspice.subckt_name(arc)}_I.tbl"
    _cut(current, keep)
    table_dir = os.path.relpath(damaged, os.path.join(settings.runs, "run"))
    run = verify.playback_run(cell.setup, model, [_driven_case(Network("resistor", 3e3), True)], table_dir)
    with pytest.raises(RunError, match=message) as failure:
        ngspice.run(run, settings)
    assert str(failure.value).startswith(f"table file {current}: ")
    with pytest.raises(xspice.PlaybackError, match=f"{xspice.subckt_name(arc)}_I.tbl"):
        xspice.check_header(str(damaged / f"{xspice.subckt_name(arc)}.sub"))


@pytest.mark.ngspice
@pytest.mark.parametrize("keep, message", [
    (lambda text: "\n".join(text.splitlines()[: len(text.splitlines()) // 2]) + "\n",
     "in line bguard_invx2_asap7_75t_r_csm_a_y_i"),
    (lambda text: text[: len(text) // 2], "Not enough numbers in y row"),
])
def test_damaged_table_stops_a_users_deck(inverter, tmp_path, keep, message):
    # the project's own check of the table files is left out, as in a user's deck
    cell, arc, model, settings, _, tables = inverter
    damaged = tmp_path / "tables"
    shutil.copytree(tables, damaged)
    _cut(damaged / f"{xspice.subckt_name(arc)}_I.tbl", keep)
    table_dir = os.path.relpath(damaged, os.path.join(settings.runs, "run"))
    run = verify.playback_run(cell.setup, model, [_driven_case(Network("resistor", 3e3), True)], table_dir)
    folder = tmp_path / "runs" / "run"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(run.deck.replace(table_dir, str(damaged)))
    found = ngspice.simulator_install()
    process = subprocess.run([found.binary, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                             errors="replace",
                             env=ngspice.run_environment(str(folder), found.spinit))
    log = process.stdout + process.stderr
    assert message in log
    assert process.returncode != 0 or "tran simulation(s) aborted" in log
    assert not (folder / "tran0.txt").exists() or len((folder / "tran0.txt").read_text().splitlines()) < 3


@pytest.mark.ngspice
def test_intact_guards_stay_quiet(inverter):
    cell, arc, model, settings, table_dir, _ = inverter
    run = verify.playback_run(cell.setup, model, [_driven_case(Network("resistor", 3e3), True)], table_dir)
    assert run.deck.count("\nBguard_") == 9 and run.deck.count("ln(1 - 1e+06 * abs(") == 9
    ngspice.run(run, settings)


def test_written_subcircuit_lists_its_tables(inverter):
    _, arc, _, _, _, tables = inverter
    assert xspice.check_header(str(tables / f"{xspice.subckt_name(arc)}.sub")) == 9


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.4e-14, timestep = 1.25e-25: trouble with node \"x0.a\"",
    "tran simulation(s) aborted",
])
def test_each_abort_fails_a_playback_log(line):
    # ngspice exits 0 after both lines
    with pytest.raises(RunError, match="ngspice log: "):
        ngspice.check_log(f"Circuit: playback\n{line}\n", 0, xspice.FAILURES)


# =============================================================================
# Chains
# =============================================================================

@pytest.mark.ngspice
@pytest.mark.parametrize("stages, inner", [(2, 0.0), (8, 0.0), (8, 5 * FF)])
def test_chain_of_playback_cells_against_kit_netlists(inverter, stages, inner):
    cell, arc, model, settings, table_dir, _ = inverter
    runs = [bench.chain_run(cell.setup, arc, stages, inner=inner),
            bench.chain_run(cell.setup, arc, stages, model, table_dir, inner=inner)]
    direct, played = (ngspice.run(job, settings)[0]["chain.txt"] for job in runs)
    for trace in (direct, played):
        assert trace["time"][-1] == pytest.approx(bench.TSTOP, rel=0, abs=0.001 * PS)
    for k in range(1, stages + 1):
        rising = k % 2 == 0
        ((ref_delay, ref_slew),) = edges(direct["time"], direct["v(n0)"], direct[f"v(n{k})"], 0.7, THRESHOLDS,
                                         True, rising)
        ((delay, slew),) = edges(played["time"], played["v(n0)"], played[f"v(n{k})"], 0.7, THRESHOLDS, True, rising)
        assert within(delay, ref_delay, 5.0, 2 * PS) and within(slew, ref_slew, 5.0, 2 * PS)


@pytest.mark.parametrize("text", [
    "Transient analysis time = 0.4\n",
    "Transient timepoints = 2014\n",
    "Transient timepoints = 2014\nTransient timepoints = 2015\nTransient analysis time = 0.4\n",
    "Transient timepoints = many\nTransient analysis time = 0.4\n",
])
def test_rusage_garbled_or_missing_fails(text):
    with pytest.raises(bench.BenchError):
        bench.rusage(text)


def test_rusage_by_hand():
    assert bench.rusage("Transient timepoints = 2014\nTransient analysis time = 0.355\n") == (2014, 0.355)


# =============================================================================
# The Cmi sign fault
# =============================================================================

@pytest.fixture(scope="module")
def cmi_sign(tmp_path_factory):
    """xspice.py of a copy of the project with tests/faults/cmi_sign.patch applied."""
    import importlib.util
    copy = tmp_path_factory.mktemp("cmi_sign")
    shutil.copytree(os.path.join(ROOT, "adcurra"), copy / "adcurra")
    with open(os.path.join(HERE, "faults", "cmi_sign.patch")) as patch:
        subprocess.run(["patch", "-p1", "-d", str(copy)], stdin=patch, check=True, capture_output=True)
    spec = importlib.util.spec_from_file_location("adcurra.xspice_cmi_sign", copy / "adcurra" / "xspice.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.ngspice
def test_cmi_sign_fault_fails_a_driven_delay(inverter, cmi_sign, monkeypatch):
    # a fixed driven case of adcurra verify: 290 ps through 5 kOhm into 1.13 times the lightest grid load
    case = _driven_case(Network("resistor", 5e3), True, load=1.13 * 1.44 * FF, slew=290 * PS, window=1000 * PS)
    (direct,), (played,) = _both(inverter, [case])
    (ref_delay, _), = _figures(direct, True)
    (delay, _), = _figures(played, True)
    assert within(delay, ref_delay, 5.0, 2 * PS)

    cell, arc, model, settings, table_dir, _ = inverter
    monkeypatch.setattr(verify, "xspice", cmi_sign)
    faulty = ngspice.run(verify.playback_run(cell.setup, model, [case], table_dir), settings)[0]["tran0.txt"]
    (bad_delay, _), = _figures(faulty, True)
    assert not within(bad_delay, ref_delay, 5.0, 2 * PS)
    assert bad_delay < ref_delay - 5 * PS


# =============================================================================
# Figures of a driven run
# =============================================================================

def _trace(shift_pin=3 * PS, shift_out=10 * PS, low=0.0):
    # source ramp 0 to 0.7 V over 10 ps from 5 ps; the pin follows 3 ps late, the output falls 10 ps late
    t = np.linspace(0.0, 200 * PS, 20001)
    source = np.clip((t - 5 * PS) / (10 * PS), 0.0, 1.0) * 0.7
    pin = np.clip((t - 5 * PS - shift_pin) / (10 * PS), 0.0, 1.0) * 0.7
    out = 0.7 - np.clip((t - 5 * PS - shift_out) / (20 * PS), 0.0, 1.0) * (0.7 - low)
    return {"time": t, "v(n_src)": source, "v(n_a)": pin, "v(n_y)": out}


def _driven_result(model):
    case = verify.Driven(Network("resistor", 1e3), "rise", 1, 8 * PS, 2 * FF, None)
    return verify.DrivenResult(case, final=0.0)


def test_driven_figures_by_hand():
    # output 50 % at 5 + 10 + 10 ps against the source's 10 ps: 15 ps; slew 0.8 x 20 ps = 16 ps
    from test_unseen import inverter as linear_inverter
    model = linear_inverter()
    figures, pins = verify.driven_figures(_trace(), model, THRESHOLDS, _driven_result(model), "playback")
    (delay, slew), = figures
    assert delay == pytest.approx(15 * PS, rel=0, abs=0.01 * PS)
    assert slew == pytest.approx(16 * PS, rel=0, abs=0.01 * PS)
    (pin_delay, pin_slew), = pins
    assert pin_delay == pytest.approx(3 * PS, rel=0, abs=0.01 * PS)
    assert pin_slew == pytest.approx(8 * PS, rel=0, abs=0.01 * PS)


def test_driven_playback_outside_the_span_is_a_miss():
    from test_unseen import inverter as linear_inverter
    model = linear_inverter()
    trace = _trace(low=-0.15)
    with pytest.raises(verify.MeasureError, match="v\\(n_y\\) at -0.1[45].* leaves the measured span"):
        verify.driven_figures(trace, model, THRESHOLDS, _driven_result(model), "playback")
    # the transistor run is not held to the tables
    result = _driven_result(model)
    result.final = -0.15
    figures, _ = verify.driven_figures(trace, model, THRESHOLDS, result, "direct")
    assert len(figures) == 1


def test_driven_output_not_settled_is_a_miss():
    from test_unseen import inverter as linear_inverter
    model = linear_inverter()
    result = _driven_result(model)
    result.final = 0.2
    with pytest.raises(verify.MeasureError, match="not settled"):
        verify.driven_figures(_trace(), model, THRESHOLDS, result, "direct")


def test_driven_window_by_hand():
    # the solver's window plus 8 time constants of 1 kOhm into the wire and the largest Cin (0.5 fF), doubled
    from test_unseen import inverter as linear_inverter
    from adcurra.solver import Case, solve
    model = linear_inverter()
    wave = ramp(20 * PS, 0.7, True)
    case = verify.Driven(Network("wire", 1e3, 2 * FF, 4, 10.0), "rise", 1, 20 * PS, 3 * FF, wave)
    result, = verify.driven_cases(model, [case], THRESHOLDS)
    outcome, = solve(model, [Case(wave, 3 * FF)])
    tau = 1e3 * (2 * FF + 0.5 * FF)
    assert result.window == pytest.approx(2 * (outcome.window + 8 * tau), rel=1e-12, abs=0)
    assert result.final == outcome.vout[-1] and abs(result.final) < 0.01 * 0.7
    assert result.fastest <= 20 * PS


def test_driven_records_and_summary():
    from adcurra.config import Config
    case = verify.Driven(Network("wire", 4847.0, 26 * FF, 10, 150.0), "fall", 2, 40 * PS, 3 * FF, None)
    result = verify.DrivenResult(case, playback=[(51 * PS, 30 * PS)], direct=[(50 * PS, 31 * PS)],
                                 pins={"direct": [(70 * PS, 90 * PS)], "playback": [(70.5 * PS, 90.2 * PS)]})
    verify.judge_driven(result)
    item = verify.ArcChecks(CELL, f"{CELL}/A->Y", True, "", [], driven=[result])
    record, = verify.records([item])[0]["driven"]
    assert record["driver"] == "wire" and record["length_um"] == 150.0 and record["segments"] == 10
    assert record["delay_error"]["error_ps"] == pytest.approx(1.0, rel=0, abs=1e-9)
    assert record["slew_error"]["error_ps"] == pytest.approx(-1.0, rel=0, abs=1e-9)
    assert record["pin_playback_ps"] == [[pytest.approx(70.5, rel=0, abs=1e-9), pytest.approx(90.2, rel=0, abs=1e-9)]]
    config = Config(name="ci", signoff="s", kit="asap7", corners=["tt"], lib_dir="l", cells=[CELL], source="x.toml",
                    seeds=[2])
    text = verify.summary([item], "run", config)
    assert ("| 150 um wire (4847 Ohm, 26 fF, 10 segments) | fall | 40 | 3 | 50.000 | +1.000 ps (2.00 %) | 31.000 "
            "| -1.000 ps (3.23 %) | 70.000, 70.500 | 90.000, 90.200 |") in text


def test_direction_state_outside_its_range_is_named():
    from test_unseen import inverter as linear_inverter
    trace = _trace()
    for value, found in ((1.0 + 1.01e-4, True), (1.0 + 0.99e-4, False), (-1.0 - 1.01e-4, True), (-1.0 - 0.99e-4, False)):
        trace["v(xcsm.direction)"] = np.where(trace["time"] > 50 * PS, value, 0.0)
        text = verify.outside_span(linear_inverter(), trace, ("v(n_a)",))
        assert bool(text) == found
        if found:
            assert text.startswith("playback v(xcsm.direction)") and "leaves its range" in text


@pytest.mark.ngspice
def test_direction_state_starts_at_one_half_under_rshunt(inverter):
    # the node holds 2w - 1, so a shunt to ground pulls it to w = 0.5 as the leak does
    cell, arc, model, settings, table_dir, _ = inverter
    case = _driven_case(Network("resistor", 1e3), True)
    played = ngspice.run(verify.playback_run(cell.setup, model, [case], table_dir,
                                             options=verify.PLAYBACK_OPTIONS + " rshunt=1e12"),
                         settings)[0]["tran0.txt"]
    assert played["v(xcsm.direction)"][0] == pytest.approx(0.0, rel=0, abs=1e-9)
    # after the edge (about 20 ps in) the shunt's 1e-12 S drains the 1e-18 F node with a 1 us time constant
    tau = xspice.DIRECTION_CAP / 1e-12
    assert played["v(xcsm.direction)"][-1] == pytest.approx(np.exp(-580 * PS / tau), rel=0, abs=5e-5)


# =============================================================================
# Benchmark figures
# =============================================================================

def _timing(points, *stages):
    return bench.Timing(points, 0.1, 0.2, [(d * PS, s * PS) for d, s in stages])


def test_worst_share_by_hand():
    # 1 ps on a 10 ps delay is half the 2 ps floor; 6 ps on a 100 ps slew is 1.2 of its 5 ps
    reference = _timing(100, (10, 20), (50, 100))
    assert bench.worst_share(_timing(100, (11, 20), (50, 100)), reference) == pytest.approx(0.5, rel=1e-9, abs=0)
    assert bench.worst_share(_timing(100, (10, 20), (50, 106)), reference) == pytest.approx(1.2, rel=1e-9, abs=0)
    for first, second in (((11, 20), (50, 106)), ((10, 20.5), (50, 94))):
        assert bench.worst_share(_timing(100, first, second), reference) == pytest.approx(1.2, rel=1e-9, abs=0)


def test_worst_share_of_unequal_stage_counts_fails():
    with pytest.raises(bench.BenchError):
        bench.worst_share(_timing(100, (10, 20)), _timing(100, (10, 20), (50, 100)))


@pytest.mark.parametrize("points, met", [((99, 100, 49, 50), True), ((100, 100, 49, 50), False),
                                         ((99, 100, 51, 50), False)])
def test_goal_on_every_setting_within_the_bound(points, met):
    reference = _timing(points[1], (10, 20))
    results = {None: {"transistor": reference, "playback": _timing(points[0], (10.5, 20))},
               2e-12: {"transistor": _timing(points[3], (10, 20)), "playback": _timing(points[2], (10, 20))},
               bench.TSTOP: {"transistor": _timing(10, (13, 20)), "playback": _timing(40, (10, 20))}}
    judged, found = bench.goal(results)
    assert judged == [None, 2e-12] and found == met


def test_goal_with_no_setting_within_the_bound_fails():
    reference = _timing(100, (10, 20))
    results = {None: {"transistor": reference, "playback": _timing(90, (13, 20))}}
    with pytest.raises(bench.BenchError, match="no step setting"):
        bench.goal(results)


def test_median_of_runs_that_differ_fails():
    with pytest.raises(bench.BenchError, match="different figures"):
        bench.median([_timing(100, (10, 20)), _timing(100, (10.001, 20))])


def test_median_by_hand():
    runs = [bench.Timing(p, a, w, [(10 * PS, 20 * PS)]) for p, a, w in ((100, 0.3, 1.0), (102, 0.1, 3.0),
                                                                       (101, 0.2, 2.0))]
    middle = bench.median(runs)
    assert (middle.points, middle.analysis, middle.wall) == (101, 0.2, 2.0)
