# -----------------------------------------------------------------------------
# test_report.py    Report of device fits and closed-form times
# -----------------------------------------------------------------------------

import hashlib
import json
import os
import re
from types import SimpleNamespace

import numpy as np
import pytest

from adcurra import build, cli, devices, figures, nldm, report, verify
from adcurra.config import Config
from adcurra.report import ReportError
from adcurra.solver import Outcome

from conftest import case
from shared import THRESHOLDS

VDD   = 0.7
LOADS = [1e-15, 4e-15, 16e-15]
RUN   = "commit 0123456789ab, code 5eed5eed5eed, configuration feedfacecafe, 2026-12-19 10:00 UTC"


def _fit(beta, vt, lam):
    return devices.Fit(beta, vt, lam, VDD, (0.28, 0.49), (0.63, 0.7), 22, 8, 0.01, 0.0002, 1.2)


FITS = {"n": _fit(400e-6, 0.25, 0.2), "p": _fit(220e-6, 0.22, 0.6)}
FINS = {"n": 6, "p": 4}


def _study():
    grid = np.linspace(0.0, VDD, 71)
    sweeps, gates = {}, {}
    for polarity, fit in FITS.items():
        current = fit.current(grid[:, None], grid[None, :])
        sweeps[polarity] = devices.Sweep(grid, grid, current)
        cgg = 20e-18 + 40e-18 * grid / VDD
        gates[polarity] = devices.GateCapacitance(grid, cgg, cgg, cgg * 1.001, 1e5)
    estimates = report.closed_form(FITS, FINS, VDD, LOADS)
    model, direct = {}, {}
    for edge in ("fall", "rise"):
        for k, load in enumerate(LOADS):
            delay = estimates.values[(edge, "t_PHL" if edge == "fall" else "t_PLH")][k]
            direct[(edge, load)] = (delay * 2.0, delay * 3.0)
            model[(edge, load)] = (delay * 2.02, delay * 3.0, 1e-9)
    return report.FlavourStudy("R", "INVx2_ASAP7_75t_R", VDD, 5e-12, LOADS, FITS, sweeps, gates,
                               {"n": "nmos_rvt", "p": "pmos_rvt"}, estimates, model, direct)


def _config(devices_list=("R",), corners=("tt",)):
    return Config(name="unit", signoff="adcurra", kit="asap7", corners=list(corners), lib_dir="build/unit/lib",
                  cells=["INVx2_ASAP7_75t_R"], source="unit.toml", devices=list(devices_list))


# =============================================================================
# Closed-form times
# =============================================================================

def test_output_fall_takes_the_n_device_and_rise_the_p_device():
    estimates = report.closed_form(FITS, FINS, VDD, LOADS)
    n_beta, p_beta = 400e-6 * 6, 220e-6 * 4

    # tau_n = 1e-15 / (2.4e-3 * 0.45) = 0.92593 ps
    # t_PHL = tau_n * (2 * 0.25 / 0.45 + ln((2.1 - 1.0) / 0.7)) = 0.92593 * (1.11111 + 0.45199) = 1.44723 ps
    assert estimates.values[("fall", "t_PHL")][0] == pytest.approx(1.44723e-12, rel=1e-4, abs=0)
    # tau_p = 1e-15 / (0.88e-3 * 0.48) = 2.36742 ps
    # t_PLH = tau_p * (2 * 0.22 / 0.48 + ln((2.1 - 0.88) / 0.7)) = 2.36742 * (0.91667 + 0.55553) = 3.48530 ps
    assert estimates.values[("rise", "t_PLH")][0] == pytest.approx(3.48530e-12, rel=1e-4, abs=0)

    assert estimates.values[("fall", "t_FALL")] == pytest.approx(
        [devices.transition_time(n_beta, 0.25, VDD, c) for c in LOADS], rel=1e-6, abs=0)
    assert estimates.values[("rise", "t_RISE")] == pytest.approx(
        [devices.transition_time(p_beta, 0.22, VDD, c) for c in LOADS], rel=1e-6, abs=0)
    assert estimates.values[("rise", "0.69 Req CL, averaged")][2] == pytest.approx(
        0.69 * devices.req_averaged(p_beta, 0.22, 0.6, VDD) * LOADS[2], rel=1e-6, abs=0)
    assert estimates.values[("fall", "0.69 Req CL, simple")][1] == pytest.approx(
        0.69 * LOADS[1] / (n_beta * 0.45), rel=1e-6, abs=0)


def test_closed_form_times_grow_with_load():
    estimates = report.closed_form(FITS, FINS, VDD, LOADS)

    for values in estimates.values.values():
        assert values[0] < values[1] < values[2]
        assert values[2] == pytest.approx(16 * values[0], rel=1e-6, abs=0)


# =============================================================================
# Measured figures
# =============================================================================

def _tran(vout_end, delay):
    t = np.linspace(0.0, 100e-12, 1001)
    vin = np.interp(t, [0.0, 10e-12, 20e-12], [0.0, 0.0, VDD])
    vout = np.interp(t, [0.0, 10e-12 + delay, 20e-12 + delay, 100e-12], [VDD, VDD, 0.0, vout_end])
    return {"time": t, "v(n_a)": vin, "v(n_y)": vout}


class _Arc:
    pin, out, label = "A", "Y", "INVx2_ASAP7_75t_R A->Y"


def test_direct_figures_measure_each_case():
    keys = [("fall", 1e-15)]

    figures = report.direct_figures(_Arc(), keys, {"tran0.txt": _tran(0.0, 7e-12)}, VDD, THRESHOLDS)

    # input and output ramps of equal length, the output 7 ps later; 10-90 % of 10 ps is 8 ps
    assert figures[("fall", 1e-15)] == pytest.approx((7e-12, 8e-12), rel=1e-6, abs=0)


def test_direct_run_that_has_not_settled_fails():
    keys = [("fall", 1e-15)]

    with pytest.raises(ReportError, match="not settled"):
        report.direct_figures(_Arc(), keys, {"tran0.txt": _tran(0.0071 + 0.0001, 7e-12)}, VDD, THRESHOLDS)
    report.direct_figures(_Arc(), keys, {"tran0.txt": _tran(0.0069, 7e-12)}, VDD, THRESHOLDS)


def _inverter():
    arc = _Arc()
    arc.inverting = True
    return SimpleNamespace(vdd=VDD, arc=arc)


def test_model_miss_fails_the_report(monkeypatch):
    def missing(model, cases):
        return [Outcome(np.array([]), np.array([]), np.array([]), np.nan, np.nan, 12, miss="not settled")
                for _ in cases]

    monkeypatch.setattr(nldm, "solve", missing)

    with pytest.raises(ReportError, match="model misses at 1.00 fF, output fall: not settled"):
        report.model_figures(_inverter(), 5e-12, [1e-15], THRESHOLDS)


# =============================================================================
# Written report
# =============================================================================

def test_report_names_its_run_and_states_far_ratios(tmp_path):
    path = report.write([_study()], RUN, _config(), folder=str(tmp_path))

    text = open(path).read()
    assert f"Run: {RUN}." in text
    assert text.count(f"run {RUN}") == 2
    assert "| R | nmos_rvt | 400.0 | 0.250 | 0.200 |" in text
    assert "| R | pmos_rvt | 220.0 | 0.220 | 0.600 |" in text
    # the direct runs are twice t_PHL and t_PLH, so both read 0.50 times, far from 1
    assert "- t_PHL (output fall) is 0.50 times the direct run, far from 1 at every load." in text
    assert "- t_PLH (output rise) is 0.50 times the direct run, far from 1 at every load." in text
    assert "- The model's delay (output fall) is 1.01 times the direct run, within a factor of 1.25 of it." in text
    assert (tmp_path / "devices_R.png").stat().st_size > 10000
    assert (tmp_path / "inverter_R.png").stat().st_size > 10000

    record = json.loads((tmp_path / "report.json").read_text())
    assert record["run"] == RUN
    assert record["flavours"][0]["fins"] == FINS


def test_configuration_without_device_flavours_fails():
    with pytest.raises(ReportError, match="names no device flavours"):
        report.study(_config(()))


def test_configuration_of_two_corners_fails():
    with pytest.raises(ReportError, match="names corners tt, ss; the report covers one corner a run"):
        report.study(_config(corners=("tt", "ss")))


def test_command_with_an_unknown_flavour_fails_in_one_line(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    path = tmp_path / "config.toml"
    path.write_text('name = "unit"\nsignoff = "adcurra"\nkit = "asap7"\ncorners = ["tt"]\n'
                    'lib_dir = "build/unit/lib"\nseeds = [1]\ncells = ["INVx2_ASAP7_75t_R"]\ndevices = ["XL"]\n')

    assert cli.main(["report", "--config", str(path)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("adcurra: error: ") and "unknown device flavours XL" in error
    assert len(error.strip().splitlines()) == 1


def test_command_with_the_kit_nokit_fails_in_one_line(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    path = tmp_path / "config.toml"
    path.write_text('name = "unit"\nsignoff = "adcurra"\nkit = "nokit"\ncorners = ["tt"]\n'
                    'lib_dir = "build/unit/lib"\nseeds = [1]\ncells = ["INVx2_ASAP7_75t_R"]\n')

    assert cli.main(["report", "--config", str(path)]) == 1
    assert "adcurra: error: unknown kit 'nokit'" in capsys.readouterr().err
    assert (tmp_path / "build" / "unit" / "report" / "report.log").is_file()


# =============================================================================
# Ratios
# =============================================================================

def test_sentence_names_the_far_loads():
    sentence = report.ratio_sentence("t_PHL (output fall)", [0.79, 1.0, 1.26], LOADS)

    assert sentence == "t_PHL (output fall) is 0.79 to 1.26 times the direct run, far from 1 at 1.00 and 16.00 fF."


def test_sentence_with_loads_of_another_length_fails():
    with pytest.raises(ReportError, match="3 ratios for 2 loads"):
        report.ratio_sentence("t_PHL (output fall)", [0.79, 1.0, 1.26], LOADS[:2])


def test_ratio_table_divides_by_the_direct_run():
    item = _study()

    lines = report.ratio_table(item, "rise")

    assert lines[0] == ("| load (fF) | t_PLH | 0.69 Req CL, simple | 0.69 Req CL, averaged | t_RISE | model delay "
                        "| model slew |")
    first = [float(word) for word in lines[2].strip("| ").split(" | ")]
    # the direct delay is twice t_PLH and the direct slew three times it
    t_plh = item.estimates.values[("rise", "t_PLH")][0]
    t_rise = item.estimates.values[("rise", "t_RISE")][0]
    assert first[0] == pytest.approx(1.0, rel=1e-6, abs=0)
    assert first[1] == pytest.approx(0.5, abs=1e-3)
    assert first[4] == pytest.approx(t_rise / (3 * t_plh), abs=1e-3)
    assert first[5:] == pytest.approx([1.01, 1.0], abs=1e-3)


def test_window_cell_gives_vt_or_the_failure():
    grid = np.linspace(0.0, VDD, 71)
    sweep = devices.Sweep(grid, grid, FITS["n"].current(grid[:, None], grid[None, :]))

    # exact square law, Vt 0.25 V, so a window from 0.28 V fits it and one from 0.21 V starts below Vt
    assert report.window_cell(sweep, VDD, (0.4, 0.7)) == "Vt 0.250 V, residual 0.0 %"
    assert report.window_cell(sweep, VDD, (0.3, 0.6)).startswith("fails: drain current is not positive")


# =============================================================================
# Model figures at each input edge
# =============================================================================

def test_model_figures_take_the_input_edge_opposite_the_output(monkeypatch):
    # an inverter that answers a rising input 7 ps late and a falling one 13 ps late
    def delayed(model, cases):
        outcomes = []
        for item in cases:
            rising = item.wave.v[-1] > item.wave.v[0]
            delay = 7e-12 if rising else 13e-12
            t = np.linspace(0.0, item.wave.end + 50e-12, 4001)
            vin = np.interp(t, item.wave.t, item.wave.v)
            vout = VDD - np.interp(t - delay, item.wave.t, item.wave.v)
            outcomes.append(Outcome(t, vin, vout, 0.0, float(t[-1]), 0))
        return outcomes

    monkeypatch.setattr(nldm, "solve", delayed)

    measured = report.model_figures(_inverter(), 5e-12, [1e-15], THRESHOLDS)

    assert measured[("fall", 1e-15)][:2] == pytest.approx((7e-12, 5e-12), rel=0, abs=0.01e-12)
    assert measured[("rise", 1e-15)][:2] == pytest.approx((13e-12, 5e-12), rel=0, abs=0.01e-12)


# =============================================================================
# Errors of the histograms
# =============================================================================

def test_case_errors_are_the_model_less_the_direct_run():
    arc = {"cases": [
        {"gated": True, "miss": "", "direct_ps": [[10.0, 20.0]], "playback_ps": [[11.0, 18.0]],
         "solver_ps": [[9.0, 25.0]]},
        {"gated": False, "miss": "", "direct_ps": [[10.0, 20.0]], "playback_ps": [[30.0, 30.0]],
         "solver_ps": [[30.0, 30.0]]},
        {"gated": True, "miss": "direct: not settled", "direct_ps": None, "playback_ps": [[30.0, 30.0]],
         "solver_ps": None},
    ]}

    # 11 ps against 10 ps is +10 %, 18 ps against 20 ps is -10 %
    assert report.case_errors(arc, "playback") == (pytest.approx([10.0], rel=1e-9, abs=0),
                                                   pytest.approx([-10.0], rel=1e-9, abs=0))
    assert report.case_errors(arc, "solver") == (pytest.approx([-10.0], rel=1e-9, abs=0),
                                                 pytest.approx([25.0], rel=1e-9, abs=0))


def test_kit_errors_are_the_library_less_the_kit():
    rows = [("cell_fall", 11.0, 10.0), ("cell_rise", 9.0, 10.0), ("fall_transition", 9.0, 10.0),
            ("rise_transition", 12.0, 10.0)]

    delay, slew = report.kit_errors(rows)

    assert delay == pytest.approx([10.0, -10.0], rel=1e-9, abs=0)
    assert slew == pytest.approx([-10.0, 20.0], rel=1e-9, abs=0)


# =============================================================================
# Runs the report reads
# =============================================================================

CELL    = "INVx2_ASAP7_75t_R"
LIBRARY = os.path.join("build", "unit", "lib", "tt", "adcurra_asap7_R_tt.lib")
VERIFY  = os.path.join("build", "unit", "verify", "verify.json")
SIGNOFF = os.path.join("build", "signoff", "unit", "report.json")
REPORT  = os.path.join("build", "unit", "report")
LIB_DIGEST = hashlib.sha256(b"library unit\n").hexdigest()
ARC_RECORD = {"cell": CELL, "arc": f"{CELL}/A->Y", "gated": True, "cases": [
    {"gated": True, "miss": "", "direct_ps": [[10.0, 20.0]], "playback_ps": [[11.0, 18.0]], "solver_ps": [[9.0, 25.0]]},
]}
REFERENCE = ("cell,arc,timing_type,table,index,own_ps,kit_ps\n"
             f"{CELL},A-Y,combinational,cell_fall,0 0,11.0,10.0\n"
             f"{CELL},A-Y,combinational,fall_transition,0 0,9.0,10.0\n")


def _write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def _signoff(inputs, checks=("reference",)):
    _write(SIGNOFF, json.dumps({"inputs": inputs, "checks": {name: {"status": "pass"} for name in checks}}))


@pytest.fixture
def published(tmp_path, monkeypatch):
    """A passing verify, signoff's reference rows and the library it judged, for config_unit.toml."""
    monkeypatch.chdir(tmp_path)
    state = SimpleNamespace(source=case("config_unit.toml"), studies=0, histograms={}, written=[])
    _write(VERIFY, json.dumps({"run": RUN, "config": state.source, "passed": True, "failures": [],
                               "outputs": {LIBRARY: LIB_DIGEST}, "arcs": [ARC_RECORD]}))
    t = np.linspace(0.0, 50e-12, 11)
    for family in verify.FAMILIES:
        np.savez(os.path.join(os.path.dirname(VERIFY), f"worst_{family}.npz"), direct_t=t, direct_vin=t * 0,
                 direct_vout=t * 0, label=f"{CELL}/A->Y", describe=f"{family} rise", share=0.5)
    _write(os.path.join("build", "signoff", "unit", "models", "reference.tt.csv"), REFERENCE)
    _write(LIBRARY, "library unit\n")
    _signoff({LIBRARY: LIB_DIGEST})

    def study(config, backend="loky", settings=None, log=None):
        state.studies += 1
        return [_study()]

    def drawn(*args):
        state.written.append(os.path.basename(args[-1]))
        with open(args[-1], "wb") as handle:
            handle.write(b"png")

    def histograms(title, series, identity, path):
        state.histograms[title] = series
        drawn(path)

    monkeypatch.setattr(report, "study", study)
    monkeypatch.setattr(figures, "device_figure", drawn)
    monkeypatch.setattr(figures, "inverter_figure", lambda item, identity, path, delays: drawn(path))
    monkeypatch.setattr(figures, "worst_waveform", drawn)
    monkeypatch.setattr(figures, "error_histograms", histograms)
    monkeypatch.setattr(build, "run_id", lambda config: RUN)
    return state


def test_report_of_a_passing_verify_leaves_no_stale_figure(published):
    folder = REPORT
    _write(os.path.join(folder, "errors_NAND2xp5_ASAP7_75t_R_A_Y.png"), "figure of an earlier report")

    assert cli.main(["report", "--config", published.source]) == 0

    assert published.studies == 1
    assert sorted(os.listdir(folder)) == sorted(published.written + ["report.log", "report.md", "report.json"])
    assert "errors_NAND2xp5_ASAP7_75t_R_A_Y.png" not in os.listdir(folder)
    assert "errors_INVx2_ASAP7_75t_R_A_Y.png" in published.written
    # playback 11 ps against 10 ps is +10 %, Liberty 9 ps against the kit's 10 ps is -10 %
    assert published.histograms == {f"{CELL}/A->Y": {
        "playback against direct": (pytest.approx([10.0], rel=1e-9, abs=0), pytest.approx([-10.0], rel=1e-9, abs=0)),
        "solver against direct": (pytest.approx([-10.0], rel=1e-9, abs=0), pytest.approx([25.0], rel=1e-9, abs=0)),
        "Liberty against kit": (pytest.approx([10.0], rel=1e-9, abs=0), pytest.approx([-10.0], rel=1e-9, abs=0)),
    }}


def test_report_cites_the_references_by_title_and_section(published):
    assert cli.main(["report", "--config", published.source]) == 0

    with open(os.path.join(REPORT, "report.md")) as handle:
        text = handle.read()
    assert 'the lecture notes *CMOS Inverter Switching Characteristic* (section "RC models")' in text
    assert ('the slides *CMOS Inverter: Dynamic Behavior (Performance)* (section '
            '"(Dis)charge Time and Equivalent R_on")') in text
    assert '(sections "Fall time", "Rise time" and "t_PHL and t_PLH")' in text
    assert ".txt" not in text and "switching notes" not in text


@pytest.mark.parametrize("record, message", [
    (None, "verify.json is missing, so no verify of {source} passed; run adcurra verify --config {source} first"),
    ("{\"run\": ", "verify.json does not parse"),
    ([], "verify.json holds no verify record"),
    ({"passed": False, "failures": ["FAIL INVx2_ASAP7_75t_R/A->Y DC current"]},
     "records a verify that did not pass (FAIL INVx2_ASAP7_75t_R/A->Y DC current)"),
    ({"passed": None, "failures": ["verify did not finish"]}, "did not pass (verify did not finish)"),
    ({"config": "config/ci.toml"}, "verify.json is of config/ci.toml, not of {source}"),
    ({"run": RUN.replace("5eed5eed5eed", "5eed5eed5eec")},
     "it is of code 5eed5eed5eec (commit 0123456789ab), and this run has code 5eed5eed5eed (commit 0123456789ab); "
     "run adcurra verify"),
    ({"run": RUN.replace("feedfacecafe", "feedfacecafd")},
     "it is of configuration feedfacecafd, and this run has configuration feedfacecafe;"),
    ({"arcs": None}, "verify.json holds no arcs"),
    ({"outputs": None}, "verify.json names no outputs"),
    ({"outputs": {LIBRARY: "0" * 64}}, f"{LIBRARY} has changed since {VERIFY} was written"),
    ({"outputs": {LIBRARY.replace("_R_", "_L_"): LIB_DIGEST}},
     f"{LIBRARY.replace('_R_', '_L_')} is gone since {VERIFY} was written"),
])
def test_report_without_a_passing_verify_here_fails_in_one_line(published, capsys, record, message):
    _write(os.path.join(REPORT, "report.md"), "report of an earlier run\n")
    if record is None:
        os.remove(VERIFY)
    elif isinstance(record, str):
        _write(VERIFY, record)
    elif isinstance(record, list):
        _write(VERIFY, json.dumps(record))
    else:
        with open(VERIFY) as handle:
            data = json.load(handle)
        data.update(record)
        _write(VERIFY, json.dumps(data))

    assert cli.main(["report", "--config", published.source]) == 1
    error = capsys.readouterr().err
    assert error.startswith("adcurra: error: ") and message.format(source=published.source) in error
    assert len(error.strip().splitlines()) == 1
    assert published.studies == 0
    assert not os.path.exists(os.path.join(REPORT, "report.md"))


def test_reference_older_than_the_library_fails_in_one_line(published, capsys):
    # built and verified again with one byte more, and not yet judged by signoff
    _write(LIBRARY, "library unit\n\n")
    with open(VERIFY) as handle:
        data = json.load(handle)
    data["outputs"] = {LIBRARY: hashlib.sha256(b"library unit\n\n").hexdigest()}
    _write(VERIFY, json.dumps(data))

    assert cli.main(["report", "--config", published.source]) == 1
    error = capsys.readouterr().err
    assert error.startswith("adcurra: error: ")
    assert (f"{LIBRARY} has changed since signoff judged it, so the reference table is older than the library "
            f"({SIGNOFF}); run signoff on unit again") in error
    assert len(error.strip().splitlines()) == 1
    assert published.studies == 0


def test_library_changed_since_verify_fails_in_one_line(published, capsys):
    _write(LIBRARY, "library unit\n\n")

    assert cli.main(["report", "--config", published.source]) == 1
    error = capsys.readouterr().err
    assert f"{LIBRARY} has changed since {VERIFY} was written" in error
    assert len(error.strip().splitlines()) == 1


def test_library_written_again_unchanged_keeps_the_reference(published):
    # a passing build replaces the file, newer than the reference, with the same text
    _write(LIBRARY, "library unit\n")
    later = os.path.getmtime(os.path.join("build", "signoff", "unit", "models", "reference.tt.csv")) + 60
    os.utime(LIBRARY, (later, later))

    assert report.judged_libraries(_unit(), "tt", {LIBRARY: LIB_DIGEST}) == SIGNOFF


def test_gated_cell_without_reference_rows_fails(published, capsys):
    _write(os.path.join("build", "signoff", "unit", "models", "reference.tt.csv"),
           REFERENCE.replace(CELL, "INVx2_ASAP7_75t_L"))

    assert cli.main(["report", "--config", published.source]) == 1
    error = capsys.readouterr().err
    assert f"has no row of {CELL}, which is in the library" in error
    assert len(error.strip().splitlines()) == 1


@pytest.mark.parametrize("damage", [b"", b"PK\x03\x04 cut short"])
def test_damaged_worst_case_traces_fail_in_one_line(published, capsys, damage):
    with open(os.path.join(os.path.dirname(VERIFY), "worst_tail.npz"), "wb") as handle:
        handle.write(damage)

    assert cli.main(["report", "--config", published.source]) == 1
    error = capsys.readouterr().err
    assert error.startswith("adcurra: error: ") and "worst_tail.npz does not read" in error
    assert len(error.strip().splitlines()) == 1


def test_unwritable_report_folder_fails_in_one_line(published, capsys):
    os.makedirs(os.path.join("build", "unit"), exist_ok=True)
    with open(os.path.join("build", "unit", "report"), "w") as handle:
        handle.write("a file where the report folder belongs\n")

    assert cli.main(["report", "--config", published.source]) == 1
    error = capsys.readouterr().err
    assert error.startswith("adcurra: error: cannot write in build/unit/report")
    assert len(error.strip().splitlines()) == 1


def _unit():
    return Config(name="unit", signoff="unit", kit="asap7", corners=["tt"], lib_dir="build/unit/lib",
                  cells=[CELL], source="unit.toml", devices=["R"])


@pytest.mark.parametrize("change, message", [
    ("no signoff report", f"{SIGNOFF} is missing, so the libraries that signoff judged are not known"),
    ("garbled signoff report", f"{SIGNOFF} does not parse"),
    ("no inputs", f"{SIGNOFF} records no inputs"),
    ("no reference check", "the last signoff run of unit left out its reference check"),
    ("reference check failed", "signoff's reference check ended 'fail', not 'pass'"),
    ("other library judged", f"{LIBRARY} is not among the inputs of the last signoff run"),
    ("older library beside", "signoff judged build/unit/lib/tt/adcurra_asap7_L_tt.lib, which the build of"),
    ("library not written", f"signoff judged {LIBRARY}, which the build of unit.toml did not write"),
])
def test_reference_of_other_libraries_fails(published, change, message):
    outputs = {LIBRARY: LIB_DIGEST}
    if change == "no signoff report":
        os.remove(SIGNOFF)
    elif change == "garbled signoff report":
        _write(SIGNOFF, '{"inputs": {')
    elif change == "no inputs":
        _write(SIGNOFF, json.dumps({"checks": {"reference": {}}}))
    elif change == "no reference check":
        _signoff({LIBRARY: LIB_DIGEST}, checks=("faults",))
    elif change == "reference check failed":
        _write(SIGNOFF, json.dumps({"inputs": {LIBRARY: LIB_DIGEST}, "checks": {"reference": {"status": "fail"}}}))
    elif change == "other library judged":
        _signoff({LIBRARY.replace("_R_", "_L_"): LIB_DIGEST})
    elif change == "older library beside":
        _signoff({LIBRARY: LIB_DIGEST, LIBRARY.replace("_R_", "_L_"): LIB_DIGEST})
    else:
        outputs = {}

    with pytest.raises(ReportError, match=re.escape(message)):
        report.judged_libraries(_unit(), "tt", outputs)


def test_reference_check_left_open_fails(published):
    _write(SIGNOFF, json.dumps({"inputs": {LIBRARY: LIB_DIGEST}, "checks": {"reference": {"status": "open"}}}))
    with pytest.raises(ReportError, match=re.escape("signoff's reference check ended 'open', not 'pass'")):
        report.judged_libraries(_unit(), "tt", {LIBRARY: LIB_DIGEST})
