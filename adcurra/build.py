# -----------------------------------------------------------------------------
# build.py    Library build from kit netlists to Liberty
# -----------------------------------------------------------------------------

import fnmatch
import hashlib
import json
import os
import subprocess
import time
from dataclasses import dataclass, field
from functools import partial

import numpy as np

from . import csm, logic, netlist, nldm, verify, xspice
from .files import write_if_changed
from .kit import Kit, KitError, split_cell_name
from .liberty import CellEntry, OutputPin, TimingGroup, library_text, slowest
from .ngspice import Settings, run, simulator_digest
from .pool import pmap

BUILD = "build"
PENDING = os.path.join("signoff", "pending")


@dataclass
class CellState:
    name:    str
    view:    object
    setup:   object
    header:  object
    arcs:    list = field(default_factory=list)
    models:  dict = field(default_factory=dict)
    misses:  dict = field(default_factory=dict)    # arc label -> reason
    checks:  dict = field(default_factory=dict)    # arc label -> figures


class Log:
    def __init__(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.handle = open(path, "w")

    def __call__(self, text):
        line = f"{time.strftime('%H:%M:%S')} {text}"
        print(line, flush=True)
        self.handle.write(line + "\n")
        self.handle.flush()


def run_id(config):
    """Commit, configuration hash and date that name the figures of a build."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
        commit += " with uncommitted changes" if dirty else ""
    except (OSError, subprocess.CalledProcessError):
        commit = "no git commit"
    digest = hashlib.sha256(repr(sorted(vars(config).items())).encode()).hexdigest()[:12]
    return f"commit {commit}, configuration {digest}, {time.strftime('%Y-%m-%d %H:%M %Z')}"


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


def playback_folder(config, corner, cell):
    """Playback subcircuits of a cell sit beside the libraries' folder."""
    return os.path.join(os.path.dirname(config.lib_dir), "xspice", corner, cell)


def _netlist_path(cell, root=BUILD):
    return os.path.join(root, "netlists", f"{cell}.sp")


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
        setup = csm.Setup(cell=view, models=kit.models, osdi=kit.osdi,
                          netlist=os.path.join("..", "..", "netlists", f"{name}.sp"),
                          vdd=header.vdd, temp=header.temp)
        cells.append(CellState(name, view, setup, header))
    return cells


def run_all(jobs, settings, log, backend):
    simulator_id = simulator_digest()
    outcome = pmap(partial(run, settings=settings, simulator_id=simulator_id), jobs, backend)
    fresh = sum(1 for _, cached in outcome if not cached)
    log(f"ngspice: {len(jobs)} runs, {fresh} started, {len(jobs) - fresh} from cache")
    return [results for results, _ in outcome]


def default_settings():
    return Settings(cache=os.environ.get("ADCURRA_CACHE", os.path.join(BUILD, "cache")),
                    runs=os.path.join(BUILD, "runs"))


def arc_models(cells, settings, log, backend):
    """Truth table, arcs and the checked model of every arc, in place."""
    # truth tables and arcs
    results = run_all([csm.logic_run(c.setup) for c in cells], settings, log, backend)
    for cell, result in zip(cells, results):
        view = cell.view
        if len(view.outputs) != 1:
            raise KitError(f"{cell.name}: cells with {len(view.outputs)} outputs are not built yet")
        out = view.outputs[0]
        function = logic.FUNCTIONS[view.kind]
        levels = result["logic.txt"][f"v({csm.node(out)})"]
        logic.check_truth(levels, function, view.inputs, cell.setup.vdd, cell.name)
        cell.arcs = logic.arcs(cell.name, function, view.inputs, out)
        log(f"{cell.name}: truth table agrees with {function!r}, {len(cell.arcs)} arcs")

    # model runs, each result tied to its arc by key
    jobs = {}
    for cell in cells:
        for arc in cell.arcs:
            jobs[(cell.name, arc, "dc")] = csm.dc_run(cell.setup, arc)
            jobs[(cell.name, arc, "in")] = csm.charge_run(cell.setup, arc, "in")
            jobs[(cell.name, arc, "out")] = csm.charge_run(cell.setup, arc, "out")
            jobs[(cell.name, arc, "ac")] = csm.ac_run(cell.setup, arc)
    results = dict(zip(jobs, run_all(list(jobs.values()), settings, log, backend)))

    for cell in cells:
        for arc in cell.arcs:
            dc, charge_in, charge_out, ac = (results[(cell.name, arc, kind)] for kind in ("dc", "in", "out", "ac"))
            _arc_model(cell, arc, dc, charge_in, charge_out, ac, log)
    return cells


def _arc_model(cell, arc, dc, charge_in, charge_out, ac, log):
    try:
        model = csm.build(cell.setup, arc, dc, charge_in, charge_out)
    except csm.ModelError as error:
        cell.misses[arc.label] = str(error)
        return
    checks = verify.ac_check(model, csm.ac_tables(cell.setup, ac))
    cell.checks[arc.label] = {
        "signal_ratio": model.signal,
        "ac": {c.name: {"worst_fF": c.worst * 1e15, "largest_fF": c.largest * 1e15,
                        "share_pct": c.share, "at_V": list(map(float, c.at))} for c in checks},
    }
    bad = [c for c in checks if not c.passed]
    if bad:
        cell.misses[arc.label] = "AC: " + ", ".join(
            f"{c.name} {c.share:.2f} % of its largest value" for c in bad)
    cell.models[arc.label] = model
    log(f"{arc.label}: AC worst " + ", ".join(f"{c.name} {c.share:.2f} %" for c in checks))


def build(config, backend="loky", settings=None):
    settings = settings or default_settings()
    report_dir = os.path.join(BUILD, config.name)
    log = Log(os.path.join(report_dir, "build.log"))
    log(f"build {config.name} from {config.source}: {len(config.cells)} cells, corners {', '.join(config.corners)}")
    identity = run_id(config)
    log(f"run: {identity}")
    pending = read_pending()
    failures = []
    summary = {"config": config.source, "run": identity, "corners": {}}

    for corner in config.corners:
        kit = Kit(config.kit, corner)
        cells = prepare(kit, corner, config.cells)

        arc_models(cells, settings, log, backend)

        # NLDM tables, one pin pair at a time
        pairs = []
        for cell in cells:
            by_pin = {}
            for arc in cell.arcs:
                if arc.label in cell.models:
                    by_pin.setdefault(arc.pin, []).append(cell.models[arc.label])
            pairs += [(cell, models) for models in by_pin.values()]
        fills = pmap(_fill_pair, [(models, cell.view.slews, cell.view.loads, cell.header.thresholds)
                                  for cell, models in pairs], backend)

        entries = {}
        for (cell, models), fill in zip(pairs, fills):
            for model in models:
                figures = cell.checks.setdefault(model.arc.label, {})
                figures["nldm"] = {"slews_ps": [s * 1e12 for s in fill.slews],
                                   "loads_fF": [c * 1e15 for c in fill.loads],
                                   "worst_excess_ps": fill.worst * 1e12, "misses": fill.misses}
            if not fill.passed:
                reason = (fill.misses[0] if fill.misses else
                          f"table interpolation misses its share by {fill.worst * 1e12:.3f} ps")
                for model in models:
                    cell.misses.setdefault(model.arc.label, reason)
                continue
            entries.setdefault(cell.name, []).append((models, fill))

        # pin capacitance and library
        libraries = {}
        for cell in cells:
            row = left_out(pending, config.signoff, cell.name, corner)
            # a cell is written whole or not at all, so signoff sees it missing
            if cell.misses:
                text = "; ".join(f"{label}: {reason}" for label, reason in cell.misses.items())
                log(f"{cell.name}: left out of the library, {text}")
                if not row:
                    failures.append(f"{cell.name}/{corner} misses and has no "
                                    f"{config.signoff}:liberty:{cell.name}/{corner}/present row: {text}")
                continue
            if row:
                log(f"{cell.name}: left out of the library by {row}")
                continue
            entry = _cell_entry(cell, entries.get(cell.name, []), log)
            libraries.setdefault(cell.view.flavour, []).append(entry)
            for model in cell.models.values():
                path = xspice.write(model, cell.view, playback_folder(config, corner, cell.name))
                log(f"wrote {path}")

        for flavour, entries_of in sorted(libraries.items()):
            header = next(c.header for c in cells if c.view.flavour == flavour)
            name = f"adcurra_{config.kit}_{flavour}_{corner}"
            path = os.path.join(config.lib_dir, corner, f"{name}.lib")
            os.makedirs(os.path.dirname(path), exist_ok=True)
            comment = (f"Written by adcurra build from {config.source}: current-source models "
                       f"of the kit netlists, tables filled by the model's own ramp integration")
            with open(path, "w") as handle:
                handle.write(library_text(name, header, entries_of, comment))
            log(f"wrote {path}: {', '.join(e.name for e in entries_of)}")

        summary["corners"][corner] = {c.name: {"checks": c.checks, "misses": c.misses} for c in cells}

    with open(os.path.join(report_dir, "checks.json"), "w") as handle:
        json.dump(summary, handle, indent=1, default=_plain)
    for text in failures:
        log(f"FAIL {text}")
    log("build " + ("failed" if failures else "passed"))
    return not failures


def _fill_pair(item):
    models, slews, loads, thresholds = item
    return nldm.refine(models, list(slews), list(loads), thresholds)


def _cell_entry(cell, filled, log):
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
