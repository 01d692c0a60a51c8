# -----------------------------------------------------------------------------
# misses.py    Pending rows from a signoff report
# -----------------------------------------------------------------------------

import json
import re
import sys

CELL_CHECKS = ("arcs", "logic", "liberty")
ITEM = re.compile(r"^(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<rest>.+)$")


class ReportError(Exception):
    pass


def read_report(path):
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    for key in ("name", "verdict", "checks"):
        if key not in report:
            raise ReportError(f"{path} has no {key!r}")
    return report


def rows(report):
    """Pending rows, one per cell or corner that a signoff item failed."""
    name = report["name"]
    found = {}
    for check, body in sorted(report["checks"].items()):
        items = body.get("items")
        if items is None:
            raise ReportError(f"check {check} has no items")
        for item in items:
            if item.get("status") not in ("fail", "open"):
                continue
            text = f"{check} {item['name']}: {item.get('text', '')}"
            if check == "reference":
                corner = item["name"].split("/", 1)[0]
                found.setdefault(f"{name}:liberty:{corner}/present", []).append(text)
                continue
            if check not in CELL_CHECKS:
                continue
            match = ITEM.match(item["name"])
            if not match:
                continue
            if match["rest"] == "present":
                continue
            key = f"{name}:liberty:{match['cell']}/{match['corner']}/present"
            found.setdefault(key, []).append(text)
    return {key: "; ".join(texts) for key, texts in found.items()}


def main(path):
    try:
        report = read_report(path)
        pending = rows(report)
    except ReportError as error:
        print(f"adcurra misses: {error}", file=sys.stderr)
        return 2
    if not pending:
        print(f"# {report['name']}: no item failed; nothing to leave out")
        return 0
    print(f"# {report['name']}: leave these out of the library and add the rows to signoff/pending")
    for key, reason in sorted(pending.items()):
        print(f"{key}  {reason}")
    return 0
