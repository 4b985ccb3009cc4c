#!/usr/bin/env python3
"""Slack, route violations and DAC clock-to-output of the routed SAR logic, or with --dual of the dual logic."""

import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "scripts" / "flow_figures.py")
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)

RUNS = {"single": ("sar_logic", "build/flow", ""), "dual": ("sar_logic_dual", "build/flow_dual", "dual_")}


def main(arguments):
    if arguments not in ([], ["--dual"]):
        print("usage: flow.py [--dual]", file=sys.stderr)
        return 1
    design, run, prefix = RUNS["dual" if arguments else "single"]
    reports = Path(os.environ.get("FLOW_REPORTS") or ROOT / run / "reports")
    try:
        found = flow_figures.figures(reports, design)
    except flow_figures.FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    corners = found["corners"]
    for kind in ("setup", "hold"):
        worst = min(corners[corner][f"{kind}_slack_ns"] for corner in flow_figures.SLACK_CORNERS)
        print(f"{prefix}{kind}_slack_ns = {worst:.4f}")
    print(f"{prefix}route_violations = {found['route_violations']}")
    print(f"{prefix}dac_clock_to_output_ns = {flow_figures.dac_clock_to_output_ns(corners, design):.4f}")
    for kind in ("setup", "hold"):
        for corner in flow_figures.SLACK_CORNERS:
            print(f"{prefix}{kind}_slack_{corner}_ns = {corners[corner][f'{kind}_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
