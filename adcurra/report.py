# -----------------------------------------------------------------------------
# report.py    Device fits and closed-form times beside INVx2
# -----------------------------------------------------------------------------

import csv
import glob
import json
import os
import zipfile
from dataclasses import dataclass, field

import numpy as np

from . import build, csm, devices, figures, logic, nldm, verify
from .kit import Kit
from .files import file_digest
from .ngspice import Settings
from .waveforms import measure

INVERTER      = "INVx2_ASAP7_75t_{flavour}"
FAR           = 1.25      # a ratio above this, or below its inverse, is far from 1
DIRECT_WINDOW = 2.0       # direct run window over the model's settled window
SETTLED_SHARE = 0.01      # of VDD, direct output at the end of its window
WINDOWS_SHOWN = ((0.3, 0.6), (0.4, 0.7), (0.5, 0.8), (0.5, 1.0))   # Vgs, shares of VDD

# reference documents, cited by title and section
NOTES         = "the lecture notes *CMOS Inverter Switching Characteristic*"
SLIDES        = "the slides *CMOS Inverter: Dynamic Behavior (Performance)*"
SLIDES_REQ    = "(Dis)charge Time and Equivalent R_on"

# files of an earlier report that a new one removes first
REPORT_FILES  = ("report.md", "report.json", "*.png")

# estimates of each output edge, against the measured delay or slew
ESTIMATES = {
    "fall": (("t_PHL", "delay"), ("0.69 Req CL, simple", "delay"), ("0.69 Req CL, averaged", "delay"),
             ("t_FALL", "slew")),
    "rise": (("t_PLH", "delay"), ("0.69 Req CL, simple", "delay"), ("0.69 Req CL, averaged", "delay"),
             ("t_RISE", "slew")),
}


class ReportError(Exception):
    pass


# =============================================================================
# Ratios
# =============================================================================

def far_from_one(ratio):
    return ratio > FAR or ratio < 1.0 / FAR


def ratio_sentence(estimate, ratios, loads=None):
    """Plain statement of an estimate over the direct run across the loads."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.size == 0 or not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
        raise ReportError(f"{estimate}: ratios to the direct run are missing or not positive")
    if loads is not None and len(loads) != len(ratios):
        raise ReportError(f"{estimate}: {len(ratios)} ratios for {len(loads)} loads")
    low, high = float(ratios.min()), float(ratios.max())
    span = f"{low:.2f}" if round(low, 2) == round(high, 2) else f"{low:.2f} to {high:.2f}"
    far = [k for k, r in enumerate(ratios) if far_from_one(r)]
    if not far:
        return f"{estimate} is {span} times the direct run, within a factor of {FAR:g} of it."
    if len(far) == len(ratios):
        where = "at every load"
    elif loads is None:
        where = f"at {len(far)} of {len(ratios)} loads"
    else:
        where = "at " + _series([f"{loads[k] * 1e15:.2f}" for k in far]) + " fF"
    return f"{estimate} is {span} times the direct run, far from 1 {where}."


def _series(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


# =============================================================================
# Closed-form times of an inverter
# =============================================================================

@dataclass
class Estimates:
    """Closed-form times of one inverter at each load, keyed by output edge and estimate."""
    loads:  list
    fins:   dict
    values: dict = field(default_factory=dict)


def closed_form(fits, fins, vdd, loads):
    estimates = Estimates(list(loads), dict(fins))
    for edge, polarity in (("fall", "n"), ("rise", "p")):
        fit = fits[polarity]
        beta = fit.beta * fins[polarity]
        simple = devices.req_simple(beta, fit.vt, vdd)
        averaged = devices.req_averaged(beta, fit.vt, fit.lam, vdd)
        delay, rc_simple, rc_averaged, transition = (name for name, _ in ESTIMATES[edge])
        estimates.values[(edge, delay)] = [devices.propagation_delay(beta, fit.vt, vdd, c) for c in loads]
        estimates.values[(edge, rc_simple)] = [devices.rc_delay(simple, c) for c in loads]
        estimates.values[(edge, rc_averaged)] = [devices.rc_delay(averaged, c) for c in loads]
        estimates.values[(edge, transition)] = [devices.transition_time(beta, fit.vt, vdd, c) for c in loads]
    return estimates


# =============================================================================
# Measured inverter figures
# =============================================================================

def _edge_waves(slew, vdd, thresholds):
    """Input ramps keyed by the inverter's output edge."""
    return {"fall": nldm.edge_ramp("rise", slew, vdd, thresholds),
            "rise": nldm.edge_ramp("fall", slew, vdd, thresholds)}


def model_figures(model, slew, loads, thresholds):
    """Delay, slew and settled window of the model at each output edge and load."""
    keys = [(edge, load) for edge in ("fall", "rise") for load in loads]
    points = [("rise" if edge == "fall" else "fall", slew, load) for edge, load in keys]
    figures = {}
    for (edge, load), point in zip(keys, nldm.simulate(model, points, thresholds)):
        if point.miss:
            raise ReportError(f"{model.arc.label}: model misses at {load * 1e15:.2f} fF, output {edge}: "
                              f"{point.miss}")
        figures[(edge, load)] = (point.delay, point.slew, point.window)
    return figures


def direct_cases(model, slew, loads, thresholds, windows):
    waves = _edge_waves(slew, model.vdd, thresholds)
    keys = [(edge, load) for edge in ("fall", "rise") for load in loads]
    return keys, [verify.DirectCase(waves[edge], load, DIRECT_WINDOW * windows[(edge, load)])
                  for edge, load in keys]


def direct_figures(arc, keys, results, vdd, thresholds):
    figures = {}
    for k, (edge, load) in enumerate(keys):
        data = results[f"tran{k}.txt"]
        vin, vout = data[f"v({csm.node(arc.pin)})"], data[f"v({csm.node(arc.out)})"]
        rail = vdd if edge == "rise" else 0.0
        if abs(vout[-1] - rail) > SETTLED_SHARE * vdd:
            raise ReportError(f"{arc.label}: direct run at {load * 1e15:.2f} fF, output {edge}, ends "
                              f"{vout[-1]:.3f} V, not settled at {rail:.2f} V")
        figures[(edge, load)] = measure(data["time"], vin, vout, vdd, thresholds, edge == "fall", edge == "rise")
    return figures


# =============================================================================
# Report
# =============================================================================

@dataclass
class FlavourStudy:
    flavour:    str
    cell:       str
    vdd:        float
    slew:       float
    loads:      list
    fits:       dict                # polarity -> devices.Fit
    sweeps:     dict                # polarity -> devices.Sweep
    gates:      dict                # polarity -> devices.GateCapacitance
    names:      dict                # polarity -> device name
    estimates:  Estimates
    model:      dict                # (edge, load) -> (delay, slew, window)
    direct:     dict                # (edge, load) -> (delay, slew)


def setting(config):
    """The one corner of a report and its kit."""
    if not config.devices:
        raise ReportError(f"{config.source} names no device flavours")
    if len(config.corners) != 1:
        raise ReportError(f"{config.source} names corners {', '.join(config.corners)}; the report "
                          f"covers one corner a run")
    return config.corners[0], Kit(config.kit, config.corners[0])


def study(config, backend="loky", settings=None, log=None):
    """Device fits and inverter figures of every flavour the configuration names."""
    corner, kit = setting(config)
    settings = settings or Settings(cache=os.environ.get("ADCURRA_CACHE", os.path.join(build.BUILD, "cache")),
                                    runs=os.path.join(build.BUILD, "runs"))
    log = log or (lambda text: None)

    # device and model runs together, each result tied to its key
    setups, cells, jobs = {}, {}, {}
    for flavour in config.devices:
        header = kit.header(flavour)
        setups[flavour] = devices.device_setups(kit, flavour, header)
        for setup in setups[flavour]:
            for kind, job in zip(("iv", "cv", "ac"), devices.runs(setup)):
                jobs[(flavour, setup.polarity, kind)] = job
        cell = build.prepare(kit, corner, [INVERTER.format(flavour=flavour)])[0]
        arcs = logic.arcs(cell.name, logic.FUNCTIONS[cell.view.kind], cell.view.inputs, cell.view.outputs[0])
        if len(arcs) != 1 or not arcs[0].inverting:
            raise ReportError(f"{cell.name}: the closed-form times need an inverter, one inverting arc")
        arc = arcs[0]
        cells[flavour] = (cell, arc)
        jobs[(flavour, "cell", "dc")] = csm.dc_run(cell.setup, arc)
        jobs[(flavour, "cell", "in")] = csm.charge_run(cell.setup, arc, "in")
        jobs[(flavour, "cell", "out")] = csm.charge_run(cell.setup, arc, "out")
    results = dict(zip(jobs, build.run_all(list(jobs.values()), settings, log, backend)))

    partial = {}
    for flavour in config.devices:
        fits, sweeps, gates, names = {}, {}, {}, {}
        for setup in setups[flavour]:
            iv, cv, ac = (results[(flavour, setup.polarity, kind)] for kind in ("iv", "cv", "ac"))
            sweeps[setup.polarity] = devices.sweep(setup, iv)
            fits[setup.polarity] = devices.fit(sweeps[setup.polarity], setup.vdd)
            gates[setup.polarity] = devices.gate_capacitance(setup, cv, ac)
            names[setup.polarity] = setup.device
            fit = fits[setup.polarity]
            log(f"{setup.label}: beta {fit.beta * 1e6:.1f} uA/V^2, Vt {fit.vt:.3f} V, lambda {fit.lam:.3f} /V")
        cell, arc = cells[flavour]
        dc, charge_in, charge_out = (results[(flavour, "cell", kind)] for kind in ("dc", "in", "out"))
        model = csm.build(cell.setup, arc, dc, charge_in, charge_out)
        view, thresholds, vdd = cell.view, cell.header.thresholds, cell.setup.vdd
        slew, loads = min(view.slews), list(view.loads)
        fins = devices.cell_fins(kit.netlist(flavour), cell.name, view.supply, view.ground)
        estimates = closed_form(fits, fins, vdd, loads)
        measured = model_figures(model, slew, loads, thresholds)
        windows = {key: value[2] for key, value in measured.items()}
        keys, cases = direct_cases(model, slew, loads, thresholds, windows)
        partial[flavour] = (cell, arc, keys, cases,
                            FlavourStudy(flavour, cell.name, vdd, slew, loads, fits, sweeps, gates, names,
                                         estimates, measured, {}))

    # direct transistor-level runs, one session a flavour
    direct_jobs = [verify.direct_run(cell.setup, arc, cases) for cell, arc, _, cases, _ in partial.values()]
    studies = []
    for (cell, arc, keys, _, result), direct in zip(partial.values(),
                                                    build.run_all(direct_jobs, settings, log, backend)):
        result.direct = direct_figures(arc, keys, direct, result.vdd, cell.header.thresholds)
        studies.append(result)
    return studies


def report_folder(config):
    return os.path.join(build.BUILD, config.name, "report")


def write(studies, identity, config, folder=None, sections=()):
    """report.md and report.json; sections are further lines of markdown put at the end."""
    folder = folder or report_folder(config)
    os.makedirs(folder, exist_ok=True)
    lines = [
        "# Adcurra report",
        "",
        f"Run: {identity}. Configuration: {config.source}, corner {config.corners[0]}. "
        "Sections 1 and 2 come from this run, and section 3 names the runs it reads.",
        "",
    ]
    lines += _device_section(studies, folder, identity)
    lines += _inverter_section(studies, folder, identity)
    lines += list(sections)
    path = os.path.join(folder, "report.md")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, "report.json"), "w") as handle:
        json.dump({"run": identity, "config": config.source, "flavours": [_record(s) for s in studies]},
                  handle, indent=1)
    return path


def _device_section(studies, folder, identity):
    first = studies[0].fits["n"]
    vdd = studies[0].vdd
    lines = [
        "## 1 Devices",
        "",
        f"One n and one p finFET of each flavour (nfin = {devices.FINS}, L = {devices.LENGTH * 1e9:g} nm) "
        f"was swept for Id(Vgs, Vds) from 0 to VDD in {devices.SWEEP_STEP * 1e3:g} mV steps. "
        f"Vt and the slope of sqrt(Id) come from a straight line over Vgs "
        f"{first.beta_window[0]:.2f} to {first.beta_window[1]:.2f} V at Vds = VDD, and lambda from the "
        f"output slope over Vds {first.lambda_window[0]:.2f} to {first.lambda_window[1]:.2f} V at Vgs = VDD. "
        "beta is the square law's own, with the lambda factor at Vds = VDD divided out. "
        "Each residual is the largest difference of the fitted line from the sweep over the largest current "
        "of its window. The last current column gives the fitted square law at Vgs = Vds = VDD over the sweep's "
        "current there. Voltages of the p device are magnitudes.",
        "",
        "The fitted parameters and both forms of Req are listed below. Req simple is 1/(beta (VDD - Vt)), "
        f"the RC model of {NOTES} (section \"RC models\"), and Req averaged is the form with lambda of "
        f"{SLIDES} (section \"{SLIDES_REQ}\"). Cgg is taken at Vgs = VDD/2 and Vds = 0.",
        "",
        "| flavour | device | beta (uA/V^2) | Vt (V) | lambda (1/V) | Req simple (kOhm) | Req averaged (kOhm) "
        "| residual, sqrt(Id) | residual, output slope | square law at VDD over sweep | Cgg, charge / AC (aF) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for item in studies:
        for polarity in devices.POLARITIES:
            fit, gate = item.fits[polarity], item.gates[polarity]
            middle = len(gate.vgs) // 2
            lines.append(
                f"| {item.flavour} | {item.names[polarity]} | {fit.beta * 1e6:.1f} | {fit.vt:.3f} | {fit.lam:.3f} "
                f"| {devices.req_simple(fit.beta, fit.vt, vdd) / 1e3:.2f} "
                f"| {devices.req_averaged(fit.beta, fit.vt, fit.lam, vdd) / 1e3:.2f} "
                f"| {fit.beta_residual * 100:.2f} % | {fit.lambda_residual * 100:.2f} % | {fit.top_ratio:.3f} "
                f"| {gate.charge[middle] * 1e18:.2f} / {gate.ac[middle] * 1e18:.2f} |")
    lines += ["", "Vt moves with the window of the straight line, because sqrt(Id) bends down at high Vgs. "
              f"The table below gives Vt and the line's residual for other windows of Vgs at Vds = VDD. The fit "
              f"above uses {devices.BETA_WINDOW[0]:.2f} to {devices.BETA_WINDOW[1]:.2f} VDD.", "",
              "| flavour | device | " + " | ".join(f"{low:.2f} to {high:.2f} VDD" for low, high in WINDOWS_SHOWN)
              + " |", "|---|---" + "|---" * len(WINDOWS_SHOWN) + "|"]
    for item in studies:
        for polarity in devices.POLARITIES:
            lines.append(f"| {item.flavour} | {item.names[polarity]} | "
                         + " | ".join(window_cell(item.sweeps[polarity], item.vdd, w) for w in WINDOWS_SHOWN)
                         + " |")
    lines += ["", "The gate capacitance of the charge runs (mean of the rising and falling ramps) differs "
              "from AC by at most the share below, over the whole Vgs axis.", "",
              "| flavour | device | largest difference, share of the largest Cgg |", "|---|---|---|"]
    for item in studies:
        for polarity in devices.POLARITIES:
            gate = item.gates[polarity]
            share = np.abs(gate.charge - gate.ac).max() / np.abs(gate.ac).max()
            lines.append(f"| {item.flavour} | {item.names[polarity]} | {share * 100:.3f} % |")
    lines.append("")
    for item in studies:
        name = f"devices_{item.flavour}.png"
        figures.device_figure(item, identity, os.path.join(folder, name))
        lines += [f"![Id of the {item.flavour} devices with the square law overlaid]({name})", "",
                  f"Figure: Id of the {item.flavour} devices, sweep and fitted square law; run {identity}.", ""]
    return lines


def window_cell(sweep, vdd, window):
    try:
        line = devices.threshold_line(sweep, vdd, window)
    except devices.DeviceError as error:
        return f"fails: {error}"
    return f"Vt {line.vt:.3f} V, residual {line.residual * 100:.1f} %"


def _inverter_section(studies, folder, identity):
    lines = [
        "## 2 Closed-form times beside INVx2",
        "",
        "The closed-form times assume a step input and take C_L as the load of the grid alone. beta of each "
        "device is scaled by the fins of the inverter's pull-down or pull-up path. t_FALL, t_RISE, t_PHL and "
        f"t_PLH follow {NOTES} (sections \"Fall time\", \"Rise time\" and \"t_PHL and t_PLH\"), and "
        f"0.69 Req CL takes each form of Req, as in {SLIDES} (section \"{SLIDES_REQ}\"). "
        "The model and direct columns are the current-source model "
        "and a transistor-level run of the kit netlist, both driven by a straight ramp at the fastest slew "
        "of the grid, measured at 50 % (delay) and 10 to 90 % (slew). None of these figures is gated.",
        "",
    ]
    for item in studies:
        lines += [f"### {item.cell}", "",
                  f"Pull-down {item.estimates.fins['n']} fins, pull-up {item.estimates.fins['p']} fins, "
                  f"input slew {item.slew * 1e12:g} ps. Times are in ps.", ""]
        for edge, title in (("fall", "Output falling (input rising)"), ("rise", "Output rising (input falling)")):
            names = [name for name, _ in ESTIMATES[edge]]
            lines += [f"{title}:", "",
                      "| load (fF) | " + " | ".join(names) + " | model delay | direct delay | model slew "
                      "| direct slew |",
                      "|---" * (len(names) + 5) + "|"]
            for k, load in enumerate(item.loads):
                cells = [f"{item.estimates.values[(edge, name)][k] * 1e12:.2f}" for name in names]
                model, direct = item.model[(edge, load)], item.direct[(edge, load)]
                lines.append(f"| {load * 1e15:.2f} | " + " | ".join(cells) +
                             f" | {model[0] * 1e12:.2f} | {direct[0] * 1e12:.2f} | {model[1] * 1e12:.2f} "
                             f"| {direct[1] * 1e12:.2f} |")
            lines += ["", "Each over the direct run:", ""] + ratio_table(item, edge) + [""]
            for sentence in ratio_sentences(item, edge):
                lines.append(f"- {sentence}")
            lines.append("")
        name = f"inverter_{item.flavour}.png"
        delays = {edge: [n for n, kind in ESTIMATES[edge] if kind == "delay"] for edge in ESTIMATES}
        figures.inverter_figure(item, identity, os.path.join(folder, name), delays)
        lines += [f"![Delays of {item.cell} against load]({name})", "",
                  f"Figure: delays of {item.cell} against load; run {identity}.", ""]
    return lines


def ratio_sentences(item, edge):
    sentences = []
    for name, kind in ESTIMATES[edge]:
        column = 0 if kind == "delay" else 1
        ratios = [item.estimates.values[(edge, name)][k] / item.direct[(edge, load)][column]
                  for k, load in enumerate(item.loads)]
        sentences.append(ratio_sentence(f"{name} (output {edge})", ratios, item.loads))
    for column, kind in ((0, "delay"), (1, "slew")):
        ratios = [item.model[(edge, load)][column] / item.direct[(edge, load)][column] for load in item.loads]
        sentences.append(ratio_sentence(f"The model's {kind} (output {edge})", ratios, item.loads))
    return sentences


def ratio_table(item, edge):
    """Each estimate and the model over the direct run, a row a load."""
    names = [name for name, _ in ESTIMATES[edge]] + ["model delay", "model slew"]
    lines = ["| load (fF) | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for k, load in enumerate(item.loads):
        delay, slew = item.direct[(edge, load)]
        values = [item.estimates.values[(edge, name)][k] / (delay if kind == "delay" else slew)
                  for name, kind in ESTIMATES[edge]]
        values += [item.model[(edge, load)][0] / delay, item.model[(edge, load)][1] / slew]
        lines.append(f"| {load * 1e15:.2f} | " + " | ".join(f"{v:.3f}" for v in values) + " |")
    return lines


# =============================================================================
# Errors against direct runs and the kit's tables
# =============================================================================

def read_verify(config, identity, root=build.BUILD):
    """verify.json of a passing verify of the configuration at this run's commit."""
    path = os.path.join(root, config.name, "verify", "verify.json")
    again = f"run {verify.command('verify', config)} first"
    try:
        data = verify.passed_record(path, config, identity, "verify", again)
    except verify.VerifyError as error:
        raise ReportError(str(error)) from None
    if not isinstance(data.get("arcs"), list):
        raise ReportError(f"{path} holds no arcs; {again}")
    return path, data


def read_reference(config, corner, root=build.BUILD):
    """Rows of signoff's comparison with the kit's tables, by cell."""
    path = os.path.join(root, "signoff", config.signoff, "models", f"reference.{corner}.csv")
    rows = {}
    try:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
                rows.setdefault(row["cell"], []).append((row["table"], own, kit))
    except OSError:
        raise ReportError(f"{path} is missing; run signoff on {config.signoff} first") from None
    except (KeyError, ValueError, TypeError) as error:
        raise ReportError(f"{path} has a row that does not read: {error}") from None
    return path, rows


def judged_libraries(config, corner, outputs, root=build.BUILD):
    """Fails unless signoff's last run judged exactly the libraries that verify checked, as they are now.

    Hashes are compared, not file times, because a passing build replaces every
    library with a new file even when its text is unchanged.
    """
    path = os.path.join(root, "signoff", config.signoff, "report.json")
    again = f"run signoff on {config.signoff} again"
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError:
        raise ReportError(f"{path} is missing, so the libraries that signoff judged are not known; "
                          f"{again}") from None
    except ValueError as error:
        raise ReportError(f"{path} does not parse: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("inputs"), dict):
        raise ReportError(f"{path} records no inputs; {again}")
    reference = data.get("checks", {}).get("reference") if isinstance(data.get("checks"), dict) else None
    if not isinstance(reference, dict):
        raise ReportError(f"{path}: the last signoff run of {config.signoff} left out its reference check; "
                          f"{again}")
    if reference.get("status") != "pass":
        raise ReportError(f"{path}: signoff's reference check ended {reference.get('status')!r}, not 'pass', "
                          f"so its table is not drawn")

    folder = os.path.abspath(os.path.join(config.lib_dir, corner))
    judged = {os.path.abspath(name): digest for name, digest in data["inputs"].items()
              if name.endswith(".lib") and os.path.dirname(os.path.abspath(name)) == folder}
    checked = {os.path.abspath(name): digest for name, digest in outputs.items()
               if name.endswith(".lib") and os.path.dirname(os.path.abspath(name)) == folder}
    for library, digest in sorted(checked.items()):
        name = os.path.relpath(library)
        if library not in judged:
            raise ReportError(f"{name} is not among the inputs of the last signoff run ({path}); {again}")
        if judged[library] != digest:
            raise ReportError(f"{name} has changed since signoff judged it, so the reference table is older "
                              f"than the library ({path}); {again}")
    extra = sorted(set(judged) - set(checked))
    if extra:
        raise ReportError(f"signoff judged {os.path.relpath(extra[0])}, which the build of {config.source} did "
                          f"not write ({path}); {again}")
    return path


def sources(config, corner, identity, root=build.BUILD):
    """verify.json, signoff's reference rows and the check that they judge the present libraries."""
    verify_path, data = read_verify(config, identity, root)
    try:
        again = f"run {verify.command('lib', config)} and verify again"
        outputs = verify.unchanged_outputs(verify_path, data, again)
    except verify.VerifyError as error:
        raise ReportError(str(error)) from None
    judged_libraries(config, corner, outputs, root)
    reference_path, reference = read_reference(config, corner, root)
    for arc in data["arcs"]:
        if arc.get("gated") and arc.get("cell") not in reference:
            raise ReportError(f"{reference_path} has no row of {arc.get('cell')}, which is in the library")
    return verify_path, data, reference_path, reference


def clear(folder):
    """Figures and files of an earlier report removed, so that none stays beside this one."""
    for pattern in REPORT_FILES:
        for path in glob.glob(os.path.join(folder, pattern)):
            try:
                os.remove(path)
            except FileNotFoundError:
                pass


def case_errors(arc, source):
    """Percent errors of every gated case edge of one source, delay and slew apart."""
    delay, slew = [], []
    for case in arc["cases"]:
        if not case["gated"] or case["miss"] or case["direct_ps"] is None or case[f"{source}_ps"] is None:
            continue
        for (d, s), (dd, ds) in zip(case[f"{source}_ps"], case["direct_ps"]):
            delay.append(100.0 * (d - dd) / abs(dd))
            slew.append(100.0 * (s - ds) / abs(ds))
    return delay, slew


def kit_errors(rows):
    delay = [100.0 * (own - kit) / kit for table, own, kit in rows if table.startswith("cell_")]
    slew = [100.0 * (own - kit) / kit for table, own, kit in rows if table.endswith("_transition")]
    return delay, slew


def _spread(values):
    if not values:
        return "none"
    values = np.asarray(values)
    return (f"{len(values)} values, median {np.median(values):+.2f} %, "
            f"worst {values[np.argmax(np.abs(values))]:+.2f} %")


def error_section(identity, folder, inputs):
    verify_path, data, reference_path, reference = inputs
    lines = ["## 3 Errors against direct runs and the kit", "",
             f"The playback and solver errors come from {verify_path} (run: {data['run']}), each "
             "gated unseen case and edge against a direct transistor-level run of the kit netlist. The "
             f"Liberty errors are signoff's comparison of the written tables with the kit's tables at the kit's "
             f"grid points, read from {reference_path}. Errors are the model figure less the reference, "
             "over the reference.", ""]
    for arc in data["arcs"]:
        series = {"playback against direct": case_errors(arc, "playback"),
                  "solver against direct": case_errors(arc, "solver")}
        rows = reference.get(arc["cell"], [])
        series["Liberty against kit"] = kit_errors(rows)
        name = f"errors_{arc['cell']}_{arc['arc'].split('/', 1)[1].replace('->', '_').replace('/', '_')}.png"
        figures.error_histograms(arc["arc"], series, identity, os.path.join(folder, name))
        lines += [f"### {arc['arc']}", "", "| comparison | delay | slew |", "|---|---|---|"]
        for label, (delay, slew) in series.items():
            lines.append(f"| {label} | {_spread(delay)} | {_spread(slew)} |")
        lines += ["", f"![Error histograms of {arc['arc']}]({name})", "",
                  f"Figure: errors of {arc['arc']}; run {identity}.", ""]

    lines += ["### Worst case of each family", "",
              "Each plot holds the case with the largest error over its bound among every arc, direct run, "
              "playback and solver together.", ""]
    source = os.path.dirname(verify_path)
    for family in verify.FAMILIES:
        path = os.path.join(source, f"worst_{family}.npz")
        if not os.path.isfile(path):
            raise ReportError(f"{path} is missing; adcurra verify writes it")
        try:
            with np.load(path) as saved:
                traces = {s: (saved[f"{s}_t"], saved[f"{s}_vin"], saved[f"{s}_vout"])
                          for s in ("direct", "playback", "solver") if f"{s}_t" in saved.files}
                label, describe, share = str(saved["label"]), str(saved["describe"]), float(saved["share"])
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
            raise ReportError(f"{path} does not read ({error}); run adcurra verify again") from None
        name = f"worst_{family}.png"
        figures.worst_waveform(family, traces, label, describe, identity, os.path.join(folder, name))
        lines += [f"![Worst {family} case]({name})", "",
                  f"Figure: worst {family} case, {label}, {describe}, at {share:.2f} of its bound; "
                  f"run {identity}.", ""]
    return lines


def _record(item):
    return {
        "flavour": item.flavour, "cell": item.cell, "slew_ps": item.slew * 1e12,
        "loads_fF": [c * 1e15 for c in item.loads], "fins": item.estimates.fins,
        "devices": {item.names[p]: {"beta_uA_per_V2": item.fits[p].beta * 1e6, "vt_V": item.fits[p].vt,
                                    "lambda_per_V": item.fits[p].lam,
                                    "req_simple_kOhm": devices.req_simple(item.fits[p].beta, item.fits[p].vt,
                                                                          item.vdd) / 1e3,
                                    "req_averaged_kOhm": devices.req_averaged(item.fits[p].beta, item.fits[p].vt,
                                                                              item.fits[p].lam, item.vdd) / 1e3,
                                    "beta_residual_pct": item.fits[p].beta_residual * 100,
                                    "lambda_residual_pct": item.fits[p].lambda_residual * 100,
                                    "top_ratio": item.fits[p].top_ratio}
                    for p in devices.POLARITIES},
        "estimates_ps": {f"{edge}/{name}": [v * 1e12 for v in values]
                         for (edge, name), values in item.estimates.values.items()},
        "model_ps": {f"{edge}/{load * 1e15:.2f}": [v * 1e12 for v in item.model[(edge, load)][:2]]
                     for edge, load in item.model},
        "direct_ps": {f"{edge}/{load * 1e15:.2f}": [v * 1e12 for v in item.direct[(edge, load)]]
                      for edge, load in item.direct},
    }


def main(config, backend="loky", folder=None):
    folder = folder or report_folder(config)
    build.writable(folder)
    log = build.Log(os.path.join(folder, "report.log"))
    identity = build.run_id(config)
    log(f"report from {config.source}: device flavours {', '.join(config.devices)}")
    log(f"run: {identity}")
    clear(folder)

    # configuration, then the runs read, before any simulation
    corner, _ = setting(config)
    inputs = sources(config, corner, identity)

    studies = study(config, backend, log=log)
    os.makedirs(folder, exist_ok=True)
    errors = error_section(identity, folder, inputs)
    path = write(studies, identity, config, folder, errors)
    log(f"wrote {path}")
    return True
