# -----------------------------------------------------------------------------
# test_ngspice.py    Log checks, wrdata reading, cache keys and runs
# -----------------------------------------------------------------------------

import os

import numpy as np
import pytest

from adcurra import ngspice
from adcurra.ngspice import RunError, Run, cache_key, check_log, named_files, read_table, simulator_identity

from conftest import case

DIVIDER   = ["v-sweep", "v(out)", "i(V1)"]
AC_NAMES  = ["frequency", "cin", "cout"]
SIMULATOR = "simulator-under-test"


def _text(name):
    with open(case(name)) as handle:
        return handle.read()


def _log_with(line):
    """The clean log with one more line before its row count."""
    text = _text("ngspice_clean_log.txt")
    assert text.count("No. of Data Rows") == 1
    return text.replace("No. of Data Rows", line + "\nNo. of Data Rows")


# =============================================================================
# Log check
# =============================================================================

def test_clean_log_with_model_warnings_passes():
    text = _text("ngspice_clean_log.txt")
    assert "Warning: Model issue" in text
    check_log(text, 0)


def test_nonzero_exit_fails():
    with pytest.raises(RunError, match="exited with 1"):
        check_log(_text("ngspice_clean_log.txt"), 1)


@pytest.mark.parametrize("line", [
    "Error on line 4 or its substitute:",
    "tran simulation(s) aborted",
    "doAnalyses: TRAN:  timestep too small; time = 1.0e-10",
])
def test_failure_line_fails(line):
    text = _log_with(line)
    with pytest.raises(RunError, match="ngspice log"):
        check_log(text, 0)


def test_timestep_line_as_ngspice_writes_it_fails():
    line = 'doAnalyses: TRAN:  Timestep too small; time = 9.99738e-10, timestep = 7.32165e-24: trouble with node "a"'
    text = _log_with(line)
    with pytest.raises(RunError):
        check_log(text, 0)


# =============================================================================
# wrdata files
# =============================================================================

def test_good_table_gives_columns():
    data = read_table(case("ngspice_good.txt"), DIVIDER, 5)

    assert list(data) == DIVIDER
    assert data["v-sweep"] == pytest.approx([0.0, 0.25, 0.5, 0.75, 1.0], rel=1e-9, abs=0)
    assert data["v(out)"] == pytest.approx([0.0, 0.1875, 0.375, 0.5625, 0.75], rel=1e-9, abs=0)
    # 1 V across 1k + 3k draws 0.25 mA out of the source
    assert data["i(V1)"][-1] == pytest.approx(-2.5e-4, rel=1e-9, abs=0)


@pytest.mark.parametrize("name, rows, message", [
    ("ngspice_missing.txt", 5, "missing"),
    ("ngspice_empty.txt",   5, "empty"),
    ("ngspice_short.txt",   5, "4 rows"),
    ("ngspice_extra.txt",   5, "6 rows"),
    ("ngspice_nan.txt",     5, "NaN"),
    ("ngspice_token.txt",   5, "does not parse"),
    ("ngspice_columns.txt", 5, "4 columns"),
    ("ngspice_ragged.txt",  5, "does not parse"),
])
def test_bad_table_fails(name, rows, message):
    with pytest.raises(RunError, match=message):
        read_table(case(name), DIVIDER, rows)


@pytest.mark.parametrize("names", [
    ["v-sweep", "v(in)", "i(V1)"],
    ["v-sweep", "i(V1)", "v(out)"],
    ["v-sweep", "v(out)"],
    ["v-sweep", "v(out)", "i(V1)", "i(V2)"],
])
def test_wrong_vector_names_fail(names):
    with pytest.raises(RunError, match="has vectors"):
        read_table(case("ngspice_good.txt"), names, 5)


def test_appended_complex_table_keeps_real_parts():
    data = read_table(case("ngspice_appended.txt"), AC_NAMES, 3)

    assert data["frequency"] == pytest.approx([1e8, 1e8, 1e8], rel=1e-9, abs=0)
    assert data["cin"] == pytest.approx([1.1e-16, 1.2e-16, 1.3e-16], rel=1e-9, abs=0)
    assert data["cout"] == pytest.approx([3.1e-16, 3.2e-16, 3.3e-16], rel=1e-9, abs=0)


def test_appended_table_counts_rows_without_headers():
    with pytest.raises(RunError, match="3 rows, expected 4"):
        read_table(case("ngspice_appended.txt"), AC_NAMES, 4)


# =============================================================================
# Named files
# =============================================================================

def test_named_files_found():
    deck = "\n".join([
        "* title line",
        ".include ../models/card.pm",
        ".INC \"../models/quoted.pm\"",
        ".lib ../models/corners.lib tt",
        ".model tab table2d (offset=0.0 gain=1 order=2 file=\"../tables/inv.table\")",
        ".control",
        "pre_osdi ../osdi/early.osdi",
        "osdi ../osdi/late.osdi",
        ".endc",
    ])
    assert named_files(deck) == ["../models/card.pm", "../models/quoted.pm", "../models/corners.lib",
                                 "../tables/inv.table", "../osdi/early.osdi", "../osdi/late.osdi"]


def test_commented_lines_name_no_file():
    deck = "\n".join([
        "* title line",
        "* .include ../models/card.pm",
        "   *pre_osdi ../osdi/early.osdi",
        "*.model tab table2d (file=\"../tables/inv.table\")",
        ".include ../netlists/cell.sp",
    ])
    assert named_files(deck) == ["../netlists/cell.sp"]


# =============================================================================
# Cache key
# =============================================================================

@pytest.fixture
def named(tmp_path):
    """Deck, run folder and the four kinds of file a deck names."""
    files = {
        "card":    tmp_path / "kit" / "card.pm",
        "osdi":    tmp_path / "kit" / "device.osdi",
        "netlist": tmp_path / "netlists" / "cell.sp",
        "table":   tmp_path / "tables" / "inv.table",
    }
    for name, path in files.items():
        path.parent.mkdir(exist_ok=True)
        path.write_bytes(f"{name} contents\n".encode())
    deck = "\n".join([
        "* cache key deck",
        ".include ../../kit/card.pm",
        ".include ../../netlists/cell.sp",
        ".model tab table2d (order=2 file=\"../../tables/inv.table\")",
        ".control",
        "pre_osdi ../../kit/device.osdi",
        ".endc",
        ".end",
    ])
    return deck, str(tmp_path / "runs" / "run"), files


def test_key_is_repeatable(named):
    deck, base, _ = named
    assert cache_key(deck, base, SIMULATOR) == cache_key(deck, base, SIMULATOR)


def test_key_follows_deck_text(named):
    deck, base, _ = named
    assert cache_key(deck + "\n* one more line", base, SIMULATOR) != cache_key(deck, base, SIMULATOR)


@pytest.mark.parametrize("kind", ["card", "osdi", "netlist", "table"])
def test_key_follows_named_file_bytes(named, kind):
    deck, base, files = named
    before = cache_key(deck, base, SIMULATOR)

    files[kind].write_bytes(files[kind].read_bytes() + b"x")
    assert cache_key(deck, base, SIMULATOR) != before


def test_key_follows_simulator(named):
    deck, base, _ = named
    assert cache_key(deck, base, SIMULATOR + "2") != cache_key(deck, base, SIMULATOR)


def test_key_of_deck_naming_missing_file_fails(named):
    deck, base, files = named
    files["table"].unlink()
    with pytest.raises(RunError, match="missing file"):
        cache_key(deck, base, SIMULATOR)


# =============================================================================
# Simulator identity
# =============================================================================

VERSION = "******\n** ngspice-45 : Circuit level simulation program\n** Compiled with KLU\n******\n"


@pytest.fixture
def install(tmp_path):
    """Binary, spinit, one code model and a spinit line to an OSDI file that is absent."""
    binary = tmp_path / "bin" / "ngspice"
    model = tmp_path / "lib" / "analog.cm"
    spinit = tmp_path / "share" / "spinit"
    for path in (binary, model, spinit):
        path.parent.mkdir(exist_ok=True)
    binary.write_bytes(b"\x7fELF binary")
    model.write_bytes(b"analog code model")
    spinit.write_text("* Standard ngspice init file\n"
                      "if $?xspice_enabled\n"
                      f" codemodel {model}\n"
                      "end\n"
                      "if $?osdi_enabled\n"
                      f" osdi {tmp_path / 'lib' / 'absent.osdi'}\n"
                      "end\n")
    return binary, model, spinit


def _identity(binary, spinit, version=VERSION):
    return simulator_identity(str(binary), version, str(spinit))


def test_identity_is_repeatable_with_missing_osdi_file(install):
    binary, _, spinit = install
    assert _identity(binary, spinit) == _identity(binary, spinit)


def test_identity_follows_binary(install):
    binary, _, spinit = install
    before = _identity(binary, spinit)
    binary.write_bytes(b"\x7fELF binary, rebuilt")
    assert _identity(binary, spinit) != before


def test_identity_follows_version_after_first_line(install):
    binary, _, spinit = install
    changed = VERSION.replace("ngspice-45", "ngspice-46")
    assert changed.splitlines()[0] == VERSION.splitlines()[0] == "******"
    assert _identity(binary, spinit, changed) != _identity(binary, spinit)


def test_identity_follows_spinit(install):
    binary, _, spinit = install
    before = _identity(binary, spinit)
    spinit.write_text(spinit.read_text() + "set ngbehavior=hsa\n")
    assert _identity(binary, spinit) != before


def test_identity_follows_code_model(install):
    binary, model, spinit = install
    before = _identity(binary, spinit)
    model.write_bytes(b"analog code model, patched")
    assert _identity(binary, spinit) != before


# =============================================================================
# Runs
# =============================================================================

def _job(deck=None, rows=5):
    deck = _text("ngspice_divider.sp") if deck is None else deck
    return Run("divider", deck, {"divider.txt": (DIVIDER, rows)})


def _cache_files(settings):
    if not os.path.isdir(settings.cache):
        return []
    return [name for _, _, names in os.walk(settings.cache) for name in names]


def test_run_then_cache(settings, monkeypatch):
    identity = ngspice.simulator_digest()
    results, cached = ngspice.run(_job(), settings)

    assert cached is False
    data = results["divider.txt"]
    assert data["v-sweep"] == pytest.approx([0.0, 0.25, 0.5, 0.75, 1.0], rel=1e-9, abs=0)
    # 3k of 4k: v(out) = 0.75 V1, and the source gives V1 / 4k
    assert data["v(out)"] == pytest.approx(0.75 * data["v-sweep"], abs=1e-9)
    assert data["i(V1)"] == pytest.approx(-data["v-sweep"] / 4e3, abs=1e-12)
    assert len(_cache_files(settings)) == 1
    assert os.listdir(settings.runs) == []

    # no ngspice may start for the second call
    def no_simulator():
        raise AssertionError("ngspice started for a cached run")
    monkeypatch.setattr(ngspice, "simulator", no_simulator)

    again, cached = ngspice.run(_job(), settings, identity)
    assert cached is True
    assert os.listdir(settings.runs) == []
    for name in DIVIDER:
        assert np.array_equal(again["divider.txt"][name], data[name])


def test_run_with_syntax_error_fails_and_is_not_cached(settings):
    job = _job(_text("ngspice_syntax.sp"))
    for _ in range(2):
        with pytest.raises(RunError, match="divider run in"):
            ngspice.run(job, settings)
    assert _cache_files(settings) == []

    # the failed run folder stays for the developer, with the log
    (folder,) = os.listdir(settings.runs)
    with open(os.path.join(settings.runs, folder, "run.log")) as handle:
        log = handle.read()
    assert "Error on line 4" in log
    with pytest.raises(RunError, match="ngspice log: Error on line 4"):
        check_log(log, 0)


def test_run_with_error_and_clean_exit_fails_and_is_not_cached(settings):
    # ngspice exits 0 after an unknown vector in wrdata and only says so on stderr
    deck = _text("ngspice_divider.sp").replace("wrdata divider.txt v(out)", "wrdata divider.txt v(nonode)")
    assert "v(nonode)" in deck
    job = _job(deck)
    for _ in range(2):
        with pytest.raises(RunError, match="ngspice log: Error: no such vector nonode"):
            ngspice.run(job, settings)
    assert _cache_files(settings) == []


def test_run_one_row_short_fails_and_is_not_cached(settings):
    for _ in range(2):
        with pytest.raises(RunError, match="5 rows, expected 6"):
            ngspice.run(_job(rows=6), settings)
    assert _cache_files(settings) == []


def test_run_with_dropped_instance_line_fails(settings):
    deck = _text("ngspice_divider.sp").replace("R2  out 0   3k", "R2  out 0")
    assert "R2  out 0\n" in deck
    with pytest.raises(RunError):
        ngspice.run(_job(deck), settings)
