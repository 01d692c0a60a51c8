# -----------------------------------------------------------------------------
# figures.py    PNG figures of the report
# -----------------------------------------------------------------------------

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import devices  # noqa: E402

GATE_SHARES = (0.4, 0.55, 0.7, 0.85, 1.0)


def _save(figure, identity, path, bottom=0.03):
    """Footer naming the run, then the PNG."""
    figure.text(0.01, 0.005, f"run: {identity}", fontsize=7, va="bottom")
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)


def device_figure(item, identity, path):
    figure, axes = plt.subplots(2, 3, figsize=(13, 7.5))
    for row, polarity in enumerate(devices.POLARITIES):
        sweep, fit, gate = item.sweeps[polarity], item.fits[polarity], item.gates[polarity]
        name = item.names[polarity]

        # output curves
        ax = axes[row, 0]
        for share in GATE_SHARES:
            k = int(np.argmin(np.abs(sweep.vgs - share * item.vdd)))
            line, = ax.plot(sweep.vds, sweep.current[k] * 1e6, label=f"Vgs {sweep.vgs[k]:.2f} V")
            ax.plot(sweep.vds, fit.current(sweep.vgs[k], sweep.vds) * 1e6, "--", color=line.get_color())
        ax.set_xlabel("|Vds| (V)")
        ax.set_ylabel("|Id| (uA)")
        ax.set_title(f"{name}: sweep (solid), square law (dashed)", fontsize=9)
        ax.legend(fontsize=7)

        # sqrt(Id) against Vgs at Vds = VDD
        ax = axes[row, 1]
        top = int(np.argmin(np.abs(sweep.vds - item.vdd)))
        ax.plot(sweep.vgs, np.sqrt(np.maximum(sweep.current[:, top], 0.0) * 1e6), label="sweep")
        line = np.sqrt(0.5 * fit.beta * (1.0 + fit.lam * item.vdd)) * np.maximum(sweep.vgs - fit.vt, 0.0)
        ax.plot(sweep.vgs, line * 1e3, "--", label=f"fit, Vt {fit.vt:.3f} V")
        ax.axvspan(*fit.beta_window, alpha=0.15, label="fit window")
        ax.set_xlabel("|Vgs| (V)")
        ax.set_ylabel("sqrt(|Id| / 1 uA)")
        ax.set_title(f"{name}: sqrt(Id) at Vds = VDD", fontsize=9)
        ax.legend(fontsize=7)

        # gate capacitance
        ax = axes[row, 2]
        ax.plot(gate.vgs, gate.rise * 1e18, label="charge, rising ramp")
        ax.plot(gate.vgs, gate.fall * 1e18, ":", label="charge, falling ramp")
        ax.plot(gate.vgs, gate.ac * 1e18, "--", label="AC")
        ax.set_xlabel("|Vgs| (V), Vds = 0")
        ax.set_ylabel("Cgg (aF)")
        ax.set_title(f"{name}: gate capacitance", fontsize=9)
        ax.legend(fontsize=7)

    figure.suptitle(f"{item.flavour} devices, nfin = {devices.FINS}, L = {devices.LENGTH * 1e9:g} nm")
    _save(figure, identity, path, bottom=0.02)


def inverter_figure(item, identity, path, estimates):
    """Delay against load; estimates names the closed-form delays of each output edge."""
    figure, axes = plt.subplots(1, 2, figsize=(12, 4.8))
    loads = np.array(item.loads) * 1e15
    for ax, edge in zip(axes, ("fall", "rise")):
        ax.plot(loads, [item.direct[(edge, c)][0] * 1e12 for c in item.loads], "ko-", label="direct run")
        ax.plot(loads, [item.model[(edge, c)][0] * 1e12 for c in item.loads], "x--", label="model")
        for name in estimates[edge]:
            ax.plot(loads, np.array(item.estimates.values[(edge, name)]) * 1e12, ".:", label=name)
        ax.set_xscale("log")
        ax.set_yscale("log")
        ax.set_xlabel("load (fF)")
        ax.set_ylabel("delay (ps)")
        ax.set_title(f"{item.cell}, output {edge}, input slew {item.slew * 1e12:g} ps", fontsize=9)
        ax.legend(fontsize=7)
    _save(figure, identity, path)


def error_histograms(title, series, identity, path):
    """One panel a series: {label: (delay errors %, slew errors %)}."""
    figure, axes = plt.subplots(1, 2, figsize=(12, 4.2))
    for ax, (index, what) in zip(axes, ((0, "delay"), (1, "slew"))):
        for label, values in series.items():
            data = np.asarray(values[index], dtype=float)
            if data.size:
                ax.hist(data, bins=30, histtype="step", label=f"{label} ({data.size})")
        ax.set_xlabel(f"{what} error (%)")
        ax.set_ylabel("count")
        ax.set_title(f"{title}: {what}", fontsize=9)
        ax.legend(fontsize=7)
    _save(figure, identity, path)


def worst_waveform(family, traces, label, describe, identity, path):
    """Input and output of the direct run, the playback and the solver."""
    figure, ax = plt.subplots(figsize=(9, 4.5))
    styles = {"direct": "k-", "playback": "--", "solver": ":"}
    for source, style in styles.items():
        if source not in traces:
            continue
        t, vin, vout = traces[source]
        ax.plot(np.asarray(t) * 1e12, vout, style, label=f"{source}, output")
        if source == "direct":
            ax.plot(np.asarray(t) * 1e12, vin, "-", color="0.6", label="input")
    ax.set_xlabel("time (ps)")
    ax.set_ylabel("V")
    ax.set_title(f"worst {family} case: {label}, {describe}", fontsize=9)
    ax.legend(fontsize=7)
    _save(figure, identity, path)
