# -----------------------------------------------------------------------------
# test_build.py    Build stages and gates on synthetic models
# -----------------------------------------------------------------------------

import ast
import json
import multiprocessing
import os
import re
import subprocess
import textwrap
import time
from types import SimpleNamespace

import numpy as np
import pytest

from adcurra import build, cli, csm, nldm, verify
from adcurra.kinds import onestate
from adcurra.config import Config
from adcurra.csm import CHARGES, ArcModel, grid, holds
from adcurra.kit import CellView, KitError
from adcurra.logic import Arc
from adcurra.ngspice import RunError
from adcurra.tables import Table2D
from shared import THRESHOLDS

PS   = 1e-12
FF   = 1e-15
VDD  = 0.7
CELL = "INVx2_ASAP7_75t_R"
ARC  = Arc(CELL, "A", "Y")


# -----------------------------------------------------------------------------
# Synthetic cells
# -----------------------------------------------------------------------------

def charge(name, scale):
    """Charge table that rises along both axes at different rates, in farads."""
    return lambda vin, vout: scale * (1.0 + 0.3 * vin + 0.7 * vout + 0.2 * vin * vout + 0.05 * CHARGES.index(name))


def model(arc=ARC, scale=FF):
    axis = grid(VDD)
    vin, vout = np.meshgrid(axis, axis, indexing="ij")
    current = Table2D(axis, axis, 1e-4 * (VDD - vin - vout), name="I")
    charges = {edge: {name: Table2D(axis, axis, charge(name, scale)(vin, vout), name=f"{name} {edge}")
                      for name in CHARGES} for edge in ("rise", "fall")}
    return ArcModel(arc=arc, vdd=VDD, current=current, charges=charges, signal=1e4)


def ac_of(arc_model, scale=FF):
    """AC tables on the hold grid that agree with the model."""
    hold = holds(VDD)
    vin, vout = np.meshgrid(hold, hold, indexing="ij")
    return {name: charge(name, scale)(vin, vout) for name in CHARGES}


def cell(name=CELL, flavour="R"):
    view = CellView(name, name.split("_")[0], flavour, 0.1, ["VSS", "VDD", "A", "Y"], ["A"], ["Y"],
                    "VDD", "VSS", [5 * PS, 20 * PS, 80 * PS], [1 * FF, 4 * FF, 16 * FF, 64 * FF])
    header = SimpleNamespace(thresholds=THRESHOLDS)
    return build.CellState(name, view, None, header, arcs=[Arc(name, "A", "Y")])


def quiet(text):
    pass


def ac_gate(state, arc_model, ac, log):
    onestate.record(state, arc_model, csm.ac_check(arc_model, ac), log)


# -----------------------------------------------------------------------------
# AC gate
# -----------------------------------------------------------------------------

def test_ac_gate_passes_agreeing_tables():
    state = cell()
    ac_gate(state, model(), ac_of(model()), quiet)

    assert ARC.label in state.models
    assert state.misses == {}


@pytest.mark.parametrize("name", CHARGES)
@pytest.mark.parametrize("share, missed", [(4.9, False), (5.1, True)])
def test_ac_gate_miss_leaves_the_arc_out(name, share, missed):
    arc_model = model()
    ac = ac_of(arc_model)
    # one point off by a share of the averaged table's largest value
    largest = np.abs(0.5 * (arc_model.table("rise", name).values + arc_model.table("fall", name).values)).max()
    ac[name][3, 30] += share / 100.0 * largest
    state = cell()
    ac_gate(state, arc_model, ac, quiet)

    assert (ARC.label in state.misses) == missed
    if missed:
        assert state.misses[ARC.label].startswith(f"AC: {name} ")
        written, failures = build.choose([state], {}, "adcurra_ci", "tt", quiet)
        assert written == [] and len(failures) == 1


# -----------------------------------------------------------------------------
# Fill results, tied by cell and pin
# -----------------------------------------------------------------------------

def pin_tables(arc, passed=True, misses=()):
    slews, loads = [5 * PS, 20 * PS, 80 * PS], [1 * FF, 4 * FF, 16 * FF, 64 * FF]
    result = nldm.PinTables(slews=slews, loads=loads, misses=list(misses), passed=passed)
    for k, key in enumerate([(arc, e, w) for e in ("rise", "fall") for w in ("delay", "slew")]):
        result.tables[key] = (k + 1) * PS + np.arange(12.0).reshape(3, 4) * PS
    return result


def test_fill_miss_leaves_only_its_cell_out():
    first, second = cell(), cell("INVx2_ASAP7_75t_L", "L")
    for state in (first, second):
        state.models[state.arcs[0].label] = model(state.arcs[0])
    jobs = build.fill_jobs([first, second])
    assert list(jobs) == [(first.name, "A"), (second.name, "A")]

    fills = {(first.name, "A"): pin_tables(first.arcs[0], passed=False, misses=["a point misses"]),
             (second.name, "A"): pin_tables(second.arcs[0])}
    entries = build.apply_fills([first, second], jobs, fills)

    assert list(entries) == [second.name]
    assert first.misses == {first.arcs[0].label: "a point misses"}
    written, failures = build.choose([first, second], {}, "adcurra_ci", "tt", quiet)
    assert [c.name for c in written] == [second.name]
    assert failures and first.name in failures[0]


def test_fill_over_its_share_without_a_named_point_is_a_miss():
    state = cell()
    state.models[ARC.label] = model()
    jobs = build.fill_jobs([state])
    result = pin_tables(ARC, passed=False)
    result.worst = 0.25 * PS
    build.apply_fills([state], jobs, {(CELL, "A"): result})

    assert state.misses[ARC.label] == "table interpolation misses its share by 0.250 ps"


# -----------------------------------------------------------------------------
# Present rows
# -----------------------------------------------------------------------------

ROW = {f"adcurra_ci:liberty:{CELL}/tt/present": "a reason"}


@pytest.mark.parametrize("misses, pending, written, failed", [
    ({},                   {},  True,  False),
    ({ARC.label: "a miss"}, {},  False, True),
    ({ARC.label: "a miss"}, ROW, False, False),
    ({},                   ROW, False, False),
])
def test_choose(misses, pending, written, failed):
    state = cell()
    state.misses = dict(misses)
    chosen, failures = build.choose([state], pending, "adcurra_ci", "tt", quiet)

    assert bool(chosen) == written
    assert bool(failures) == failed


def test_row_of_another_signoff_does_not_hold_a_miss():
    state = cell()
    state.misses = {ARC.label: "a miss"}
    _, failures = build.choose([state], {f"adcurra:liberty:{CELL}/tt/present": "reason"}, "adcurra_ci", "tt", quiet)

    assert len(failures) == 1


# -----------------------------------------------------------------------------
# Liberty tables of an arc
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("sense, rise_input_fills", [
    ("negative_unate", ("cell_fall", "fall_transition")),
    ("positive_unate", ("cell_rise", "rise_transition")),
])
def test_rise_input_fills_the_output_edge(monkeypatch, sense, rise_input_fills):
    monkeypatch.setattr(nldm, "pin_capacitance", lambda *args: {"rise": 1 * FF, "fall": 2 * FF})
    arc = Arc(CELL, "A", "Y", sense=sense)
    state = cell()
    arc_model = model(arc)
    state.models[arc.label] = arc_model
    result = pin_tables(arc)
    entry = build.cell_entry(state, [([arc_model], result)], quiet)

    tables = entry.outputs[0].timing[0].tables
    delay, slew = rise_input_fills
    assert tables[delay] is result.tables[(arc, "rise", "delay")]
    assert tables[slew] is result.tables[(arc, "rise", "slew")]
    other = {"cell_fall": "cell_rise", "cell_rise": "cell_fall"}[delay]
    assert tables[other] is result.tables[(arc, "fall", "delay")]
    assert entry.inputs["A"] == {"rise": 1 * FF, "fall": 2 * FF}


# -----------------------------------------------------------------------------
# Whole build, ngspice stages replaced
# -----------------------------------------------------------------------------

def configuration(tmp_path, cells=(CELL,), corners=("tt",), lib_dir=None):
    return Config(name="unit", signoff="adcurra_ci", kit="asap7", corners=list(corners),
                  lib_dir=lib_dir or str(tmp_path / "out" / "lib"), cells=list(cells), source="unit.toml",
                  seeds=[1])


@pytest.fixture
def stubbed(tmp_path, monkeypatch):
    """Build stages without ngspice; misses maps a cell to the reason its arc misses."""
    monkeypatch.chdir(tmp_path)
    os.makedirs("signoff")
    state = SimpleNamespace(misses={}, rows="", calls=[], raise_in_runs=None, pause=0.0)

    def plan(config, settings, root=build.BUILD):
        with open(build.PENDING, "w") as handle:
            handle.write(state.rows)
        return build.read_pending(), {c: [cell(n, n.rsplit("_", 1)[1]) for n in config.cells] for c in config.corners}

    def arc_models(cells, settings, log, backend):
        state.calls.append("arc_models")
        time.sleep(state.pause)
        if state.raise_in_runs:
            raise state.raise_in_runs
        for item in cells:
            arc = item.arcs[0]
            item.models[arc.label] = model(arc)
            if item.name in state.misses:
                item.misses[arc.label] = state.misses[item.name]

    def libraries(config, corner, cells, entries, log):
        flavours = sorted({c.view.flavour for c in cells})
        return {f: "library " + " ".join(c.name for c in cells if c.view.flavour == f) + "\n" for f in flavours}

    def playback(arc_model, view, folder):
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "arc.sub"), "w") as handle:
            handle.write(arc_model.arc.label)

    monkeypatch.setattr(build, "plan", plan)
    monkeypatch.setattr(build, "arc_models", arc_models)
    monkeypatch.setattr(build, "fill", lambda cells, jobs, backend: {
        key: pin_tables(models[0].arc) for key, models in jobs.items()})
    monkeypatch.setattr(build, "libraries", libraries)
    monkeypatch.setattr(build.xspice, "write", playback)
    monkeypatch.setattr(build, "run_id", lambda config: "unit run")
    return state


def checks(config):
    with open(os.path.join(build.BUILD, config.name, "checks.json")) as handle:
        return json.load(handle)


def old_library(config, flavour="R"):
    path = build.library_path(config, "tt", flavour)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("library of an older build\n")
    return path


def test_passing_build_moves_its_outputs_in(tmp_path, stubbed):
    config = configuration(tmp_path, cells=[CELL, "INVx2_ASAP7_75t_L"])
    stale = old_library(config)

    assert build.build(config)
    with open(stale) as handle:
        assert handle.read() == f"library {CELL}\n"
    assert os.path.isfile(build.library_path(config, "tt", "L"))
    assert os.path.isfile(os.path.join(build.playback_folder(config, "tt", CELL), "arc.sub"))
    assert checks(config)["passed"] is True
    assert not [n for n in os.listdir(tmp_path / "out") if n.startswith(".adcurra-build-")]


def test_outputs_take_the_mode_of_the_umask(tmp_path, stubbed):
    # outputs are written through temporary files, which start private
    config = configuration(tmp_path)
    mask = os.umask(0o022)
    try:
        assert build.build(config)
    finally:
        os.umask(mask)

    for path in (build.library_path(config, "tt", "R"), os.path.join(build.BUILD, config.name, "checks.json")):
        assert oct(os.stat(path).st_mode & 0o777) == oct(0o644), path


def test_cell_left_out_by_its_row_removes_the_older_library(tmp_path, stubbed):
    config = configuration(tmp_path)
    stale = old_library(config)
    folder = build.playback_folder(config, "tt", CELL)
    os.makedirs(folder)
    stubbed.misses = {CELL: "a miss"}
    stubbed.rows = f"adcurra_ci:liberty:{CELL}/tt/present    a reason\n"

    assert build.build(config)
    assert not os.path.exists(stale)
    assert not os.path.exists(folder)
    assert checks(config)["passed"] is True


def test_miss_without_a_row_fails_and_leaves_no_library(tmp_path, stubbed):
    config = configuration(tmp_path, cells=[CELL, "INVx2_ASAP7_75t_L"])
    stale = old_library(config, "L")
    stubbed.misses = {CELL: "a miss"}

    assert not build.build(config)
    assert not os.path.exists(stale)
    assert not os.path.exists(build.library_path(config, "tt", "R"))
    record = checks(config)
    assert record["passed"] is False
    assert f"{CELL}/tt misses and has no adcurra_ci:liberty:{CELL}/tt/present row" in record["failures"][0]


def test_run_failure_leaves_no_library_and_says_so(tmp_path, stubbed):
    config = configuration(tmp_path)
    stale = old_library(config)
    stubbed.raise_in_runs = RunError("dc run in build/runs/dc-1: ngspice exited with 1")

    with pytest.raises(RunError):
        build.build(config)
    assert not os.path.exists(stale)
    assert checks(config)["passed"] is False
    assert "ngspice exited with 1" in checks(config)["failures"][0]


def test_unwritable_lib_dir_fails_before_the_first_run(tmp_path, stubbed):
    blocker = tmp_path / "blocker"
    blocker.write_text("a file where a folder must go\n")
    config = configuration(tmp_path, lib_dir=str(blocker / "lib"))

    with pytest.raises(build.BuildError, match="cannot write in .*blocker/lib"):
        build.build(config)
    assert stubbed.calls == []
    assert checks(config)["passed"] is False


@pytest.fixture
def recorded(tmp_path, monkeypatch):
    """The real checks before the first run, with the runs only recorded."""
    monkeypatch.chdir(tmp_path)
    os.makedirs("signoff")
    (tmp_path / "signoff" / "pending").write_text("")
    called = []
    monkeypatch.setattr(build, "arc_models", lambda *args: called.append(args))
    monkeypatch.setattr(build, "run_id", lambda config: "unit run")
    return called


def test_unknown_corner_fails_before_the_first_run(tmp_path, recorded):
    called = recorded
    config = configuration(tmp_path, corners=["tt", "xx"])
    stale = old_library(config)

    with pytest.raises(KitError, match="unknown corner 'xx'"):
        build.build(config)
    assert called == []
    assert not os.path.exists(stale)
    assert not os.path.exists(tmp_path / "build" / "netlists")


def test_command_line_names_the_error_in_one_line(tmp_path, recorded, capsys):
    (tmp_path / "xx.toml").write_text(textwrap.dedent("""\
        name = "unit"
        signoff = "adcurra_ci"
        kit = "asap7"
        corners = ["tt", "xx"]
        lib_dir = "out/lib"
        seeds = [1]
        cells = ["INVx2_ASAP7_75t_R"]
        """))

    assert cli.main(["lib", "--config", "xx.toml"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("adcurra: error: unknown corner 'xx'")
    assert error.count("\n") == 1 and "Traceback" not in error
    assert recorded == []


@pytest.mark.parametrize("folder", ["cache", "runs"])
def test_unwritable_cache_or_runs_folder_fails_before_the_first_run(tmp_path, monkeypatch, capsys, recorded,
                                                                    folder):
    # a file where the folder must go
    if folder == "cache":
        (tmp_path / "blocker").write_text("a file where a folder must go\n")
        monkeypatch.setenv("ADCURRA_CACHE", str(tmp_path / "blocker" / "cache"))
        path = str(tmp_path / "blocker" / "cache")
    else:
        monkeypatch.setenv("ADCURRA_CACHE", str(tmp_path / "cache"))
        os.makedirs(tmp_path / "build")
        (tmp_path / "build" / "runs").write_text("a file where a folder must go\n")
        path = os.path.join("build", "runs")
    monkeypatch.setattr(cli.configuration, "load", lambda name: configuration(tmp_path))

    assert cli.main(["lib"]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"adcurra: error: cannot write in {path}: ")
    assert error.count("\n") == 1
    assert recorded == []


def _build_in_child(config, queue):
    queue.put(build.build(config))


def test_two_builds_at_once_both_pass_and_agree(tmp_path, stubbed):
    # fork keeps the stubbed stages in both children
    stubbed.pause = 0.5
    config = configuration(tmp_path, cells=[CELL, "INVx2_ASAP7_75t_L"])
    context = multiprocessing.get_context("fork")
    queue = context.Queue()
    children = [context.Process(target=_build_in_child, args=(config, queue)) for _ in range(2)]
    for child in children:
        child.start()
    for child in children:
        child.join(60)

    assert [child.exitcode for child in children] == [0, 0]
    assert [queue.get(timeout=1), queue.get(timeout=1)] == [True, True]
    with open(build.library_path(config, "tt", "R")) as handle:
        assert handle.read() == f"library {CELL}\n"
    assert checks(config)["passed"] is True


def test_older_outputs_are_gone_before_the_first_run(tmp_path, stubbed, monkeypatch):
    config = configuration(tmp_path)
    stale = old_library(config)
    folder = build.playback_folder(config, "tt", CELL)
    os.makedirs(folder)
    seen = []
    runs = build.arc_models

    def look_then_run(cells, settings, log, backend):
        # what a SIGKILL at this point would leave behind
        seen.append((os.path.exists(stale), os.path.exists(folder), checks(config)["passed"]))
        runs(cells, settings, log, backend)

    monkeypatch.setattr(build, "arc_models", look_then_run)

    assert build.build(config)
    assert seen == [(False, False, False)]


@pytest.mark.parametrize("variable, value, message", [
    ("ADCURRA_JOBS", "two", "adcurra: error: ADCURRA_JOBS must be a positive count, not 'two'"),
    ("PATH", "", "adcurra: error: ngspice is not on PATH"),
])
def test_simulator_and_job_count_fail_before_the_first_run(tmp_path, monkeypatch, capsys, recorded, variable,
                                                          value, message):
    called = recorded
    monkeypatch.setattr(cli.configuration, "load", lambda path: configuration(tmp_path))
    monkeypatch.setenv(variable, str(tmp_path / "empty") if variable == "PATH" else value)

    assert cli.main(["lib"]) == 1
    error = capsys.readouterr().err
    assert error == message + "\n"
    assert called == []


def test_imports_run_from_verify_to_build_only():
    source = os.path.join(os.path.dirname(build.__file__), "build.py")
    with open(source) as handle:
        tree = ast.parse(handle.read())
    names = set()
    for statement in ast.walk(tree):
        if isinstance(statement, ast.ImportFrom):
            names.add(statement.module or "")
            names.update(alias.name for alias in statement.names)
        elif isinstance(statement, ast.Import):
            names.update(alias.name for alias in statement.names)
    assert not names & {"verify", "report", "adcurra.verify", "adcurra.report"}


def _package(root):
    package = root / "adcurra"
    (package / "decks").mkdir(parents=True)
    (package / "build.py").write_text("STEP = 1\n")
    (package / "decks" / "tran.sp").write_text("* deck\n")
    (root / "signoff").mkdir()
    (root / "signoff" / "pending").write_text("# rows\n")
    return package


def test_code_digest_follows_every_file_the_runs_read(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    package = _package(tmp_path)
    first = build.code_digest(str(package))

    (tmp_path / "README.md").write_text("a document\n")
    (package / "__pycache__").mkdir()
    (package / "__pycache__" / "build.cpython-311.pyc").write_bytes(b"\0")
    assert build.code_digest(str(package)) == first

    changes = [(package / "build.py", "STEP = 2\n"), (package / "decks" / "tran.sp", "* deck 2\n"),
               (package / "kit.py", "added and untracked\n"), (tmp_path / "signoff" / "pending", "row  why\n")]
    seen = {first}
    for path, text in changes:
        path.write_text(text)
        digest = build.code_digest(str(package))
        assert digest not in seen
        seen.add(digest)


def test_code_digest_is_the_same_in_a_copy_without_git(tmp_path, monkeypatch):
    checkout, archive = tmp_path / "checkout", tmp_path / "archive"
    for root in (checkout, archive):
        root.mkdir()
        _package(root)
    git = ["git", "-C", str(checkout), "-c", "user.name=unit", "-c", "user.email=unit@localhost"]
    subprocess.run(git + ["init", "-q"], check=True)
    subprocess.run(git + ["add", "."], check=True)
    subprocess.run(git + ["commit", "-qm", "first"], check=True)

    digests = []
    for root in (checkout, archive):
        monkeypatch.chdir(root)
        digests.append(build.code_digest(str(root / "adcurra")))
    assert digests[0] == digests[1]

    assert re.fullmatch(r"[0-9a-f]{12}", build._commit(str(checkout / "adcurra")))
    (checkout / "adcurra" / "build.py").write_text("STEP = 3\n")
    assert build._commit(str(checkout / "adcurra")).endswith(" with uncommitted changes")
    assert build._commit(str(archive / "adcurra")) == "no git commit"


def test_package_inside_another_checkout_has_no_commit(tmp_path):
    outer = tmp_path
    git = ["git", "-C", str(outer), "-c", "user.name=unit", "-c", "user.email=unit@localhost"]
    subprocess.run(git + ["init", "-q"], check=True)
    (outer / "notes.txt").write_text("outer\n")
    subprocess.run(git + ["add", "notes.txt"], check=True)
    subprocess.run(git + ["commit", "-qm", "outer"], check=True)
    inner = outer / "unpacked"
    inner.mkdir()
    package = _package(inner)

    assert build._commit(str(package)) == "no git commit"


def test_run_id_reads_as_verify_reads_it(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    identity = build.run_id(SimpleNamespace(name="unit", cells=[CELL]))

    commit, code, configuration = verify.run_stamp(identity)
    assert code == build.code_digest() and re.fullmatch(r"[0-9a-f]{12}", configuration)
