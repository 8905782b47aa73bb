"""Slack, DRC and LVS figures of the flow bench"""

import re
import sys
import tempfile
import xml.etree.ElementTree as ET
from pathlib import Path

KINDS = ("setup", "hold")
NAME = re.compile(r"[a-z][a-z0-9]*")


class FigureError(Exception):
    pass


def read_slack(log, kind):
    """The one `KIND_slack_ns = VALUE` line of an STA log."""
    pattern = re.compile(rf"^{kind}_slack_ns = (-?[0-9]+\.[0-9]+)$")
    text = Path(log).read_text()
    values = [float(m.group(1)) for m in map(pattern.match, text.splitlines()) if m]
    if len(values) != 1:
        raise FigureError(f"{log}: {len(values)} lines of {kind}_slack_ns, not one")
    return values[0]


def corner_slack(corner, logs):
    """Figures of one corner from {extraction: log}, each extraction's first, then the worst."""
    if not NAME.fullmatch(corner) or not logs:
        raise FigureError(f"bad corner '{corner}' or no logs")
    figures = {}
    worst = {}
    for extraction, log in logs.items():
        if not NAME.fullmatch(extraction):
            raise FigureError(f"bad extraction name '{extraction}'")
        for kind in KINDS:
            value = read_slack(log, kind)
            figures[f"{kind}_slack_{corner}_{extraction}_ns"] = value
            worst[kind] = min(worst.get(kind, value), value)
    for kind in KINDS:
        figures[f"{kind}_slack_{corner}_ns"] = worst[kind]
    return figures


def drc_violations(report, top):
    """Markers in a KLayout report database of cell TOP, each counted with its multiplicity."""
    try:
        root = ET.parse(report).getroot()
    except (OSError, ET.ParseError) as error:
        raise FigureError(f"{report}: {error}") from error
    cell = root.findtext("top-cell")
    items = root.find("items")
    if root.tag != "report-database" or items is None or cell is None or cell.strip() != top:
        raise FigureError(f"{report}: not a report database of {top}")
    count = 0
    for item in items:
        if item.tag != "item":
            raise FigureError(f"{report}: unexpected <{item.tag}> in items")
        multiplicity = item.findtext("multiplicity", "1").strip()
        if not multiplicity.isdigit() or int(multiplicity) < 1:
            raise FigureError(f"{report}: multiplicity '{multiplicity}'")
        count += int(multiplicity)
    return count


def lvs_errors(report, top):
    """Unmatched pairs in the cross-reference of a KLayout LVS database, plus its error messages."""
    import klayout.db as db

    matched = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(report))
    except RuntimeError as error:
        raise FigureError(f"{report}: {error}") from error
    xref = lvs.xref()
    pairs = list(xref.each_circuit_pair()) if xref is not None else []
    names = [(pair.first(), pair.second()) for pair in pairs]
    if not any(a and b and a.name.lower() == b.name.lower() == top.lower() for a, b in names):
        raise FigureError(f"{report}: no comparison of {top}")

    errors = 0
    for pair in pairs:
        errors += int(pair.status() not in matched)
        for items in (xref.each_pin_pair(pair), xref.each_net_pair(pair),
                      xref.each_device_pair(pair), xref.each_subcircuit_pair(pair)):
            errors += sum(item.status() not in matched for item in items)

    # Python cannot list the comparison's messages, so we count them in KLayout's long form.
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / "copy.lvsdb"
        lvs.write(str(copy))
        errors += len(re.findall(r"\b(?:entry|message)\(error\b", copy.read_text()))
    return errors


def main(argv):
    if len(argv) >= 3 and argv[0] == "slack":
        logs = {}
        for pair in argv[2:]:
            extraction, _, log = pair.partition("=")
            if not log or extraction in logs:
                raise FigureError(f"bad or repeated NAME=LOG '{pair}'")
            logs[extraction] = log
        figures = corner_slack(argv[1], logs)
        for name, value in figures.items():
            print(f"{name} = {value:.3f}")
    elif len(argv) == 3 and argv[0] == "drc":
        print(f"drc_violations = {drc_violations(argv[1], argv[2])}")
    elif len(argv) == 3 and argv[0] == "lvs":
        print(f"lvs_errors = {lvs_errors(argv[1], argv[2])}")
    else:
        raise FigureError("usage: figures.py slack CORNER NAME=LOG ... | drc|lvs REPORT TOP")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (FigureError, OSError) as error:
        print(f"figures.py: {error}", file=sys.stderr)
        sys.exit(1)
