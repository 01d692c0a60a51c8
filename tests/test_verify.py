# -----------------------------------------------------------------------------
# test_verify.py    Charge table checks and the verify command
# -----------------------------------------------------------------------------

import hashlib
import json
import os
import re
import shutil
from types import SimpleNamespace

import numpy as np
import pytest

from adcurra import build, cli, csm, verify
from adcurra.config import Config
from adcurra.csm import AC_BOUND_PCT, CHARGES, ArcModel, TableCheck, ac_check, worst_difference
from adcurra.tables import Table2D
from adcurra.verify import ArcChecks, VerifyError
from conftest import case

VDD    = 0.7
POINTS = [(0.0, 0.0), (0.0, 0.7), (0.7, 0.0)]

# constant charge tables, farads; the AC reference is the rise and fall average
RISE = {"Cin": 1.0e-16, "Cm": 2.0e-17, "Cout": 3.0e-16, "Cmi": 4.0e-17}
FALL = {"Cin": 1.2e-16, "Cm": 3.0e-17, "Cout": 2.6e-16, "Cmi": 5.0e-17}


# =============================================================================
# Worst difference
# =============================================================================

@pytest.mark.parametrize("table, at", [
    ([5.0, 1.0, 1.5], (0.0, 0.0)),
    ([1.5, 1.0, 5.0], (0.7, 0.0)),
    ([1.0, 5.0, 1.5], (0.0, 0.7)),
])
def test_worst_difference_above_reference(table, at):
    worst, where = worst_difference(table, [1.0, 1.0, 1.0], POINTS)
    assert worst == pytest.approx(4.0, rel=1e-9, abs=0)
    assert where == at


@pytest.mark.parametrize("table, at", [
    ([-3.0, 1.5, 0.0], (0.0, 0.0)),
    ([0.0, 1.5, -3.0], (0.7, 0.0)),
])
def test_worst_difference_below_reference(table, at):
    # 1 - (-3) = 4 beats 1.5 - 1 = 0.5 and 1 - 0 = 1
    worst, where = worst_difference(table, [1.0, 1.0, 1.0], POINTS)
    assert worst == pytest.approx(4.0, rel=1e-9, abs=0)
    assert where == at


@pytest.mark.parametrize("table, reference", [
    ([1.0, 2.0], [1.0, 2.0, 3.0]),
    ([[1.0], [2.0], [3.0]], [1.0, 2.0, 3.0]),
    ([1.0, np.nan, 3.0], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, 3.0], [1.0, 2.0, np.inf]),
])
def test_worst_difference_of_bad_tables_fails(table, reference):
    with pytest.raises(ValueError):
        worst_difference(table, reference, POINTS)


def test_worst_difference_of_single_value_fails():
    with pytest.raises(ValueError):
        worst_difference([1.0], [1.0, 2.0, 3.0], POINTS)


@pytest.mark.parametrize("worst, passed", [(4.99e-17, True), (5.01e-17, False)])
def test_table_check_bound(worst, passed):
    # 5 % of 1e-15 F is 5e-17 F
    check = TableCheck("Cin", worst, 1e-15, (0.0, 0.0))
    assert AC_BOUND_PCT == 5.0
    assert check.passed is passed


def test_table_check_of_zero_table_fails():
    assert TableCheck("Cm", 0.0, 0.0, (0.0, 0.0)).passed is False


# =============================================================================
# AC check
# =============================================================================

@pytest.fixture
def model():
    axis = csm.grid(VDD)
    flat = np.zeros((len(axis), len(axis)))
    charges = {edge: {name: Table2D(axis, axis, flat + values[name], name=f"{name} {edge}")
                      for name in CHARGES}
               for edge, values in (("rise", RISE), ("fall", FALL))}
    return ArcModel(arc=None, vdd=VDD, current=Table2D(axis, axis, flat, name="I"),
                    charges=charges, signal=1e3)


@pytest.fixture
def ac():
    size = (csm.HOLD_POINTS, csm.HOLD_POINTS)
    return {name: np.full(size, 0.5 * (RISE[name] + FALL[name])) for name in CHARGES}


def test_ac_check_of_equal_tables_passes(model, ac):
    checks = ac_check(model, ac)

    assert [check.name for check in checks] == list(CHARGES)
    for check in checks:
        assert check.passed
        assert check.worst == pytest.approx(0.0, abs=1e-30)
        assert check.largest == pytest.approx(0.5 * (RISE[check.name] + FALL[check.name]), rel=1e-9, abs=0)


@pytest.mark.parametrize("name", CHARGES)
@pytest.mark.parametrize("share, passed", [(5.1, False), (4.9, True)])
def test_ac_check_with_one_table_offset(model, ac, name, share, passed):
    average = 0.5 * (RISE[name] + FALL[name])
    ac[name] = ac[name] + share / 100.0 * average

    checks = {check.name: check for check in ac_check(model, ac)}
    assert checks[name].passed is passed
    assert checks[name].share == pytest.approx(share, rel=1e-9, abs=0)
    for other in CHARGES:
        if other != name:
            assert checks[other].passed


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_ac_check_reports_point_of_worst_difference(model, ac, sign):
    # one point off, at Vin = hold[30] and Vout = hold[5] so that swapped axes show
    hold = csm.holds(VDD)
    average = 0.5 * (RISE["Cout"] + FALL["Cout"])
    ac["Cout"][30, 5] += sign * 0.2 * average

    checks = {check.name: check for check in ac_check(model, ac)}
    assert not checks["Cout"].passed
    assert checks["Cout"].worst == pytest.approx(0.2 * average, rel=1e-9, abs=0)
    assert checks["Cout"].at == pytest.approx((hold[30], hold[5]), rel=1e-9, abs=0)


# =============================================================================
# Command
# =============================================================================

RUN   = "commit 0123456789ab, code 5eed5eed5eed, configuration feedfacecafe, 2026-12-19 10:00 UTC"
CELL  = "INVx2_ASAP7_75t_R"
LABEL = f"{CELL}/A->Y"


def unit_config(source="unit.toml"):
    return Config(name="unit", signoff="unit", kit="asap7", corners=["tt"], lib_dir="build/unit/lib",
                  cells=[CELL], source=source, seeds=[1])


def write_checks(unit, changes=None):
    record = {"config": unit.source, "run": RUN, "passed": True, "failures": [], "corners": {}, "outputs": {}}
    record.update(changes or {})
    path = os.path.join(build.BUILD, unit.name, "checks.json")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        json.dump(record, handle)


def verify_record(config):
    with open(os.path.join(build.BUILD, config.name, "verify", "verify.json")) as handle:
        return json.load(handle)


def failing_arc():
    item = ArcChecks(CELL, LABEL, True, "", [])
    item.failures.append("DC current 2.100 % of the peak")
    return item


def left_out_arc():
    row = f"unit:liberty:{CELL}/tt/present: a reason"
    item = ArcChecks(CELL, f"{CELL}/B->Y", False, f"left out of the library by {row}", [], row=row)
    item.failures.append("unseen delay playback: +3 ps")
    return item


@pytest.fixture
def stubbed(tmp_path, monkeypatch):
    """verify main() without ngspice; check() returns state.checks and keeps the outputs it was given."""
    monkeypatch.chdir(tmp_path)
    state = SimpleNamespace(checks=[], calls=0, during=None, published=None)

    def check(config, backend="loky", settings=None, log=print, folder=None, published=None):
        state.calls += 1
        state.published = published
        if state.during:
            state.during()
        return state.checks

    monkeypatch.setattr(verify, "check", check)
    monkeypatch.setattr(build, "run_id", lambda config: RUN)
    return state


@pytest.mark.parametrize("order", ["failing last", "failing first"])
def test_main_fails_on_a_failing_arc_in_either_order(stubbed, order):
    config = unit_config()
    write_checks(config)
    stubbed.checks = [left_out_arc(), failing_arc()]
    if order == "failing first":
        stubbed.checks.reverse()

    assert verify.main(config) is False
    record = verify_record(config)
    assert record["passed"] is False
    assert record["failures"] == [f"FAIL {LABEL} DC current 2.100 % of the peak"]
    assert [arc["arc"] for arc in record["arcs"]] == [item.label for item in stubbed.checks]


def test_main_passes_when_only_a_left_out_arc_misses(stubbed):
    config = unit_config()
    write_checks(config)
    stubbed.checks = [left_out_arc()]

    assert verify.main(config) is True
    record = verify_record(config)
    assert record["passed"] is True
    assert record["failures"] == []
    assert record["run"] == RUN and record["config"] == "unit.toml" and record["seeds"] == [1]
    assert record["bound"] == {"pct": 5.0, "ps": 2.0, "dc_pct_of_peak": 2.0}
    assert record["arcs"][0]["failures"] == ["unseen delay playback: +3 ps"]
    assert os.path.isfile(os.path.join(build.BUILD, "unit", "verify", "verify.md"))


def test_verify_killed_halfway_leaves_no_pass(stubbed):
    config = unit_config()
    write_checks(config)
    folder = os.path.join(build.BUILD, "unit", "verify")
    os.makedirs(folder)
    os.makedirs(os.path.join(folder, "xspice", "tt", CELL))
    for name, text in (("verify.json", json.dumps({"config": "unit.toml", "run": RUN, "passed": True})),
                       ("verify.md", "older summary\n"), ("worst_ramp.npz", "older traces\n"),
                       (os.path.join("xspice", "tt", CELL, "INVx2_ASAP7_75t_R_A_Y.sub"), "older tables\n")):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
    seen = []

    def killed():
        seen.append(verify_record(config))
        seen.append(sorted(os.listdir(folder)))
        raise KeyboardInterrupt

    stubbed.during = killed

    with pytest.raises(KeyboardInterrupt):
        verify.main(config)
    assert seen[0]["passed"] is False and seen[0]["failures"] == ["verify did not finish"]
    assert seen[1] == ["verify.json", "verify.log"]
    record = verify_record(config)
    assert record["passed"] is False and record["failures"] == ["KeyboardInterrupt: "]
    assert record["run"] == RUN


@pytest.mark.parametrize("changes, message", [
    (None,                                   "checks.json is missing, so no build of"),
    ({"passed": False, "failures": ["INVx2_ASAP7_75t_R/tt misses", "another"]},
     "records a build that did not pass (INVx2_ASAP7_75t_R/tt misses, and 1 more)"),
    ({"passed": "true"},                     "records a build that did not pass (no failure recorded)"),
    ({"config": "config/ci.toml"},          "checks.json is of config/ci.toml, not of"),
    ({"run": RUN.replace("5eed5eed5eed", "5eed5eed5eec")},
     "it is of code 5eed5eed5eec (commit 0123456789ab), and this run has code 5eed5eed5eed (commit 0123456789ab);"),
    ({"run": RUN.replace("feedfacecafe", "feedfacecafd")},
     "it is of configuration feedfacecafd, and this run has configuration feedfacecafe;"),
    ({"run": "unit run"},                    "its run identity 'unit run' does not read"),
    ({"outputs": None},                      "checks.json names no outputs"),
    ({"outputs": {"build/unit/lib/tt/adcurra_asap7_R_tt.lib": "0" * 64}},
     "build/unit/lib/tt/adcurra_asap7_R_tt.lib is gone since"),
])
def test_build_that_did_not_pass_here_stops_verify_in_one_line(stubbed, capsys, changes, message):
    source = case("config_unit.toml")
    config = unit_config(source)
    if changes is not None:
        write_checks(config, changes)

    assert cli.main(["verify", "--config", source]) == 1
    error = capsys.readouterr().err
    assert error.startswith("adcurra: error: ") and message in error
    assert f"run adcurra lib --config {source} first" in error
    assert len(error.strip().splitlines()) == 1
    assert stubbed.calls == 0
    assert not os.path.exists(build.playback_folder(config, "tt", CELL))
    assert not os.path.exists(os.path.join(build.BUILD, "unit", "verify", "verify.json"))


def test_garbled_checks_stop_verify(stubbed):
    config = unit_config()
    path = os.path.join(build.BUILD, "unit", "checks.json")
    os.makedirs(os.path.dirname(path))
    with open(path, "w") as handle:
        handle.write('{"config": "unit.toml", "passed": tr')

    with pytest.raises(VerifyError, match="checks.json does not parse"):
        verify.main(config)
    assert stubbed.calls == 0


@pytest.mark.parametrize("run", [RUN.replace("10:00", "09:12"),
                                 RUN.replace("0123456789ab", "0123456789ab with uncommitted changes"),
                                 RUN.replace("0123456789ab", "no git commit")])
def test_build_of_this_code_lets_verify_run(stubbed, run):
    config = unit_config()
    library = "build/unit/lib/tt/adcurra_asap7_R_tt.lib"
    os.makedirs(os.path.dirname(library))
    with open(library, "w") as handle:
        handle.write("library (adcurra_asap7_R_tt) { }\n")
    outputs = {library: hashlib.sha256(b"library (adcurra_asap7_R_tt) { }\n").hexdigest()}
    write_checks(config, {"run": run, "outputs": outputs})

    assert verify.main(config) is True
    assert stubbed.calls == 1 and stubbed.published == outputs
    assert verify_record(config)["outputs"] == outputs
    assert not os.path.exists(build.playback_folder(config, "tt", CELL))


def test_library_changed_since_the_build_stops_verify(stubbed):
    config = unit_config()
    library = "build/unit/lib/tt/adcurra_asap7_R_tt.lib"
    os.makedirs(os.path.dirname(library))
    with open(library, "w") as handle:
        handle.write("library (adcurra_asap7_R_tt) { edited }\n")
    write_checks(config, {"outputs": {library: hashlib.sha256(b"library (adcurra_asap7_R_tt) { }\n").hexdigest()}})

    with pytest.raises(VerifyError, match=re.escape(f"{library} has changed since")):
        verify.main(config)
    assert stubbed.calls == 0


@pytest.mark.parametrize("recorded, current, reason", [
    ("commit abc, code c0de, configuration 0a1b, 2026-12-19 10:00 UTC",
     "commit abd, code c0de, configuration 0a1b, 2026-12-20 11:00 UTC", ""),
    ("commit no git commit, code c0de, configuration 0a1b, 2026-12-19",
     "commit abc with uncommitted changes, code c0de, configuration 0a1b, 2026-12-20", ""),
    ("commit abc, code c0df, configuration 0a1b, x", "commit abc, code c0de, configuration 0a1b, x",
     "it is of code c0df (commit abc), and this run has code c0de (commit abc)"),
    ("commit abc, code c0de, configuration 0a1b, x", "commit abc, code c0df, configuration 0a1b, x",
     "it is of code c0de (commit abc), and this run has code c0df (commit abc)"),
    ("commit abc, code c0de, configuration 0a1c, x", "commit abc, code c0de, configuration 0a1b, x",
     "it is of configuration 0a1c, and this run has configuration 0a1b"),
    ("commit abc, configuration 0a1b, x", "commit abc, code c0de, configuration 0a1b, x",
     "its run identity 'commit abc, configuration 0a1b, x' does not read"),
    (None, "commit abc, code c0de, configuration 0a1b, x", "its run identity None does not read"),
])
def test_runs_match_on_code_and_configuration(recorded, current, reason):
    assert verify.other_run(recorded, current) == reason


def _earlier_pass(config):
    """Files of an earlier passing verify of the configuration, by path."""
    folder = os.path.join(build.BUILD, config.name, "verify")
    files = {"verify.json": json.dumps({"config": config.source, "run": RUN, "passed": True, "failures": []}),
             "verify.md": "earlier summary\n", "verify.log": "earlier log\n", "worst_ramp.npz": "earlier traces\n",
             os.path.join("xspice", "tt", CELL, f"{CELL}_csm_A_Y.sub"): "earlier tables\n"}
    for name, text in files.items():
        path = os.path.join(folder, name)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(text)
    return {os.path.join(folder, name): text for name, text in files.items()}


def _left_as_they_were(files):
    for path, text in files.items():
        with open(path) as handle:
            assert handle.read() == text, path


@pytest.mark.parametrize("refusal", ["unknown kit", "PDK_ROOT unset", "no wire file", "Latin-1 wire file",
                                     "no build", "no ngspice"])
def test_refused_start_leaves_an_earlier_pass(stubbed, capsys, monkeypatch, tmp_path, refusal):
    source = case("config_unit_nokit.toml" if refusal == "unknown kit" else "config_unit.toml")
    config = unit_config(source)
    if refusal != "no build":
        write_checks(config)
    earlier = _earlier_pass(config)
    if refusal == "PDK_ROOT unset":
        monkeypatch.delenv("PDK_ROOT")
    if refusal == "no ngspice":
        (tmp_path / "empty").mkdir()
        monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    wire = tmp_path / "flow" / "platforms" / "asap7" / "setRC.tcl"
    if "wire file" in refusal:
        # a platform that holds the kit's Liberty files and no setRC.tcl or a Latin-1 one
        wire.parent.mkdir(parents=True)
        (wire.parent / "lib").symlink_to(os.path.join(os.environ["FLOW_HOME"], "platforms", "asap7", "lib"))
        if refusal == "Latin-1 wire file":
            shutil.copyfile(case("wire_rc_latin1.tcl"), wire)
        monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    message = {"unknown kit":       "unknown kit 'nokit'; this project knows asap7",
               "PDK_ROOT unset":    "kit 'asap7' not found at asap7 (set PDK_ROOT and FLOW_HOME)",
               "no wire file":      f"kit file missing: {wire}",
               "Latin-1 wire file": f"kit file {wire}: byte 18 is not UTF-8",
               "no build":          "checks.json is missing, so no build of",
               "no ngspice":        "ngspice is not on PATH"}[refusal]

    assert cli.main(["verify", "--config", source]) == 1

    error = capsys.readouterr().err
    assert error.startswith("adcurra: error: ") and message in error
    assert len(error.strip().splitlines()) == 1
    assert stubbed.calls == 0
    _left_as_they_were(earlier)


def test_unwritable_verify_folder_fails_in_one_line(stubbed, capsys):
    source = case("config_unit.toml")
    write_checks(unit_config(source))
    with open(os.path.join(build.BUILD, "unit", "verify"), "w") as handle:
        handle.write("a file where the verify folder belongs\n")

    assert cli.main(["verify", "--config", source]) == 1
    error = capsys.readouterr().err
    assert error == f"adcurra: error: cannot write in {os.path.join(build.BUILD, 'unit', 'verify')}: File exists\n"
    assert stubbed.calls == 0
