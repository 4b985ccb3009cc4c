#!/usr/bin/env python3
"""Run the own latch-up and wide-metal rules on a GDS and fail on any marker.

    python3 scripts/own_rules.py GDS TOP_CELL REPORT
"""

import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "rules" / "latchup_wide_metal.drc"
CATEGORIES = ["LU.b", "M1.wide", "M1.wide10", "Mx.wide", "Mx.wide10", "TM2.wide"]
CHECKED = re.compile(r"\((\d+) (?:N\+ areas outside a well|wide shapes) checked\)")


def run_rules(gds, top_cell, report):
    """klayout's run of the rule script; the report is written only by a run that ends."""
    Path(report).parent.mkdir(parents=True, exist_ok=True)
    Path(report).unlink(missing_ok=True)
    command = ["klayout", "-b", "-r", str(RULES), "-rd", f"input={gds}", "-rd", f"top_cell={top_cell}",
               "-rd", f"report={report}"]
    return subprocess.run(command, capture_output=True, text=True, timeout=300)


def read_report(path):
    """Each category's description and its markers as (kind, [x0, y0, x1, y1, ...]); anything unread raises."""
    root = ElementTree.parse(path).getroot()
    descriptions = {}
    for category in root.find("categories"):
        descriptions[category.findtext("name")] = category.findtext("description")
    markers = {name: [] for name in descriptions}
    for item in root.find("items"):
        category = item.findtext("category").strip("'")
        value = item.findtext("values/value")
        kind, _, shape = value.partition(": ")
        numbers = [float(number) for number in re.findall(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", shape)]
        if kind not in ("polygon", "edge-pair") or not numbers or len(numbers) % 2 or category not in markers:
            raise ValueError(f"{path}: unread marker {value!r}")
        markers[category].append((kind, numbers))
    return descriptions, markers


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    gds, top_cell, report = argv[1:]
    done = run_rules(gds, top_cell, report)
    if done.returncode != 0 or not Path(report).is_file():
        print(f"own_rules: klayout failed on {gds}\n{done.stdout}{done.stderr}", file=sys.stderr)
        return 1
    try:
        descriptions, markers = read_report(report)
    except (ElementTree.ParseError, ValueError, AttributeError) as error:
        print(f"own_rules: {error}", file=sys.stderr)
        return 1

    failed = False
    for category in CATEGORIES:
        description = descriptions.get(category)
        if description is None or not CHECKED.search(description):
            print(f"own_rules: {category} is missing from {report} or gives no count", file=sys.stderr)
            failed = True
            continue
        print(f"{category}: {len(markers[category])} markers, {description}")
        failed |= len(markers[category]) > 0
    extra = sorted(set(descriptions) - set(CATEGORIES))
    if extra:
        print(f"own_rules: unexpected categories {', '.join(extra)}", file=sys.stderr)
        failed = True
    print(f"own_rules: {'FAIL' if failed else 'pass'} on {gds} ({top_cell})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
