# -----------------------------------------------------------------------------
# build.py    Library build from kit netlists to Liberty
# -----------------------------------------------------------------------------

import fcntl
import fnmatch
import hashlib
import json
import os
import shutil
import subprocess
import tempfile
import time
from dataclasses import dataclass, field
from functools import partial

import numpy as np

from . import csm, kinds, logic, netlist, nldm, xspice
from .files import file_digest, write_if_changed, write_atomic
from .kit import Kit, KitError, split_cell_name
from .liberty import CellEntry, OutputPin, TimingGroup, library_text, slowest
from .ngspice import Settings, run, simulator_digest
from .pool import pmap, workers

BUILD = "build"
PENDING = os.path.join("signoff", "pending")


class BuildError(Exception):
    pass


@dataclass
class CellState:
    name:    str
    view:    object
    setup:   object
    header:  object
    kind:    object = None                        # the kinds module that builds it
    arcs:    list = field(default_factory=list)
    models:  dict = field(default_factory=dict)
    misses:  dict = field(default_factory=dict)    # arc label -> reason
    checks:  dict = field(default_factory=dict)    # arc label -> figures


class Log:
    """Timed lines to the terminal and a log file that a second build appends to."""

    def __init__(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.handle = open(path, "a")
        # start the file afresh only when no other build holds it
        try:
            fcntl.flock(self.handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            self.handle.truncate(0)
        except BlockingIOError:
            pass
        fcntl.flock(self.handle, fcntl.LOCK_SH)
        self.pid = os.getpid()

    def __call__(self, text):
        line = f"{time.strftime('%H:%M:%S')} {text}"
        print(line, flush=True)
        self.handle.write(f"{line}\n")
        self.handle.flush()


PACKAGE = os.path.dirname(os.path.abspath(__file__))


def code_digest(package=PACKAGE, pending=PENDING):
    """SHA-256 of every file of the package and of the pending list, which steer every run."""
    digest = hashlib.sha256()
    for folder, names, files in os.walk(package):
        names[:] = sorted(n for n in names if n != "__pycache__")
        for name in sorted(files):
            path = os.path.join(folder, name)
            digest.update(os.path.relpath(path, package).encode() + b"\0" + file_digest(path))
    digest.update(b"pending\0" + (file_digest(pending) if os.path.isfile(pending) else b"none"))
    return digest.hexdigest()[:12]


def _commit(package=PACKAGE):
    """Commit of the checkout that holds the package, as a label for people; none outside one."""
    top = os.path.dirname(package)
    try:
        found = subprocess.run(["git", "-C", top, "rev-parse", "--show-toplevel", "--short=12", "HEAD"],
                               capture_output=True, text=True, check=True).stdout.split()
        if len(found) != 2 or os.path.realpath(found[0]) != os.path.realpath(top):
            return "no git commit"
        changes = subprocess.run(["git", "-C", top, "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return found[1] + (" with uncommitted changes" if changes else "")


def run_id(config):
    """Commit, code and configuration digests and date that name the figures of a run.

    The code digest, not the commit, tells two runs apart: it is the same
    in a checkout, an unpacked archive or a fault copy of the same files.
    """
    digest = hashlib.sha256(repr(sorted(vars(config).items())).encode()).hexdigest()[:12]
    return (f"commit {_commit()}, code {code_digest()}, configuration {digest}, "
            f"{time.strftime('%Y-%m-%d %H:%M %Z')}")


class PendingError(Exception):
    pass


def read_pending(path=PENDING):
    rows = {}
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise PendingError(f"cannot read the pending list {path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        words = text.split(None, 1)
        if len(words) < 2:
            raise PendingError(f"{path}:{number}: row {words[0]!r} has no reason")
        if words[0] in rows:
            raise PendingError(f"{path}:{number}: row {words[0]!r} is listed twice")
        rows[words[0]] = words[1]
    return rows


def left_out(pending, signoff, cell, corner):
    """The pending row that keeps a cell out of the library judged by signoff NAME."""
    suffix = f":liberty:{cell}/{corner}/present"
    for key, reason in pending.items():
        if key.endswith(suffix) and fnmatch.fnmatchcase(signoff, key[: -len(suffix)]):
            return f"{key}: {reason}"
    return ""


def playback_folder(config, corner, cell, root=None):
    """Playback subcircuits of a cell sit beside the libraries' folder."""
    return os.path.join(root or os.path.dirname(config.lib_dir), "xspice", corner, cell)


def library_path(config, corner, flavour, lib_dir=None):
    return os.path.join(lib_dir or config.lib_dir, corner, f"adcurra_{config.kit}_{flavour}_{corner}.lib")


def _netlist_path(cell, root=BUILD, suffix=""):
    return os.path.join(root, "netlists", f"{cell}{suffix}.sp")


def prepare(kit, corner, names, root=BUILD):
    """Cell views, headers and adapted netlists; runs must sit in root/runs."""
    cells = []
    headers = {}
    for name in names:
        kind, flavour = split_cell_name(name)
        if kind not in logic.FUNCTIONS:
            raise KitError(f"{name}: cell kind {kind} has no function in this project")
        view = kit.cell(name)
        if flavour not in headers:
            headers[flavour] = kit.header(flavour)
        header = headers[flavour]
        write_if_changed(_netlist_path(name, root), netlist.adapt(kit.netlist(flavour), name, flavour))
        kind = kinds.claim(kinds.structure(kit.schematic(flavour), name))
        inner, inner_netlist = (), ""
        if kind is kinds.stack:
            nets = netlist.inner_ports(kit.netlist(flavour), kit.schematic(flavour), name)
            inner = tuple(net.node for net in nets)
            write_if_changed(_netlist_path(name, root, ".inner"),
                             netlist.adapt(kit.netlist(flavour), name, flavour, inner=nets))
            inner_netlist = os.path.join("..", "..", "netlists", f"{name}.inner.sp")
        setup = csm.Setup(cell=view, models=kit.models, osdi=kit.osdi,
                          netlist=os.path.join("..", "..", "netlists", f"{name}.sp"),
                          vdd=header.vdd, temp=header.temp, inner_netlist=inner_netlist, inner=inner)
        cells.append(CellState(name, view, setup, header, kind))
    return cells


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run_all(jobs, settings, log, backend):
    simulator_id = simulator_digest()
    outcome = pmap(partial(run, settings=settings, simulator_id=simulator_id), jobs, backend)
    for _, _, note in outcome:
        if note:
            log(note)
    fresh = sum(1 for _, cached, _ in outcome if not cached)
    log(f"ngspice: {len(jobs)} runs, {fresh} started, {len(jobs) - fresh} from cache")
    return [results for results, _, _ in outcome]


def default_settings():
    return Settings(cache=os.environ.get("ADCURRA_CACHE", os.path.join(BUILD, "cache")),
                    runs=os.path.join(BUILD, "runs"))


def truth_tables(cells, results, log):
    """Truth table of every cell against its function, then its arcs; results by cell name."""
    for cell in cells:
        view = cell.view
        if len(view.outputs) != 1:
            raise KitError(f"{cell.name}: cells with {len(view.outputs)} outputs are not built yet")
        out = view.outputs[0]
        function = logic.FUNCTIONS[view.kind]
        levels = results[cell.name]["logic.txt"][f"v({csm.node(out)})"]
        logic.check_truth(levels, function, view.inputs, cell.setup.vdd, cell.name)
        cell.arcs = logic.arcs(cell.name, function, view.inputs, out)
        log(f"{cell.name}: truth table agrees with {function!r}, {len(cell.arcs)} arcs")


def model_jobs(cells):
    """The runs of every arc that its cell's model kind names, keyed by cell, arc and run name."""
    jobs = {}
    for cell in cells:
        for arc in cell.arcs:
            for name, job in cell.kind.runs(cell, arc).items():
                jobs[(cell.name, arc, name)] = job
    return jobs


def models_from_runs(cells, results, log):
    """Model of every arc from its named run results, each checked against AC."""
    for cell in cells:
        for arc in cell.arcs:
            named = {key[2]: value for key, value in results.items() if key[0] == cell.name and key[1] == arc}
            cell.kind.build(cell, arc, named, log)


def arc_models(cells, settings, log, backend):
    """Truth table, arcs and the checked model of every arc, in place."""
    results = run_all([csm.logic_run(c.setup) for c in cells], settings, log, backend)
    truth_tables(cells, dict(zip((c.name for c in cells), results)), log)

    jobs = model_jobs(cells)
    results = dict(zip(jobs, run_all(list(jobs.values()), settings, log, backend)))
    models_from_runs(cells, results, log)
    return cells


# -----------------------------------------------------------------------------
# NLDM fill
# -----------------------------------------------------------------------------

def fill_jobs(cells):
    """Models of every filled pin, keyed by cell and related pin."""
    jobs = {}
    for cell in cells:
        for arc in cell.arcs:
            if arc.label in cell.models:
                jobs.setdefault((cell.name, arc.pin), []).append(cell.models[arc.label])
    return jobs


def fill(cells, jobs, backend):
    """Refined tables of each pin that fill_jobs names."""
    by_name = {c.name: c for c in cells}
    items = [(models, by_name[name].view.slews, by_name[name].view.loads, by_name[name].header.thresholds)
             for (name, _), models in jobs.items()]
    return dict(zip(jobs, pmap(_fill_pair, items, backend)))


def apply_fills(cells, jobs, fills):
    """Fill figures into each arc's checks; a fill miss is the arc's miss. Returns cell -> filled pins."""
    by_name = {c.name: c for c in cells}
    entries = {}
    for key, models in jobs.items():
        cell, result = by_name[key[0]], fills[key]
        for model in models:
            cell.checks.setdefault(model.arc.label, {})["nldm"] = {
                "slews_ps": [s * 1e12 for s in result.slews], "loads_fF": [c * 1e15 for c in result.loads],
                "worst_excess_ps": result.worst * 1e12, "misses": result.misses}
        if not result.passed:
            reason = (result.misses[0] if result.misses else
                      f"table interpolation misses its share by {result.worst * 1e12:.3f} ps")
            for model in models:
                cell.misses.setdefault(model.arc.label, reason)
            continue
        entries.setdefault(cell.name, []).append((models, result))
    return entries


def _fill_pair(item):
    models, slews, loads, thresholds = item
    return nldm.refine(models, list(slews), list(loads), thresholds)


# -----------------------------------------------------------------------------
# Cells written
# -----------------------------------------------------------------------------

def choose(cells, pending, signoff, corner, log):
    """Cells to write, and the failures of cells that miss with no present row."""
    written, failures = [], []
    for cell in cells:
        row = left_out(pending, signoff, cell.name, corner)
        # a cell is written whole or not at all, so signoff sees it missing
        if cell.misses:
            text = "; ".join(f"{label}: {reason}" for label, reason in cell.misses.items())
            log(f"{cell.name}: left out of the library, {text}")
            if not row:
                failures.append(f"{cell.name}/{corner} misses and has no "
                                f"{signoff}:liberty:{cell.name}/{corner}/present row: {text}")
            continue
        if row:
            log(f"{cell.name}: left out of the library by {row}")
            continue
        written.append(cell)
    return written, failures


def libraries(config, corner, cells, entries, log):
    """Library text of each flavour with cells written, by flavour."""
    by_flavour = {}
    for cell in cells:
        by_flavour.setdefault(cell.view.flavour, []).append(cell)
    texts = {}
    for flavour, members in sorted(by_flavour.items()):
        name = f"adcurra_{config.kit}_{flavour}_{corner}"
        comment = (f"Written by adcurra build from {config.source}: current-source models "
                   f"of the kit netlists, tables filled by the model's own ramp integration")
        entry_list = [cell_entry(cell, entries.get(cell.name, []), log) for cell in members]
        texts[flavour] = library_text(name, members[0].header, entry_list, comment)
    return texts


# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------

class Outputs:
    """Libraries and playback folders written aside, moved into place only by a passing build."""

    def __init__(self, config):
        self.config = config
        self.root = os.path.dirname(config.lib_dir) or "."
        flavours = sorted({c.rsplit("_", 1)[-1] for c in config.cells})
        self.libraries = [library_path(config, corner, flavour) for corner in config.corners for flavour in flavours]
        self.folders = [playback_folder(config, corner, cell) for corner in config.corners for cell in config.cells]
        self.stage = None

    def open(self):
        """Every output folder written to once before the first run, and older outputs removed.

        Removing them now, not at the end, means that a build killed on the way
        leaves no library of an earlier build that could pass for its own.
        """
        for folder in [self.config.lib_dir] + sorted({os.path.dirname(f) for f in self.folders}):
            writable(folder)
        try:
            self.stage = tempfile.mkdtemp(prefix=".adcurra-build-", dir=self.root)
        except OSError as error:
            raise BuildError(f"cannot write in {self.root}: {error.strerror}") from None
        self._remove()

    def _remove(self):
        for target in self.libraries:
            _remove_file(target)
        for target in self.folders:
            _remove_folder(target)

    def library(self, corner, flavour):
        return library_path(self.config, corner, flavour, os.path.join(self.stage, "lib"))

    def playback(self, corner, cell):
        return playback_folder(self.config, corner, cell, self.stage)

    def publish(self, passed):
        """Staged outputs into place, or none of this configuration's outputs left behind.

        Returns the SHA-256 of every file moved in, by its path, so that the
        later steps can tell that they read what this build wrote.
        """
        published = {}
        if passed:
            for target in self.libraries:
                staged = os.path.join(self.stage, "lib", os.path.relpath(target, self.config.lib_dir))
                if os.path.isfile(staged):
                    published[target] = file_digest(staged).hex()
                    os.makedirs(os.path.dirname(target), exist_ok=True)
                    os.replace(staged, target)
            for target in self.folders:
                staged = os.path.join(self.stage, os.path.relpath(target, self.root))
                if os.path.isdir(staged):
                    for name in sorted(os.listdir(staged)):
                        published[os.path.join(target, name)] = file_digest(os.path.join(staged, name)).hex()
                    _move_files(staged, target)
        else:
            self._remove()
        if self.stage is not None:
            shutil.rmtree(self.stage, ignore_errors=True)
        return published


def writable(folder):
    try:
        os.makedirs(folder, exist_ok=True)
        with tempfile.TemporaryFile(dir=folder):
            pass
    except OSError as error:
        raise BuildError(f"cannot write in {folder}: {error.strerror}") from None


def _move_files(staged, target):
    """Each file moved in on its own, so that a second build writing the same folder cannot trip it."""
    os.makedirs(target, exist_ok=True)
    for name in sorted(os.listdir(staged)):
        os.replace(os.path.join(staged, name), os.path.join(target, name))


# a second build may remove the same output first
def _remove_file(path):
    try:
        os.remove(path)
    except FileNotFoundError:
        pass


def _remove_folder(path):
    def gone_already(function, name, info):
        if not issubclass(info[0], FileNotFoundError):
            raise info[1]

    if os.path.isdir(path):
        shutil.rmtree(path, onerror=gone_already)


def _write_checks(path, summary):
    write_atomic(path, json.dumps(summary, indent=1, default=_plain))


# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

def plan(config, settings, root=BUILD):
    """Simulator, job count, run folders, corners, cells and netlists, checked before any run."""
    simulator_digest()
    workers()
    for folder in (settings.cache, settings.runs):
        writable(folder)
    pending = read_pending()
    kits = {corner: Kit(config.kit, corner) for corner in config.corners}
    cells = {corner: prepare(kit, corner, config.cells, root) for corner, kit in kits.items()}
    return pending, cells


def build(config, backend="loky", settings=None):
    settings = settings or default_settings()
    report_dir = os.path.join(BUILD, config.name)
    checks_path = os.path.join(report_dir, "checks.json")
    writable(report_dir)
    log = Log(os.path.join(report_dir, "build.log"))
    log(f"build {config.name} from {config.source}: {len(config.cells)} cells, corners {', '.join(config.corners)}")
    identity = run_id(config)
    log(f"run: {identity}")
    summary = {"config": config.source, "run": identity, "passed": False,
               "failures": ["the build did not finish"], "corners": {}}
    _write_checks(checks_path, summary)

    outputs = Outputs(config)
    failures = []
    try:
        pending, corners = plan(config, settings)
        outputs.open()
        for corner, cells in corners.items():
            arc_models(cells, settings, log, backend)
            jobs = fill_jobs(cells)
            entries = apply_fills(cells, jobs, fill(cells, jobs, backend))
            written, missed = choose(cells, pending, config.signoff, corner, log)
            failures += missed
            for flavour, text in libraries(config, corner, written, entries, log).items():
                write_atomic(outputs.library(corner, flavour), text)
                log(f"wrote {library_path(config, corner, flavour)}: "
                    f"{', '.join(c.name for c in written if c.view.flavour == flavour)}")
            for cell in written:
                for model in cell.models.values():
                    xspice.write(model, cell.view, outputs.playback(corner, cell.name))
                log(f"wrote {playback_folder(config, corner, cell.name)}")
            summary["corners"][corner] = {c.name: {"checks": c.checks, "misses": c.misses} for c in cells}
    except BaseException as error:
        try:
            outputs.publish(False)
        except OSError as cleanup:
            log(f"cannot remove the outputs of this build: {cleanup}")
        summary["failures"] = [f"{type(error).__name__}: {error}"]
        _write_checks(checks_path, summary)
        log(f"build failed: {error}")
        raise

    for text in failures:
        log(f"FAIL {text}")
    published = outputs.publish(not failures)
    summary.update(passed=not failures, failures=failures, outputs=published)
    _write_checks(checks_path, summary)
    if failures:
        log(f"no library of {config.source} is left in {config.lib_dir}")
    log("build " + ("failed" if failures else "passed"))
    return not failures


def cell_entry(cell, filled, log):
    """Liberty cell of the filled pins; an inverting arc's rise input fills cell_fall."""
    view = cell.view

    caps = {}
    slew = view.slews[len(view.slews) // 2]
    load = view.loads[len(view.loads) // 2]
    for pin in view.inputs:
        model = next(m for models, _ in filled for m in models if m.arc.pin == pin)
        caps[pin] = nldm.pin_capacitance(model, slew, load, cell.header.thresholds)
        log(f"{cell.name}/{pin}: rise_capacitance {caps[pin]['rise'] * 1e15:.4f} fF, "
            f"fall_capacitance {caps[pin]['fall'] * 1e15:.4f} fF")

    out = view.outputs[0]
    pin = OutputPin(out, logic.FUNCTIONS[view.kind], max(view.loads))
    for models, fill in filled:
        groups = []
        for model in models:
            tables = {}
            inverting = model.arc.inverting
            for edge in ("rise", "fall"):
                out_edge = edge if not inverting else ("fall" if edge == "rise" else "rise")
                tables[f"cell_{out_edge}"] = fill.tables[(model.arc, edge, "delay")]
                tables[f"{out_edge}_transition"] = fill.tables[(model.arc, edge, "slew")]
            groups.append(TimingGroup(model.arc.pin, model.arc.sense, fill.slews, fill.loads, tables,
                                      when=model.arc.when))
        if len(groups) == 1:
            groups[0].when = ""
            pin.timing.append(groups[0])
        else:
            pin.timing += groups + [slowest(groups)]
    return CellEntry(view.name, view.area, view.supply, view.ground, caps, [pin])


def _plain(value):
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    raise TypeError(f"cannot write {type(value).__name__}")
