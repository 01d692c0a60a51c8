# -----------------------------------------------------------------------------
# misses.py    Pending rows from a signoff report
# -----------------------------------------------------------------------------

import json
import sys

CELL_CHECKS = ("arcs", "logic", "liberty")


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
    if not isinstance(report, dict):
        raise ReportError(f"{path} does not hold a report")
    for key in ("name", "verdict", "checks"):
        if key not in report:
            raise ReportError(f"{path} has no {key!r}")
    if not isinstance(report["checks"], dict):
        raise ReportError(f"{path}: 'checks' is not a table of checks")
    return report


def rows(report):
    """Pending rows for the failed items, and the failures that no row may hold.

    A failed cell item asks for its cell's present row and a corner item
    (CORNER/ITEM) for the corner's. The kit median of the reference check is
    an accuracy gate, so its miss must be mended and is never listed.
    """
    name = report["name"]
    found, unlisted = {}, []
    for check, body in sorted(report["checks"].items()):
        items = body.get("items") if isinstance(body, dict) else None
        if not isinstance(items, list):
            raise ReportError(f"check {check} has no items")
        for item in items:
            if not isinstance(item, dict) or "name" not in item or "status" not in item:
                raise ReportError(f"check {check} has an item without a name or status")
            if item["status"] not in ("fail", "open"):
                continue
            text = f"{check} {item['name']}: {item.get('text', '')}"
            parts = item["name"].split("/")
            if check in CELL_CHECKS and len(parts) == 2:
                found.setdefault(f"{name}:liberty:{parts[0]}/present", []).append(text)
            elif check in CELL_CHECKS and len(parts) >= 3:
                found.setdefault(f"{name}:liberty:{parts[0]}/{parts[1]}/present", []).append(text)
            elif check in CELL_CHECKS:
                raise ReportError(f"cannot place the failed item {check} {item['name']!r}")
            else:
                unlisted.append(text)
    return {key: "; ".join(texts) for key, texts in found.items()}, unlisted


def main(path):
    try:
        report = read_report(path)
        pending, unlisted = rows(report)
    except ReportError as error:
        print(f"adcurra misses: {error}", file=sys.stderr)
        return 2
    for text in unlisted:
        print(f"# not listable, must be mended: {text}")
    if pending:
        print(f"# {report['name']}: leave these out of the library and add the rows to signoff/pending")
        for key, reason in sorted(pending.items()):
            print(f"{key}  {reason}")
    elif not unlisted:
        print(f"# {report['name']}: no item failed; nothing to leave out")
    return 1 if unlisted else 0
