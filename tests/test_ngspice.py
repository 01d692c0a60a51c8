# -----------------------------------------------------------------------------
# test_ngspice.py    Log checks, wrdata, cache keys and entries, runs
# -----------------------------------------------------------------------------

import io
import json
import os
import shutil
import signal
import subprocess
import sys
import time

import numpy as np
import pytest

from adcurra import ngspice
from adcurra.ngspice import (RunError, Run, Settings, cache_key, check_log, load_entry, named_files, read_table,
                             simulator_identity)

from conftest import HERE, case

ROOT      = os.path.dirname(HERE)
DIVIDER   = ["v-sweep", "v(out)", "i(V1)"]
DIODE     = ["v-sweep", "v(out)", "i(V1)"]
AC_NAMES  = ["frequency", "cin", "cout"]
SIMULATOR = "simulator-under-test"
MARKER    = "STRAYSPINIT"
POLLS     = 400                            # of POLL seconds each
POLL      = 0.05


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


def test_identity_follows_osdi_file(install):
    # the spinit text is the same both times, so only the OSDI file's own digest can tell them apart
    binary, model, spinit = install
    osdi = model.parent / "bsimcmg.osdi"
    osdi.write_bytes(b"bsimcmg osdi")
    spinit.write_text(spinit.read_text().replace("end\n", f" osdi {osdi}\nend\n", 1))
    before = _identity(binary, spinit)
    osdi.write_bytes(b"bsimcmg osdi, rebuilt")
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
    results, cached, note = ngspice.run(_job(), settings)

    assert cached is False
    assert note == ""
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

    again, cached, note = ngspice.run(_job(), settings, identity)
    assert cached is True
    assert note == ""
    assert os.listdir(settings.runs) == []
    for name in DIVIDER:
        assert np.array_equal(again["divider.txt"][name], data[name])


def test_run_with_syntax_error_fails_and_is_not_cached(settings):
    job = _job(_text("ngspice_syntax.sp"))
    for _ in range(2):
        with pytest.raises(RunError, match="divider run in"):
            ngspice.run(job, settings)
    assert _cache_files(settings) == []

    # each failed run folder stays for the developer, with its log
    folders = os.listdir(settings.runs)
    assert len(folders) == 2
    for folder in folders:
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


def test_run_without_dc_solution_ends_with_a_named_failure(settings):
    # ngspice's own counts end it: no time limit is set here or in the product
    job = Run("nosolution", _text("ngspice_no_solution.sp"), {"nosolution.txt": (["v-sweep", "v(n)"], 5)})
    with pytest.raises(RunError, match="nosolution run in .*ngspice log: .*(Transient op|operating point)"):
        ngspice.run(job, settings)
    assert _cache_files(settings) == []

    # the search ran with the bound of the deck, 50 steps of 0.2 ps up to 10 ps
    folder, = os.listdir(settings.runs)
    with open(os.path.join(settings.runs, folder, "run.log")) as handle:
        log = handle.read()
    assert "Optran step size set to 2.000000e-13, (stepsize = finaltime / 50)" in log
    assert "Transient op failed" in log


def test_run_settled_by_the_transient_search_fails(settings):
    job = Run("searched", _text("ngspice_transient_op.sp"), {"op.txt": (["v(out)"], 1)})
    with pytest.raises(RunError, match="searched run in .*ngspice log: Note: Transient op started"):
        ngspice.run(job, settings)
    assert _cache_files(settings) == []


def test_every_deck_bounds_the_transient_search():
    folder = os.path.join(ROOT, "adcurra", "decks")
    decks = sorted(name for name in os.listdir(folder) if name.endswith(".sp"))
    assert len(decks) == 15
    for name in decks:
        with open(os.path.join(folder, name)) as handle:
            lines = handle.read().splitlines()
        control = lines.index(".control")
        analysis = next(k for k, line in enumerate(lines) if line.split()[:1] in (["dc"], ["op"], ["tran"], ["ac"])
                        or line == "${body}")
        assert "optran 1 1 1 1p 10p 0" in lines[control:analysis], name


# =============================================================================
# Damaged cache entries
# =============================================================================

def _npz(arrays):
    buffer = io.BytesIO()
    np.savez_compressed(buffer, **arrays)
    return buffer.getvalue()


def _npy(arrays):
    buffer = io.BytesIO()
    np.save(buffer, arrays["divider.txt:v(out)"])
    return buffer.getvalue()


def _garbled(whole):
    third = len(whole) // 3
    return whole[:third] + b"\xa5" * 64 + whole[third + 64:]


def _with_nan(arrays):
    out = arrays["divider.txt:v(out)"].copy()
    out[2] = np.nan
    return _npz(dict(arrays, **{"divider.txt:v(out)": out}))


# each from the whole entry's bytes and its arrays
DAMAGES = {
    "half":           (lambda whole, arrays: whole[:len(whole) // 2],  "does not open: File is not a zip file"),
    "garbled":        (lambda whole, arrays: _garbled(whole),           "does not load"),
    "text":           (lambda whole, arrays: b"not an archive\n",       "is not a zip archive"),
    "empty":          (lambda whole, arrays: b"",                       "is not a zip archive"),
    "npy":            (lambda whole, arrays: _npy(arrays),              "is not a zip archive"),
    "missing vector": (lambda whole, arrays: _npz({n: v for n, v in arrays.items() if "i(V1)" not in n}),
                       r"holds vectors .*, expected"),
    "extra vector":   (lambda whole, arrays: _npz(dict(arrays, **{"divider.txt:v(in)": arrays["divider.txt:v(out)"]})),
                       r"holds vectors .*, expected"),
    "short":          (lambda whole, arrays: _npz({n: v[:-1] for n, v in arrays.items()}),
                       r"has shape \(4,\), expected \(5,\)"),
    "nan":            (lambda whole, arrays: _with_nan(arrays),         "holds NaN or infinity"),
    "integers":       (lambda whole, arrays: _npz({n: np.arange(5) for n in arrays}),
                       "is not an array of floats"),
}


def _entry(settings, identity):
    key = cache_key(_job().deck, os.path.join(settings.runs, "run"), identity)
    return os.path.join(settings.cache, key[:2], key + ".npz")


@pytest.mark.parametrize("name", DAMAGES)
def test_damaged_entry_is_removed_and_run_again(settings, name):
    damage, reason = DAMAGES[name]
    identity = ngspice.simulator_digest()
    first, _, _ = ngspice.run(_job(), settings, identity)
    entry = _entry(settings, identity)
    with open(entry, "rb") as handle:
        whole = handle.read()
    with np.load(entry) as data:
        arrays = {vector: data[vector] for vector in data.files}

    with open(entry, "wb") as handle:
        handle.write(damage(whole, arrays))
    with pytest.raises(ngspice.DamagedEntry, match=reason):
        load_entry(entry, _job().outputs)

    results, cached, note = ngspice.run(_job(), settings, identity)
    assert cached is False
    assert note.startswith(f"removed damaged cache entry {entry}: ")
    assert "\n" not in note
    for vector in DIVIDER:
        assert np.array_equal(results["divider.txt"][vector], first["divider.txt"][vector])

    # written again whole
    assert sorted(load_entry(entry, _job().outputs)) == sorted(arrays)
    assert _cache_files(settings) == [os.path.basename(entry)]
    _, cached, note = ngspice.run(_job(), settings, identity)
    assert cached is True and note == ""


def test_entry_for_other_outputs_is_damaged(settings):
    identity = ngspice.simulator_digest()
    ngspice.run(_job(), settings, identity)
    entry = _entry(settings, identity)

    load_entry(entry, {"divider.txt": (DIVIDER, 5)})
    with pytest.raises(ngspice.DamagedEntry, match="has shape"):
        load_entry(entry, {"divider.txt": (DIVIDER, 6)})
    with pytest.raises(ngspice.DamagedEntry, match="has shape"):
        load_entry(entry, {"divider.txt": (DIVIDER, 4)})
    with pytest.raises(ngspice.DamagedEntry, match="holds vectors"):
        load_entry(entry, {"divider.txt": (DIVIDER[:2], 5)})
    with pytest.raises(ngspice.DamagedEntry, match="holds vectors"):
        load_entry(entry, {"other.txt": (DIVIDER, 5)})


# =============================================================================
# Run environment
# =============================================================================

def test_install_names_spinit_beside_binary():
    found = ngspice.simulator_install()
    prefix = os.path.dirname(os.path.dirname(found.binary))
    assert found.binary == os.path.realpath(shutil.which("ngspice"))
    assert found.spinit == os.path.join(prefix, "share", "ngspice", "scripts", "spinit")
    assert found.digest == ngspice.simulator_digest()


def test_environment_drops_spice_variables(monkeypatch, tmp_path):
    for name in ("SPICE_SCRIPTS", "SPICE_LIB_DIR", "SPICE_ASCIIRAWFILE", "NGSPICE_INPUT_DIR"):
        monkeypatch.setenv(name, str(tmp_path / "stray"))
    monkeypatch.setenv("NGSPICE", "kept")
    spinit = str(tmp_path / "share" / "ngspice" / "scripts" / "spinit")

    env = ngspice.run_environment(str(tmp_path / "run"), spinit)
    assert sorted(name for name in env if name.startswith(("SPICE", "NGSPICE_"))) == ["SPICE_SCRIPTS"]
    assert env["SPICE_SCRIPTS"] == os.path.dirname(spinit)
    assert env["HOME"] == str(tmp_path / "run")
    assert env["NGSPICE"] == "kept"
    assert env["PATH"] == os.environ["PATH"]


def _stray(variable, tmp_path):
    """Value of variable that leads ngspice to the abstol spinit."""
    if variable == "SPICE_SCRIPTS":
        return case("spinit_abstol")
    if variable == "SPICE_LIB_DIR":
        (tmp_path / "lib" / "scripts").mkdir(parents=True)
        shutil.copy(case("spinit_abstol/spinit"), tmp_path / "lib" / "scripts" / "spinit")
        return str(tmp_path / "lib")
    (tmp_path / "home").mkdir()
    shutil.copy(case("spinit_abstol/spinit"), tmp_path / "home" / ".spiceinit")
    return str(tmp_path / "home")


@pytest.mark.parametrize("variable", ["SPICE_SCRIPTS", "SPICE_LIB_DIR", "HOME"])
def test_stray_spinit_is_not_read(tmp_path, monkeypatch, variable):
    job = Run("diode", _text("spinit_diode.sp"), {"diode.txt": (DIODE, 5)})
    clean = Settings(cache=str(tmp_path / "cache"), runs=str(tmp_path / "runs"))
    identity = ngspice.simulator_digest()
    base = os.path.join(clean.runs, "run")
    expected, _, _ = ngspice.run(job, clean, identity)
    stray = _stray(variable, tmp_path)

    # ngspice on its own reads the stray spinit, and abstol moves the sub-uA points
    bare = tmp_path / "bare"
    bare.mkdir()
    (bare / "run.sp").write_text(job.deck)
    env = {name: value for name, value in os.environ.items() if not name.startswith(("SPICE_", "NGSPICE_"))}
    shown = subprocess.run(["ngspice", "-b", "run.sp"], cwd=bare, env=dict(env, **{variable: stray}),
                           capture_output=True, text=True)
    assert MARKER in shown.stdout
    loose = read_table(str(bare / "diode.txt"), DIODE, 5)
    assert not np.array_equal(loose["i(V1)"], expected["diode.txt"]["i(V1)"])

    monkeypatch.setenv(variable, stray)
    ngspice._install.cache_clear()
    again = Settings(cache=str(tmp_path / "cache2"), runs=clean.runs, keep=True)
    assert cache_key(job.deck, base) == cache_key(job.deck, base, identity)
    results, cached, _ = ngspice.run(job, again)
    assert cached is False
    for vector in DIODE:
        assert np.array_equal(results["diode.txt"][vector], expected["diode.txt"][vector])
    (folder,) = os.listdir(clean.runs)
    with open(os.path.join(clean.runs, folder, "run.log")) as handle:
        assert MARKER not in handle.read()


# =============================================================================
# Run folders
# =============================================================================

def test_run_leaves_folder_of_old_name_alone(settings):
    identity = ngspice.simulator_digest()
    key = cache_key(_job().deck, os.path.join(settings.runs, "run"), identity)
    old = os.path.join(settings.runs, f"divider-{key[:16]}")
    os.makedirs(old)
    with open(os.path.join(old, "run.log"), "w") as handle:
        handle.write("another build's log\n")

    _, cached, _ = ngspice.run(_job(), settings, identity)
    assert cached is False
    assert os.listdir(settings.runs) == [os.path.basename(old)]
    assert os.listdir(old) == ["run.log"]


def test_failed_run_leaves_folders_of_others_alone(settings):
    job = _job(_text("ngspice_syntax.sp"))
    os.makedirs(os.path.join(settings.runs, "divider-0123456789abcdef"))
    with pytest.raises(RunError) as failure:
        ngspice.run(job, settings)

    folder = str(failure.value).split(" run in ", 1)[1].split(":", 1)[0]
    assert os.path.dirname(folder) == settings.runs
    assert os.path.basename(folder).startswith("divider-")
    assert sorted(os.listdir(settings.runs)) == sorted(["divider-0123456789abcdef", os.path.basename(folder)])


# two processes meet in one runs folder and cache
RACER = """
import json, os, sys, time
from adcurra import ngspice
deck, cache, runs, mark = sys.argv[1:]
open(mark + ".ready", "w").close()
for _ in range({polls}):
    if os.path.exists(os.path.join(os.path.dirname(mark), "go")):
        break
    time.sleep({poll})
job = ngspice.Run("divider", deck, {{"divider.txt": ({names}, 5)}})
results = ngspice.run(job, ngspice.Settings(cache=cache, runs=runs))[0]
print(json.dumps({{name: values.tolist() for name, values in results["divider.txt"].items()}}))
"""


def wait_for(condition):
    for _ in range(POLLS):
        if condition():
            return True
        time.sleep(POLL)
    return condition()


def test_two_processes_run_one_job_at_once(settings, tmp_path):
    # a few hundred ms of ngspice, so that the two runs overlap
    deck = _text("ngspice_divider.sp").replace("dc V1 0 1 0.25\n",
                                              "repeat 3000\ndc V1 0 1 0.25\ndestroy all\nend\ndc V1 0 1 0.25\n")
    assert deck.count("repeat 3000") == 1
    script = RACER.format(polls=POLLS, poll=POLL, names=DIVIDER)
    env = dict(os.environ, PYTHONPATH=ROOT)
    marks = [str(tmp_path / f"racer{n}") for n in range(2)]
    racers = [subprocess.Popen([sys.executable, "-c", script, deck, settings.cache, settings.runs, mark],
                               cwd=tmp_path, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
              for mark in marks]
    try:
        assert wait_for(lambda: all(os.path.exists(mark + ".ready") for mark in marks))
        (tmp_path / "go").touch()
        outputs = [racer.communicate(timeout=60) for racer in racers]
    finally:
        for racer in racers:
            if racer.poll() is None:
                racer.kill()
                racer.wait()

    for racer, (out, err) in zip(racers, outputs):
        assert racer.returncode == 0, err
    first, second = (json.loads(out) for out, _ in outputs)
    assert first == second
    assert first["v(out)"] == pytest.approx([0.0, 0.1875, 0.375, 0.5625, 0.75], rel=1e-9, abs=0)
    assert os.listdir(settings.runs) == []
    assert len(_cache_files(settings)) == 1


# =============================================================================
# Simulator limits
# =============================================================================

def fake_install(root, script):
    """root/bin/ngspice from a case script, with the spinit where the digest looks."""
    binary = root / "bin" / "ngspice"
    spinit = root / "share" / "ngspice" / "scripts" / "spinit"
    binary.parent.mkdir(parents=True)
    spinit.parent.mkdir(parents=True)
    shutil.copy(case(script), binary)
    binary.chmod(0o755)
    spinit.write_text("* spinit of a stand-in ngspice\n")
    return binary


def alive(pid):
    """Whether pid runs; a zombie counts as ended, since init here leaves orphans unreaped."""
    try:
        with open(f"/proc/{pid}/stat") as handle:
            state = handle.read().rsplit(")", 1)[1].split()[0]
    except FileNotFoundError:
        return False
    return state != "Z"


def test_ngspice_missing_from_path_fails(tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(RunError, match="ngspice is not on PATH"):
        ngspice.simulator_digest()


def test_failing_version_query_fails(tmp_path, monkeypatch):
    binary = fake_install(tmp_path, "fake_ngspice_broken")
    monkeypatch.setenv("PATH", f"{binary.parent}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(RunError, match="--version` exited with 1: ngspice: cannot load libngspice.so"):
        ngspice.simulator_digest()


def test_version_naming_no_ngspice_fails(tmp_path, monkeypatch):
    binary = fake_install(tmp_path, "fake_ngspice_mute")
    monkeypatch.setenv("PATH", f"{binary.parent}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(RunError, match="names no ngspice: circuit simulator 1.0"):
        ngspice.simulator_digest()


@pytest.mark.parametrize("deck, failure", [("* stand-in run\n.end\n", None),
                                           ("* stand-in run, fail here\n.end\n", "Error: stand-in failure")])
def test_log_with_a_byte_that_is_not_utf8_is_read(tmp_path, monkeypatch, deck, failure):
    binary = fake_install(tmp_path, "fake_ngspice_raw")
    monkeypatch.setenv("PATH", f"{binary.parent}{os.pathsep}{os.environ['PATH']}")
    job = ngspice.Run("raw", deck, {"out.txt": (["x"], 1)})
    settings = ngspice.Settings(cache=str(tmp_path / "cache"), runs=str(tmp_path / "runs"))
    if failure is None:
        assert ngspice.run(job, settings)[0]["out.txt"]["x"] == pytest.approx([1.0], rel=0, abs=0)
    else:
        with pytest.raises(RunError, match=failure):
            ngspice.run(job, settings)


# =============================================================================
# Process ends
# =============================================================================

def test_ngspice_ends_with_the_process_that_started_it(tmp_path):
    binary = fake_install(tmp_path, "fake_ngspice_sleep")
    runs = tmp_path / "runs"
    script = ("import sys\n"
              "from adcurra import ngspice\n"
              "job = ngspice.Run('sleep', '* stand-in run\\n.end\\n', {'out.txt': (['x'], 1)})\n"
              "ngspice.run(job, ngspice.Settings(cache=sys.argv[1], runs=sys.argv[2]))\n")
    env = dict(os.environ, PYTHONPATH=ROOT, PATH=f"{binary.parent}{os.pathsep}{os.environ['PATH']}")
    starter = subprocess.Popen([sys.executable, "-c", script, str(tmp_path / "cache"), str(runs)],
                               cwd=tmp_path, env=env)
    pid = None
    try:
        assert wait_for(lambda: len(list(runs.glob("*/pids"))) == 1)
        (pids,) = runs.glob("*/pids")
        pid, parent = (int(word) for word in pids.read_text().split())
        assert parent == starter.pid

        # SIGKILL leaves Python no chance to clean up
        starter.kill()
        starter.wait(timeout=30)
        assert wait_for(lambda: not alive(pid))
    finally:
        if starter.poll() is None:
            starter.kill()
            starter.wait()
        if pid is not None and alive(pid):
            os.kill(pid, signal.SIGKILL)
