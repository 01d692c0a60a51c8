# -----------------------------------------------------------------------------
# verify.py    Model checks against second simulations
# -----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .csm import CHARGES, _common, holds, node, ports
from .ngspice import Run, render

AC_BOUND_PCT   = 5.0       # of the table's largest value
DIRECT_STEPS   = 2000      # output steps of each direct transient
DIRECT_OPTIONS = "reltol=1e-5"


@dataclass
class TableCheck:
    name:     str
    worst:    float        # largest difference, farads
    largest:  float        # largest value of the averaged table, farads
    at:       tuple        # (Vin, Vout) of the worst difference

    @property
    def share(self):
        return 100.0 * self.worst / self.largest if self.largest > 0 else np.inf

    @property
    def passed(self):
        return bool(self.share <= AC_BOUND_PCT)


def worst_difference(table, reference, points):
    """Largest |table - reference| and where it lies."""
    table = np.asarray(table, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if table.shape != reference.shape or len(points) != reference.size:
        raise ValueError("tables to compare must match in shape and in their points")
    difference = np.abs(table - reference)
    if not np.all(np.isfinite(difference)):
        raise ValueError("tables to compare must be finite")
    index = int(np.argmax(difference))
    return float(difference.flat[index]), points[index]


def ac_check(model, ac):
    """Rise and fall charge tables, averaged, against AC on the hold grid."""
    axis = holds(model.vdd)
    vin, vout = np.meshgrid(axis, axis, indexing="ij")
    points = list(zip(vin.ravel(), vout.ravel()))
    checks = []
    for name in CHARGES:
        average = 0.5 * (model.table("rise", name).lookup(vin, vout) + model.table("fall", name).lookup(vin, vout))
        worst, at = worst_difference(average.ravel(), ac[name].ravel(), points)
        checks.append(TableCheck(name, worst, float(np.abs(average).max()), at))
    return checks


# direct transistor-level runs
@dataclass
class DirectCase:
    wave:   object         # waveforms.Wave
    load:   float
    window: float


def direct_run(setup, arc, cases, steps=DIRECT_STEPS):
    """One session of transients of the kit netlist, a case per load and input."""
    names = ["time", f"v({node(arc.pin)})", f"v({node(arc.out)})", "i(vin)"]
    body, outputs = [], {}
    for k, case in enumerate(cases):
        tstep = case.window / steps
        body += [f"alter @Vin[pwl] = [ {case.wave.pwl()} ]", f"alter Cload {case.load:.6e}",
                 f"tran {tstep:.6e} {case.window:.6e} 0 {tstep:.6e}", "linearize",
                 f"wrdata tran{k}.txt " + " ".join(names[1:]), "destroy all"]
        outputs[f"tran{k}.txt"] = (names, steps + 1)
    nodes = {arc.pin: node(arc.pin), arc.out: node(arc.out)}
    deck = render("tran.sp", **_common(setup, DIRECT_OPTIONS), pin=arc.pin, out=arc.out,
                  ports=ports(setup, arc, nodes), body="\n".join(body))
    return Run("tran", deck, outputs)


def input_charge(result, arc):
    """Charge drawn from the input source over the run, by the trapezoid rule."""
    t = result["time"]
    current = -result["i(vin)"]
    return float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(t)))
