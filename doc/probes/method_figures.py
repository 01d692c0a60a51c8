# -----------------------------------------------------------------------------
# method_figures.py    Probe runs behind figures of doc/method.rst
# -----------------------------------------------------------------------------
#
# Run from the top of a clean clone, one mode a clone, because every mode
# writes build/netlists/INVx2_ASAP7_75t_R.sp:
#     PYTHONPATH=. .venv/bin/python doc/probes/method_figures.py MODE
# with MODE one of base, margin, renamed, miller (INVx2_R) or steps (INVx2
# of every flavour).

import re
import sys

import numpy as np

from adcurra import build, csm, netlist, nldm, verify
from adcurra.kit import Kit
from adcurra.tables import Table2D

CELL  = "INVx2_ASAP7_75t_R"
CELLS = ("INVx2_ASAP7_75t_R", "INVx2_ASAP7_75t_L", "INVx2_ASAP7_75t_SL")
SEEDS = [1, 2]


def renamed_netlist(kit):
    """Flavour netlist with cc_7 of the cell moved from N_A_4 to a node of its own."""
    with open(kit.netlist("R")) as handle:
        text = handle.read()
    start = text.upper().index(f".SUBCKT {CELL.upper()}")
    end = text.upper().index(".ENDS", start)
    body = re.sub(r"^(cc_7\s+\S+\s+)N_A_4\b", r"\1N_A_4x", text[start:end], flags=re.M)
    path = "build/renamed_R.sp"
    with open(path, "w") as handle:
        handle.write(text[:start] + body + text[end:])
    return path


def without_miller(terms):
    def patched(self, edge):
        found = terms(self, edge)
        miller = found["Cm"]
        found["Cm"] = Table2D(miller.x, miller.y, np.zeros_like(miller.values), name=miller.name)
        return found
    return patched


def steps(kit, settings):
    """Slow-tail cases run directly at window / 2000 and with the step bounded by the fastest edge."""
    cells = build.prepare(kit, "tt", list(CELLS))
    build.arc_models(cells, settings, lambda text: None, "loky")
    jobs, plans = [], []
    for cell in cells:
        thresholds = cell.header.thresholds
        for model in cell.models.values():
            cases, _ = verify.draw(model, list(cell.view.slews), list(cell.view.loads), thresholds, SEEDS)
            tails = [r for r in verify.solver_cases(model, [c for c in cases if c.family == "tail"], thresholds)
                     if not r.miss]
            bounded = [verify.DirectCase(r.case.wave, r.case.load, r.window, r.fastest) for r in tails]
            plain = [verify.DirectCase(r.case.wave, r.case.load, r.window) for r in tails]
            jobs += [verify.direct_run(cell.setup, model.arc, bounded, 2000),
                     verify.direct_run(cell.setup, model.arc, plain, 2000)]
            plans.append((cell, model, tails, bounded))
    outputs = build.run_all(jobs, settings, lambda text: None, "loky")
    for k, (cell, model, tails, bounded) in enumerate(plans):
        worst = (0.0, None)
        for j, result in enumerate(tails):
            figures = {}
            for name, data in (("bounded", outputs[2 * k]), ("plain", outputs[2 * k + 1])):
                figures[name] = verify.transient_figures(data[f"tran{j}.txt"], model.arc, model.vdd,
                                                         cell.header.thresholds, result)
            for (delay, slew), (plain_delay, plain_slew) in zip(figures["bounded"], figures["plain"]):
                for what, a, b in (("delay", delay, plain_delay), ("slew", slew, plain_slew)):
                    if abs(b - a) > abs(worst[0]):
                        worst = (b - a, f"{what} {a * 1e12:.3f} ps bounded, {b * 1e12:.3f} ps at window / 2000, "
                                        f"window {result.window * 1e9:.2f} ns, "
                                        f"steps {bounded[j].steps()[0]} against 2000")
        print(f"{model.arc.label}: {len(tails)} tail cases, largest difference {worst[0] * 1e12:+.3f} ps: "
              f"{worst[1]}")


def main(mode):
    settings = build.default_settings()
    kit = Kit("asap7", "tt")
    if mode == "steps":
        steps(kit, settings)
        return

    # variants
    if mode == "margin":
        csm.MARGIN_STEPS, csm.TOP_HOLD_STEPS = 1, 0
    elif mode == "renamed":
        path = renamed_netlist(kit)
        kit.netlist = lambda flavour: path
        netlist.check_nodes = lambda *args: None
    elif mode == "miller":
        csm.ArcModel.terms = without_miller(csm.ArcModel.terms)
    elif mode != "base":
        raise SystemExit(f"unknown mode {mode}")

    # model and its AC check
    cells = build.prepare(kit, "tt", [CELL])
    build.arc_models(cells, settings, lambda text: None, "loky")
    cell = cells[0]
    label, model = next(iter(cell.models.items()))
    print(f"mode {mode}, misses {cell.misses}")
    for name, entry in cell.checks[label]["ac"].items():
        print(f"AC, average of the edges, {name}: {entry['share_pct']:.3f} % of {entry['largest_fF']:.4f} fF "
              f"at {entry['at_V']}")

    # each edge against AC inside the rails
    job = build.model_jobs(cells)[(CELL, model.arc, "ac")]
    ac = csm.ac_tables(cell.setup, build.run_all([job], settings, lambda text: None, "loky")[0])
    axis = csm.holds(model.vdd)
    inside = (axis >= -1e-9) & (axis <= model.vdd + 1e-9)
    vin, vout = np.meshgrid(axis, axis, indexing="ij")
    for name in csm.CHARGES:
        for edge in ("rise", "fall"):
            table = model.table(edge, name).lookup(vin, vout)
            largest = np.abs(table).max()
            difference = (table - ac[name])[np.ix_(inside, inside)]
            print(f"AC, {edge} tables, {name} inside the rails: {100 * difference.min() / largest:+.2f} to "
                  f"{100 * difference.max() / largest:+.2f} % of the largest value")

    # pin capacitance and delays on the kit grid
    thresholds = cell.header.thresholds
    slews, loads = list(cell.view.slews), list(cell.view.loads)
    slew, load = slews[len(slews) // 2], loads[len(loads) // 2]
    pin = nldm.pin_capacitance(model, slew, load, thresholds)
    print(f"pin capacitance at {slew * 1e12:g} ps into {load * 1e15:.2f} fF: rise {pin['rise'] * 1e15:.6f} fF, "
          f"fall {pin['fall'] * 1e15:.6f} fF")
    points = [(edge, s, c) for edge in ("rise", "fall") for s in slews for c in loads]
    for (edge, s, c), figure in zip(points, nldm.simulate(model, points, thresholds)):
        print(f"delay {edge} {s * 1e12:g} ps {c * 1e15:.2f} fF: {figure.delay * 1e12:.3f} ps, "
              f"slew {figure.slew * 1e12:.3f} ps")


if __name__ == "__main__":
    main(sys.argv[1])
