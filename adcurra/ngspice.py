# -----------------------------------------------------------------------------
# ngspice.py    Deck rendering, ngspice runs, failure checks, cache
# -----------------------------------------------------------------------------

import contextlib
import ctypes
import hashlib
import io
import os
import re
import shutil
import signal
import subprocess
import sys
import tempfile
import time
import zipfile
import zlib
from dataclasses import dataclass, field
from functools import lru_cache, partial
from importlib import resources
from string import Template

import numpy as np

from .files import file_digest, write_atomic

# ngspice drops a netlist line it cannot read with only a warning ending in "ignored!".
# Its transient operating-point search, tried when Newton's iteration, gmin
# stepping and source stepping have failed, reports success on a state that
# need not be a DC solution (NOR2x1_R at Vin 0.30 V, Vout 0.69 V: 0.82 uA
# against 0.086 uA converged), so a run that needed it fails. Every deck bounds
# that search to 10 ps (optran 1 1 1 1p 10p 0; ngspice takes 50 steps of 0.2 ps), so
# that no run hangs in it.
FAILURES = [re.compile(p) for p in (r"Error", r"aborted", r"(?i:timestep too small)",
                                     r"not a valid .* line", r"ignored!", r"Transient op started")]


class RunError(Exception):
    pass


# decks
def template(name):
    return resources.files("adcurra.decks").joinpath(name).read_text()


def render(deck_name, **values):
    try:
        return Template(template(deck_name)).substitute(values)
    except KeyError as missing:
        raise RunError(f"deck {deck_name} needs a value for {missing}") from None


# simulator identity
@dataclass(frozen=True)
class Simulator:
    """An ngspice install: its binary, the spinit it must read, and their digest."""
    binary: str
    spinit: str
    digest: str


def simulator():
    path = shutil.which("ngspice")
    if not path:
        raise RunError("ngspice is not on PATH")
    return os.path.realpath(path)


def simulator_identity(binary, version, spinit):
    """Digest of the binary, its whole version text, spinit and what spinit loads."""
    digest = hashlib.sha256()
    digest.update(file_digest(binary))
    digest.update(version.encode())
    digest.update(file_digest(spinit))
    with open(spinit) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and words[0] in ("codemodel", "osdi"):
                # spinit names OSDI files that it skips unless osdi_enabled is set
                digest.update(words[1].encode())
                if os.path.isfile(words[1]):
                    digest.update(file_digest(words[1]))
    return digest.hexdigest()


@lru_cache(maxsize=4)
def _install(binary):
    try:
        version = subprocess.run([binary, "--version"], capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"`{binary} --version` failed: {error}") from None
    printed = " ".join((version.stdout + version.stderr).split())
    if version.returncode != 0:
        raise RunError(f"`{binary} --version` exited with {version.returncode}: {printed}")
    if "ngspice" not in version.stdout:
        raise RunError(f"`{binary} --version` names no ngspice: {printed}")

    prefix = os.path.dirname(os.path.dirname(binary))
    spinit = os.path.join(prefix, "share", "ngspice", "scripts", "spinit")
    if not os.path.isfile(spinit):
        raise RunError(f"ngspice spinit not found at {spinit}")
    return Simulator(binary, spinit, simulator_identity(binary, version.stdout, spinit))


def simulator_install():
    return _install(simulator())


def simulator_digest():
    return simulator_install().digest


NAMED_FILE = [
    re.compile(r"^\s*\.(?:include|inc|lib)\s+\"?([^\"\s]+)\"?", re.I),
    re.compile(r"^\s*(?:pre_)?osdi\s+\"?([^\"\s]+)\"?", re.I),
    re.compile(r"\bfile\s*=\s*\"?([^\"\s)]+)\"?", re.I),
]


def named_files(deck):
    files = []
    for line in deck.splitlines():
        if line.lstrip().startswith("*"):
            continue
        for pattern in NAMED_FILE:
            for match in pattern.finditer(line):
                if match[1] not in files:
                    files.append(match[1])
    return files


def cache_key(deck, base=".", simulator_id=None):
    """Key of a deck; relative paths in it are read from the folder base."""
    digest = hashlib.sha256()
    digest.update(deck.encode())
    for path in named_files(deck):
        full = os.path.normpath(os.path.join(base, path))
        if not os.path.isfile(full):
            raise RunError(f"deck names a missing file: {path}")
        digest.update(path.encode())
        digest.update(file_digest(full))
    digest.update((simulator_id or simulator_digest()).encode())
    return digest.hexdigest()


# failure checks
def check_log(text, returncode=0, extra=()):
    """A log line that names a failure, or a non-zero exit, fails the run; the line is named first."""
    for line in text.splitlines():
        for pattern in FAILURES:
            if pattern.search(line):
                raise RunError(f"ngspice log: {line.strip()}")
        for message in extra:
            if message in line:
                raise RunError(f"ngspice log: {line.strip()}")
    if returncode != 0:
        raise RunError(f"ngspice exited with {returncode}")


def read_table(path, names, rows):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale.

    A file that several analyses appended to repeats its header, and a
    complex vector fills two columns under one name; its real part is kept.
    """
    if not os.path.isfile(path):
        raise RunError(f"output {os.path.basename(path)} is missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise RunError(f"output {os.path.basename(path)} is empty")

    header = lines[0].lower().split()
    body = [line for line in lines[1:] if line.lower().split() != header]
    keep = [k for k, name in enumerate(header) if k == 0 or name != header[k - 1]]
    found = [header[k] for k in keep]
    if found != [name.lower() for name in names]:
        raise RunError(f"output {os.path.basename(path)} has vectors {found}, expected {list(names)}")
    try:
        data = np.loadtxt(io.StringIO("\n".join(body)), ndmin=2)
    except ValueError as error:
        raise RunError(f"output {os.path.basename(path)} does not parse: {error}") from None
    if data.size == 0 or data.shape[1] != len(header):
        raise RunError(f"output {os.path.basename(path)} has {data.shape[-1] if data.size else 0} columns, "
                       f"expected {len(header)}")
    data = data[:, keep]
    if data.shape[0] != rows:
        raise RunError(f"output {os.path.basename(path)} has {data.shape[0]} rows, expected {rows}")
    if not np.all(np.isfinite(data)):
        raise RunError(f"output {os.path.basename(path)} holds NaN or infinity")
    return {name: data[:, k] for k, name in enumerate(names)}


# runs
@dataclass
class Run:
    """One ngspice session: a deck and the wrdata files it must leave."""
    kind:     str
    deck:     str
    outputs:  dict = field(default_factory=dict)   # file -> (names, rows)
    failures: tuple = ()                           # further log messages that fail it
    checks:   tuple = ()                           # callables of the run folder's base, before any run


@dataclass
class Settings:
    cache:  str
    runs:   str
    keep:   bool = False


def run(job, settings, simulator_id=None):
    """Results of a run, whether they came from the cache, and a note of a damaged entry removed."""
    base = check_inputs(job, settings)
    key = cache_key(job.deck, base, simulator_id)
    entry = os.path.join(settings.cache, key[:2], key + ".npz")
    note = ""
    if os.path.isfile(entry):
        try:
            return _unpack_dict(load_entry(entry, job.outputs)), True, note
        except DamagedEntry as damage:
            with contextlib.suppress(FileNotFoundError):
                os.remove(entry)
            note = f"removed damaged cache entry {entry}: {damage}"

    results, _, _ = execute(job, settings, key[:16])
    _store(entry, results)
    return _unpack_dict(results), False, note


def check_inputs(job, settings):
    """The run's own checks of its input files; returns the folder that relative paths start from."""
    # every run folder sits one level below settings.runs
    base = os.path.join(settings.runs, "run")
    for check in job.checks:
        check(base)
    return base


def execute(job, settings, tag, extra=None):
    """Flat results of one ngspice session, its log and its wall seconds; nothing is cached.

    extra, given the log text, may raise RunError for a failure of its own.
    """
    found = simulator_install()

    # A run folder of its own: another build may be running the same key in this folder right now.
    os.makedirs(settings.runs, exist_ok=True)
    folder = tempfile.mkdtemp(prefix=f"{job.kind}-{tag}-", dir=settings.runs)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(job.deck)

    start = time.perf_counter()
    with open(os.path.join(folder, "run.log"), "w") as log:
        process = subprocess.run([found.binary, "-b", "run.sp"], cwd=folder,
                                 env=run_environment(folder, found.spinit),
                                 stdout=log, stderr=subprocess.STDOUT, preexec_fn=_death_signal())
    seconds = time.perf_counter() - start
    # batch ngspice prints raw memory in some device listings, so bytes that are not UTF-8 are replaced
    with open(os.path.join(folder, "run.log"), errors="replace") as handle:
        text = handle.read()
    try:
        check_log(text, process.returncode, job.failures)
        results = {}
        for name, (names, rows) in job.outputs.items():
            for vector, values in read_table(os.path.join(folder, name), names, rows).items():
                results[f"{name}:{vector}"] = values
        if extra is not None:
            extra(text)
    except RunError as error:
        raise RunError(f"{job.kind} run in {folder}: {error}") from None

    if not settings.keep:
        shutil.rmtree(folder)
    return results, text, seconds


# run environment
def run_environment(folder, spinit):
    """Environment in which ngspice reads the hashed spinit and nothing else of the user's."""
    # SPICE_SCRIPTS, SPICE_LIB_DIR and HOME/.spiceinit each feed ngspice an init file
    env = {name: value for name, value in os.environ.items()
           if not name.startswith(("SPICE_", "NGSPICE_"))}
    env.update(OMP_NUM_THREADS="1", HOME=folder, SPICE_SCRIPTS=os.path.dirname(spinit))
    return env


PR_SET_PDEATHSIG = 1

_libc = ctypes.CDLL(None, use_errno=True) if sys.platform.startswith("linux") else None


def _death_signal():
    if _libc is None:
        return None
    return partial(_die_with_parent, os.getpid())


def _die_with_parent(parent):
    # The kernel sends the signal when the thread that forked ngspice ends, not the process;
    # run() waits on ngspice in that thread, so the two end together.
    _libc.prctl(PR_SET_PDEATHSIG, signal.SIGKILL)

    # parent gone before prctl took hold
    if os.getppid() != parent:
        os._exit(1)


# cache entries
class DamagedEntry(Exception):
    pass


# what np.load raises on cut or garbled archives
LOAD_ERRORS = (OSError, EOFError, ValueError, RuntimeError, MemoryError, zipfile.BadZipFile, zlib.error)
ZIP_MAGIC   = (b"PK\x03\x04", b"PK\x05\x06")


def load_entry(path, outputs):
    """Flat results of a cache entry holding exactly the vectors and rows of outputs."""
    # np.load takes a file without the zip magic for a pickle, and says so
    try:
        with open(path, "rb") as handle:
            magic = handle.read(4)
        if magic not in ZIP_MAGIC:
            raise DamagedEntry("is not a zip archive")
        archive = np.load(path)
    except LOAD_ERRORS as error:
        raise DamagedEntry(f"does not open: {_one_line(error)}") from None

    with archive:
        try:
            flat = {name: archive[name] for name in archive.files}
        except LOAD_ERRORS as error:
            raise DamagedEntry(f"does not load: {_one_line(error)}") from None

    expected = {f"{output}:{name}": rows for output, (names, rows) in outputs.items() for name in names}
    if sorted(flat) != sorted(expected):
        raise DamagedEntry(f"holds vectors {sorted(flat)}, expected {sorted(expected)}")
    for name, values in flat.items():
        if not isinstance(values, np.ndarray) or values.dtype.kind != "f":
            raise DamagedEntry(f"{name} is not an array of floats")
        if values.shape != (expected[name],):
            raise DamagedEntry(f"{name} has shape {values.shape}, expected ({expected[name]},)")
        if not np.all(np.isfinite(values)):
            raise DamagedEntry(f"{name} holds NaN or infinity")
    return flat


def _one_line(error):
    return " ".join(str(error).split()) or type(error).__name__


def _store(entry, flat):
    """Written whole through a temporary file, so that a reader never sees half an entry."""
    buffer = io.BytesIO()
    np.savez_compressed(buffer, **flat)
    write_atomic(entry, buffer.getvalue())


def _unpack_dict(flat):
    results = {}
    for name, values in flat.items():
        output, vector = name.split(":", 1)
        results.setdefault(output, {})[vector] = values
    return results
