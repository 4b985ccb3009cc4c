#!/usr/bin/env python3
"""Figures of the SAR logic's OpenROAD flow, read from its report step (scripts/flow.sh)."""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "typ", "fast")
SLACK_CORNERS = ("slow", "fast")


def bits(name):
    return tuple(f"{name}[{bit}]" for bit in range(7))


# Each design's DAC controls, other outputs and comparator inputs, and the .param
# name of each group of outputs; a group of bits takes the largest of them
DESIGNS = {
    "sar_logic": {
        "dac_ports": ("trk", "trk_top") + bits("hi") + bits("lo"),
        "soc_ports": ("eoc", "dout"),
        "comparators": ("cmp",),
        "groups": {"trk": ("trk",), "trktop": ("trk_top",), "hi": bits("hi"), "lo": bits("lo"),
                   "eoc": ("eoc",), "dout": ("dout",)},
    },
    "sar_logic_dual": {
        "dac_ports": ("trk", "trk_top") + bits("hi_a") + bits("lo_a") + bits("hi_b") + bits("lo_b"),
        "soc_ports": ("eoc", "dout_a", "dout_b"),
        "comparators": ("cmp_a", "cmp_b"),
        "groups": {"trk": ("trk",), "trktop": ("trk_top",), "hi_a": bits("hi_a"), "lo_a": bits("lo_a"),
                   "hi_b": bits("hi_b"), "lo_b": bits("lo_b"), "eoc": ("eoc",), "dout_a": ("dout_a",),
                   "dout_b": ("dout_b",)},
    },
}
DEFAULT_DESIGN = "sar_logic"
METRIC = "detailedroute__route__drc_errors"
FIGURE_LINE = re.compile(r"^(\w+)(?: (\S+))? = (\S+)$")
ACTIVITY_LINE = re.compile(r"^# Activity: (.+)$")


class FlowError(Exception):
    pass


def design_of(name):
    if name not in DESIGNS:
        raise FlowError(f"no design {name}; the flow knows {', '.join(DESIGNS)}")
    return DESIGNS[name]


def output_ports(name):
    design = design_of(name)
    return design["dac_ports"] + design["soc_ports"]


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise FlowError(f"{path} is missing; run scripts/flow.sh (make flow)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"{path} can't be read: {error}") from None


def parse_report(text, source):
    """Figures of one report as {name: value} and {(name, port): value}, and its comment lines.

    Every line is empty, a '#' comment, 'name = value' or 'name port = value'.
    'corner' keeps its text, every other value is a finite number.
    """
    figures, comments = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("#"):
            comments.append(line)
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise FlowError(f"{source}:{number}: unreadable line '{line}'")
        name, port, text_value = match.groups()
        key = (name, port) if port else name
        if name == "corner":
            value = text_value
        else:
            try:
                value = float(text_value)
            except ValueError:
                raise FlowError(f"{source}:{number}: '{text_value}' is no number") from None
            if not math.isfinite(value):
                raise FlowError(f"{source}:{number}: {text_value} is no figure")
        if key in figures:
            raise FlowError(f"{source}:{number}: {' '.join(filter(None, (name, port)))} is given twice")
        figures[key] = value
    return figures, comments


def corner_path(reports, corner):
    return Path(reports) / f"sta_{corner}.txt"


def ramp_ns(transition, lower, upper):
    """The 0 to 100 % time of a linear ramp whose time between the slew thresholds is the transition."""
    return transition / ((upper - lower) / 100)


def read_corner(reports, corner, design=DEFAULT_DESIGN):
    """One corner's slacks, clock-to-output delays, output transitions and ramps (ns) and, at typ, power (mW)."""
    ports = output_ports(design)
    path = corner_path(reports, corner)
    figures, comments = parse_report(read_text(path), path)
    if figures.get("corner") != corner:
        raise FlowError(f"{path} is not a report of the {corner} corner")
    wanted = ["setup_slack_ns", "hold_slack_ns", "slew_lower_pct", "slew_upper_pct"]
    wanted += [(name, port) for name in ("clock_to_output_ns", "transition_ns") for port in ports]
    if corner == "typ":
        wanted.append("power_total_mw")
    missing = [key if isinstance(key, str) else " ".join(key) for key in wanted if key not in figures]
    if missing:
        raise FlowError(f"{path} lacks {', '.join(missing)}")
    for port in ports:
        if figures[("clock_to_output_ns", port)] <= 0:
            raise FlowError(f"{path}: the delay to {port} is not positive")
        if figures[("transition_ns", port)] <= 0:
            raise FlowError(f"{path}: the transition at {port} is not positive")
    lower, upper = figures["slew_lower_pct"], figures["slew_upper_pct"]
    if not 0 <= lower < upper <= 100:
        raise FlowError(f"{path}: slew thresholds {lower} and {upper} % are no pair")
    transitions = {port: figures[("transition_ns", port)] for port in ports}
    result = {"setup_slack_ns": figures["setup_slack_ns"], "hold_slack_ns": figures["hold_slack_ns"],
              "delays_ns": {port: figures[("clock_to_output_ns", port)] for port in ports},
              "transitions_ns": transitions,
              "ramps_ns": {port: ramp_ns(value, lower, upper) for port, value in transitions.items()}}
    if corner == "typ":
        if figures["power_total_mw"] <= 0:
            raise FlowError(f"{path}: the total power is not positive")
        activity = [match[1] for match in map(ACTIVITY_LINE.match, comments) if match]
        if len(activity) != 1:
            raise FlowError(f"{path} does not state its switching activity once")
        result["power_mw"] = figures["power_total_mw"]
        result["activity"] = activity[0]
    return result


def read_route(reports):
    """Detailed-route violations, from route.txt of the report step."""
    path = Path(reports) / "route.txt"
    figures, _ = parse_report(read_text(path), path)
    value = figures.get("route_violations")
    if value is None:
        raise FlowError(f"{path} lacks route_violations")
    if value < 0 or value != int(value):
        raise FlowError(f"{path}: route_violations = {value} is no count")
    return int(value)


def route_violations(metrics_path, drc_path):
    """The detailed router's own count after its last iteration, which its DRC report must agree with."""
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics_path} is no JSON: {error}") from None
    count = metrics.get(METRIC) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"{metrics_path} lacks a count under {METRIC}")
    listed = sum(1 for line in read_text(drc_path).splitlines() if line.startswith("violation type"))
    if listed != count:
        raise FlowError(f"{drc_path} lists {listed} violations but {metrics_path} counts {count}")
    return count


def figures(reports, design=DEFAULT_DESIGN):
    """Everything the derived files and the bench need, from every report of the report step."""
    corners = {corner: read_corner(reports, corner, design) for corner in CORNERS}
    return {"corners": corners, "route_violations": read_route(reports)}


def dac_clock_to_output_ns(corners, design=DEFAULT_DESIGN):
    """The latest clock-to-output delay of any DAC control at the slow Liberty."""
    return max(corners["slow"]["delays_ns"][port] for port in design_of(design)["dac_ports"])


def delays_include(corners, design=DEFAULT_DESIGN):
    groups = design_of(design)["groups"]
    bit_groups = [group for group, ports in groups.items() if len(ports) > 1]
    bit_groups = ", ".join(bit_groups[:-1]) + " and " + bit_groups[-1]
    lines = ["* Generated by scripts/flow_figures.py from the report step of scripts/flow.sh; do not edit.",
             f"* Clock port to output port of the routed {design} at each Liberty corner, the later of rise",
             "* and fall, propagated clock, no derate (logic_GROUP_CORNER), and the linear 0 to 100 % ramp",
             "* whose time between the Liberty's slew thresholds is the port's longer output transition",
             f"* (logic_GROUP_ramp_CORNER). {bit_groups} each take the largest of their seven bits."]
    for group, ports in groups.items():
        for corner in CORNERS:
            delay = max(corners[corner]["delays_ns"][port] for port in ports)
            lines.append(f".param logic_{group}_{corner}={delay:.4f}n")
        for corner in CORNERS:
            ramp = max(corners[corner]["ramps_ns"][port] for port in ports)
            lines.append(f".param logic_{group}_ramp_{corner}={ramp:.4f}n")
    return "\n".join(lines) + "\n"


def power_text(typ, design=DEFAULT_DESIGN):
    return ("# Generated by scripts/flow_figures.py from sta_typ.txt of the report step of scripts/flow.sh: "
            f"routed {design}, typical Liberty, 120 MHz. "
            f"Activity: {typ['activity']}\n"
            f"logic_power_mw = {typ['power_mw']:.5f}\n")


def write_route(metrics_path, drc_path, out):
    count = route_violations(metrics_path, drc_path)
    Path(out).write_text("# Generated by scripts/flow_figures.py from the detailed router's count "
                         f"({METRIC}) in {metrics_path}, checked against {drc_path}\n"
                         f"route_violations = {count}\n")
    return count


def derive(reports, out_folder, design=DEFAULT_DESIGN):
    found = figures(reports, design)
    out_folder = Path(out_folder)
    (out_folder / "logic_delays.inc").write_text(delays_include(found["corners"], design))
    (out_folder / "logic_power.txt").write_text(power_text(found["corners"]["typ"], design))
    return found


def main(arguments):
    try:
        if len(arguments) == 4 and arguments[0] == "route":
            write_route(*arguments[1:])
        elif len(arguments) in (3, 4) and arguments[0] == "derive":
            derive(*arguments[1:])
        elif len(arguments) == 3 and arguments[0] == "ports" and arguments[2] in ("outputs", "comparators"):
            design = design_of(arguments[1])
            print(" ".join(output_ports(arguments[1]) if arguments[2] == "outputs" else design["comparators"]))
        else:
            raise FlowError("usage: flow_figures.py route METRICS_JSON DRC_REPORT OUT | derive REPORTS OUT_FOLDER [DESIGN]"
                            " | ports DESIGN outputs|comparators")
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
