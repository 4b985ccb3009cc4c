#!/usr/bin/env python3
"""Slack and route violations of the routed SAR logic, from the reports that `make flow` writes."""

import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "scripts" / "flow_figures.py")
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)


def main():
    reports = Path(os.environ.get("FLOW_REPORTS") or ROOT / "build" / "flow" / "reports")
    try:
        found = flow_figures.figures(reports)
    except flow_figures.FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    corners = found["corners"]
    for kind in ("setup", "hold"):
        worst = min(corners[corner][f"{kind}_slack_ns"] for corner in flow_figures.SLACK_CORNERS)
        print(f"{kind}_slack_ns = {worst:.4f}")
    print(f"route_violations = {found['route_violations']}")
    for kind in ("setup", "hold"):
        for corner in flow_figures.SLACK_CORNERS:
            print(f"{kind}_slack_{corner}_ns = {corners[corner][f'{kind}_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
