# -----------------------------------------------------------------------------
# stack_figures.py    Release figures of every arc for doc/method.rst
# -----------------------------------------------------------------------------
#
# Reads build/NAME/verify/verify.json and build/NAME/checks.json of a finished
# `adcurra lib` and `adcurra verify` and prints, for every arc of a stack
# cell, the worst AC share of its tables, the worst gated delay and slew of
# the unseen cases (playback and solver alike), the 5 ps case, the worst
# driven case, the inner node's range and rest state, first for the
# two-state model and then for the one-state model on the same cases. Each
# error is given with its share of the bound. Run from the top of the checkout
# after `make lib`:
#     PYTHONPATH=. .venv/bin/python doc/probes/stack_figures.py [release [table | results]]
# The mode results prints the table of section 9: every arc's charge signal,
# worst AC share, NLDM axes and the pin capacitance that build.log gives.

import json
import re
import sys

GATED = ("ramp", "rc", "tail", "plateau", "pulse")


def worst(records):
    found = [(name, r) for name, r in records if r]
    if not found:
        return "none"
    name, record = max(found, key=lambda item: item[1]["share_of_bound"])
    return f"{record['error_ps']:+.2f} ps ({record['pct']:.2f} %) {name}, {record['share_of_bound']:.2f} of bound"


def figures(worst_table, families):
    rows = {}
    for what in ("delay", "slew"):
        rows[what] = worst([(family, worst_table.get(f"{family}/{source}/{what}"))
                            for family in families for source in ("playback", "solver")])
    return rows


def share(records):
    """The worst record by its share of the bound, as 'share (error)'."""
    found = [r for r in records if r]
    if not found:
        return "none"
    record = max(found, key=lambda r: r["share_of_bound"])
    return f"{record['share_of_bound']:.2f} ({record['error_ps']:+.2f} ps)"


def table(verify, checks):
    """Rows of the table of doc/method.rst section 16.5."""
    for arc in verify["arcs"]:
        if "one_state" not in arc:
            continue
        built = checks["corners"]["tt"][arc["cell"]]["checks"][arc["arc"]]
        ac_two = max(v["share_pct"] for v in built["ac"].values())
        ac_one = max(v["share_pct"] for v in built["one_state_ac"].values())
        families = GATED + ("fast",)
        two = share([arc["worst"].get(f"{f}/{s}/{w}") for f in families for s in ("playback", "solver")
                     for w in ("delay", "slew")])
        one = share([arc["one_state"]["worst"].get(f"{f}/{s}/{w}") for f in families
                     for s in ("playback", "solver") for w in ("delay", "slew")])
        driven_two = share([r[f"{w}_error"] for r in arc["driven"] for w in ("delay", "slew")])
        driven_one = share([arc["one_state"]["driven"][w] for w in ("delay", "slew")])
        counts = arc["one_state"]["not_timed"]
        untimed = sum(max(counts[f"{f}/playback"], counts[f"{f}/solver"]) for f in families)
        label = arc["arc"].replace("_ASAP7_75t", "").replace("->", " to ")
        print(f"{label:22s} {ac_two:4.2f} / {ac_one:5.2f} {two:17s} {one:17s} {driven_two:17s} {driven_one:17s} "
              f"{untimed}")


def results(name, checks):
    """Rows of the table of doc/method.rst section 9."""
    log = open(f"build/{name}/build.log").read()
    caps = dict(((cell, pin), (rise, fall)) for cell, pin, rise, fall in re.findall(
        r"(\S+)/(\w+): rise_capacitance ([\d.]+) fF, fall_capacitance ([\d.]+) fF", log))
    for cell, entry in checks["corners"]["tt"].items():
        for label, figures in entry["checks"].items():
            ac = max(figures["ac"].items(), key=lambda item: item[1]["share_pct"])
            nldm = figures.get("nldm", {})
            axes = f"{len(nldm.get('slews_ps', []))} by {len(nldm.get('loads_fF', []))}"
            pin = label.split("/")[1].split("->")[0]
            rise, fall = caps.get((cell, pin), ("left", "out"))
            text = label.replace("_ASAP7_75t", "").replace("->", " to ")
            print(f"{text:24s} {figures['signal_ratio']:6.0f} {ac[0]:5s} {ac[1]['share_pct']:5.2f} % {axes:9s} "
                  f"{rise} / {fall}")


def main(name="release", mode="text"):
    verify = json.load(open(f"build/{name}/verify/verify.json"))
    checks = json.load(open(f"build/{name}/checks.json"))
    print(f"run: {verify['run']}")
    if mode == "table":
        table(verify, checks)
        return
    if mode == "results":
        results(name, checks)
        return
    for arc in verify["arcs"]:
        if "one_state" not in arc:
            continue
        cell = arc["cell"]
        built = checks["corners"]["tt"][cell]["checks"][arc["arc"]]
        ac = max(built["ac"].items(), key=lambda item: item[1]["share_pct"])
        single = max(built["one_state_ac"].items(), key=lambda item: item[1]["share_pct"])
        two = figures(arc["worst"], GATED)
        one = figures(arc["one_state"]["worst"], GATED)
        fast_two = figures(arc["worst"], ("fast",))
        fast_one = figures(arc["one_state"]["worst"], ("fast",))
        driven_two = worst([(f"driven {what}", r[f"{what}_error"]) for r in arc["driven"] for what in ("delay", "slew")])
        driven_one = worst([(f"driven {what}", arc["one_state"]["driven"][what]) for what in ("delay", "slew")])
        untimed = sum(arc["one_state"]["not_timed"].values())
        print(f"\n{arc['arc']} ({arc['stack']}), gated {arc['gated']}, failures {len(arc['failures'])}")
        for text in arc["failures"]:
            print(f"  FAIL {text}")
        print(f"  AC worst     two-state {ac[0]} {ac[1]['share_pct']:.2f} %   one-state {single[0]} "
              f"{single[1]['share_pct']:.2f} %")
        print(f"  delay        two-state {two['delay']}   one-state {one['delay']}")
        print(f"  slew         two-state {two['slew']}   one-state {one['slew']}")
        print(f"  5 ps delay   two-state {fast_two['delay']}   one-state {fast_one['delay']}")
        print(f"  5 ps slew    two-state {fast_two['slew']}   one-state {fast_one['slew']}")
        print(f"  driven       two-state {driven_two}   one-state {driven_one}")
        print(f"  one-state cases not timed: {untimed}, driven {arc['one_state']['driven_not_timed']}")
        print(f"  DC {arc['dc']['worst_pct_of_peak']:.3f} % of peak at {arc['dc']['at']}")
        print(f"  inner node {arc.get('inner_node_V')}")
        for rest in arc.get("rest_state_V", []):
            print(f"  rest at {rest['vin']:.2f} V: model {rest['model_vout']:.4f}, {rest['model_vn']:.4f} V; "
                  f"kit {rest['kit_vout']:.4f}, {rest['kit_vn']:.4f} V")


if __name__ == "__main__":
    main(*sys.argv[1:])
