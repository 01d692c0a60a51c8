# -----------------------------------------------------------------------------
# bench.py    Chain of playback cells against the kit netlists
# -----------------------------------------------------------------------------

import json
import os
import re
import statistics
from dataclasses import dataclass

from . import waveforms, xspice
from .csm import _common, ports
from .ngspice import Run, RunError, check_inputs, execute, render
from .verify import PLAYBACK_OPTIONS

CELL      = "INVx2_ASAP7_75t_R"
STAGES    = 8
SLEW      = 20e-12
LOAD      = 5e-15
TSTEP     = 0.2e-12        # print step, and ngspice's largest step unless one is given
TSTOP     = 400e-12
REPEATS   = 3
# ngspice's largest step: the print step, 2 ps, and the whole window, which
# leaves the step to ngspice's own control
LARGEST   = (None, 2e-12, TSTOP)
BOUND_PCT  = 5.0
BOUND_TIME = 2e-12

RUSAGE = {"points": re.compile(r"^\s*Transient timepoints\s*=\s*(\d+)\s*$", re.M),
          "analysis": re.compile(r"^\s*Transient analysis time\s*=\s*([0-9.eE+-]+)\s*$", re.M)}


class BenchError(Exception):
    pass


def chain_run(setup, arc, stages, model=None, table_dir="", inner=0.0, slew=SLEW, load=LOAD,
              tstep=TSTEP, tstop=TSTOP, largest=None, options=PLAYBACK_OPTIONS):
    """A chain of the cell's arc, as kit netlists or, given a model, as playback subcircuits.

    inner puts a capacitor of that value on every node between two stages.
    """
    if arc.side or not arc.inverting:
        raise BenchError(f"{arc.label}: a chain needs a single-input inverting arc")
    wave = waveforms.ramp(slew, setup.vdd, True)
    lines = []
    for k in range(stages):
        if model is None:
            lines.append(f"X{k} {ports(setup, arc, {arc.pin: f'n{k}', arc.out: f'n{k + 1}'})} {setup.cell.name}")
        else:
            lines.append(f"X{k} {ports(setup, arc, {arc.pin: f'n{k}', arc.out: f'n{k + 1}'})} "
                         f"{xspice.subckt_name(arc)}")
        if inner and k < stages - 1:
            lines.append(f"Cinner{k + 1} n{k + 1} 0 {inner:.6e}")
    common = _common(setup, options)
    if model is None:
        head = f".include {common['models']}\n.include {common['netlist']}\n.temp {common['temp']}"
        pre, what, failures = f"pre_osdi {common['osdi']}", "kit netlists", ()
    else:
        head = xspice.subcircuit(model, setup.cell, prefix=table_dir)[0]
        pre, what, failures = "", "playback subcircuits", xspice.FAILURES
    names = ["time"] + [f"v(n{k})" for k in range(stages + 1)]
    deck = render("chain.sp", cell=setup.cell.name, stages=stages, what=what, head=head, options=options,
                  vdd=common["vdd"], pwl=wave.pwl(), chain="\n".join(lines), load=f"{load:.6e}", pre=pre,
                  tstep=f"{tstep:.6e}", tstop=f"{tstop:.6e}" + (f" 0 {largest:.6e}" if largest else ""),
                  nodes=" ".join(names[1:]))
    rows = int(round(tstop / tstep)) + 1
    checks = (xspice.table_check(deck),) if model is not None else ()
    return Run("chain", deck, {"chain.txt": (names, rows)}, failures=failures, checks=checks)


def rusage(text):
    """Time points and transient analysis seconds that ngspice's rusage printed."""
    found = {}
    for name, pattern in RUSAGE.items():
        values = pattern.findall(text)
        if len(values) != 1:
            raise BenchError(f"ngspice log holds {len(values)} lines of transient {name}, expected one")
        found[name] = float(values[0])
    return int(found["points"]), found["analysis"]


def chain_figures(data, vdd, thresholds, stages):
    """Delay from n0 and slew of every stage's output, the last stage's last."""
    figures = []
    for k in range(1, stages + 1):
        (delay, slew), = waveforms.edges(data["time"], data["v(n0)"], data[f"v(n{k})"], vdd, thresholds,
                                         True, k % 2 == 0)
        figures.append((delay, slew))
    return figures


@dataclass
class Timing:
    points:   int
    analysis: float        # seconds, as ngspice counts them
    wall:     float        # seconds of the whole ngspice process
    stages:   list         # (delay from n0, slew) of every stage

    @property
    def delay(self):
        return self.stages[-1][0]

    @property
    def slew(self):
        return self.stages[-1][1]


def worst_share(timing, reference):
    """Largest error of any stage's delay or slew over the 5 % or 2 ps it is allowed."""
    shares = []
    for figures, references in zip(timing.stages, reference.stages):
        for value, ref in zip(figures, references):
            shares.append(abs(value - ref) / max(abs(ref) * BOUND_PCT / 100.0, BOUND_TIME))
    if len(shares) != 2 * len(reference.stages):
        raise BenchError(f"{len(timing.stages)} stages against {len(reference.stages)}")
    return max(shares)


def goal(results):
    """Settings on which both chains meet the bound, and whether the playback took fewer points on each."""
    reference = results[LARGEST[0]]["transistor"]
    judged = [largest for largest, pair in results.items()
              if all(worst_share(item, reference) <= 1.0 for item in pair.values())]
    if not judged:
        raise BenchError("no step setting keeps both chains within the bound")
    return judged, all(results[l]["playback"].points < results[l]["transistor"].points for l in judged)


def time_run(job, settings, vdd, thresholds, stages):
    """One uncached run in a folder of its own, timed from start to exit."""
    check_inputs(job, settings)

    def counts(text):
        try:
            rusage(text)
        except BenchError as error:
            raise RunError(str(error)) from None

    try:
        results, text, wall = execute(job, settings, "bench", counts)
    except RunError as error:
        raise BenchError(str(error)) from None
    (name, (names, _)), = job.outputs.items()
    data = {vector: results[f"{name}:{vector}"] for vector in names}
    return Timing(*rusage(text), wall, chain_figures(data, vdd, thresholds, stages))


def median(timings):
    if any(t.stages != timings[0].stages for t in timings):
        raise BenchError("repeated runs of one chain gave different figures")
    return Timing(statistics.median(t.points for t in timings), statistics.median(t.analysis for t in timings),
                  statistics.median(t.wall for t in timings), timings[0].stages)


def _step_text(largest):
    if largest is None:
        return f"{TSTEP * 1e12:g} ps (print step)"
    if largest >= TSTOP:
        return "whole window"
    return f"{largest * 1e12:g} ps"


def summary(results, identity, stages, repeats):
    """results: {largest step: {"transistor": Timing, "playback": Timing}}, the reference setting first."""
    reference = results[LARGEST[0]]["transistor"]
    judged, met = goal(results)
    lines = [f"# Chain benchmark of {CELL}", "",
             f"Run: {identity}. A chain of {stages} stages, a {SLEW * 1e12:g} ps ramp at its input and "
             f"{LOAD * 1e15:g} fF at its end, run as kit netlists and as playback subcircuits in the same ngspice "
             f"with `tran {TSTEP * 1e12:g}p {TSTOP * 1e12:g}p`, ngspice's largest step set as the table gives. "
             f"Each figure is the median of {repeats} runs. The error is the worst share of the 5 % or 2 ps bound "
             f"over every stage's delay and slew, against the kit netlists at the largest step of "
             f"{_step_text(LARGEST[0])}.", "",
             "| chain | largest step | time points | transient analysis s | wall s | last delay ps | last slew ps "
             "| worst share of the bound |",
             "|---|---|---|---|---|---|---|---|"]
    for largest, pair in results.items():
        for label, item in (("kit netlists", pair["transistor"]), ("playback", pair["playback"])):
            lines.append(f"| {label} | {_step_text(largest)} | {item.points:.0f} | {item.analysis:.3f} | "
                         f"{item.wall:.3f} | {item.delay * 1e12:.3f} | {item.slew * 1e12:.3f} | "
                         f"{worst_share(item, reference):.3f} |")
    lines.append("")
    for largest, pair in results.items():
        chain, play = pair["transistor"], pair["playback"]
        lines.append(f"Playback over kit netlists at a largest step of {_step_text(largest)}: time points "
                     f"{play.points / chain.points:.3f}, transient analysis {play.analysis / chain.analysis:.3f}, "
                     f"wall {play.wall / chain.wall:.3f}.")
    lines += ["", "Goal, fewer time points than the kit netlists at every setting where both chains meet the "
                  "bound (" + ", ".join(_step_text(l) for l in judged) + "): " + ("met." if met else "missed."), ""]
    return "\n".join(lines)


def main(config, stages=STAGES, repeats=REPEATS, cell_name=CELL):
    from . import build
    from .kit import Kit

    if cell_name not in config.cells:
        raise BenchError(f"{cell_name} is not a cell of {config.source}")
    folder = os.path.join(build.BUILD, config.name, "bench")
    os.makedirs(folder, exist_ok=True)
    log = build.Log(os.path.join(folder, "bench.log"))
    identity = build.run_id(config)
    settings = build.default_settings()
    cell, = build.prepare(Kit(config.kit, "tt"), "tt", [cell_name])
    build.arc_models([cell], settings, log, "loky")
    arc, = cell.arcs
    model = cell.models.get(arc.label)
    if model is None:
        raise BenchError(f"{arc.label}: no model: {cell.misses.get(arc.label, 'not built')}")
    tables = os.path.join(folder, "tables")
    xspice.write(model, cell.view, tables)
    table_dir = os.path.relpath(tables, os.path.join(settings.runs, "run"))

    thresholds = cell.header.thresholds
    results = {}
    for largest in LARGEST:
        jobs = {"transistor": chain_run(cell.setup, arc, stages, largest=largest),
                "playback": chain_run(cell.setup, arc, stages, model, table_dir, largest=largest)}
        results[largest] = {}
        for label, job in jobs.items():
            timings = [time_run(job, settings, cell.setup.vdd, thresholds, stages) for _ in range(repeats)]
            results[largest][label] = median(timings)
            log(f"{label}, largest step {_step_text(largest)}: " +
                ", ".join(f"{t.points} points {t.analysis:.3f} s analysis {t.wall:.3f} s wall" for t in timings))
    text = summary(results, identity, stages, repeats)
    with open(os.path.join(folder, "bench.md"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, "bench.json"), "w") as handle:
        json.dump({"run": identity, "stages": stages, "repeats": repeats,
                   "goal_met": goal(results)[1],
                   "settings": [{"largest_step_s": largest, **{label: vars(item) for label, item in pair.items()}}
                                for largest, pair in results.items()]}, handle, indent=1, default=float)
    for line in [line for line in text.splitlines() if line][-len(LARGEST) - 1:]:
        log(line)
    return True
