#!/usr/bin/env python3
"""Gate stress of the sg13_hv devices and junction forward bias of every MOS in a stress bench run.

    python3 scripts/stress_post.py                     after a run, in $SIGNOFF_DIR
    python3 scripts/stress_post.py --saves LISTING     prints benches/stress_saves.inc
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

LISTING = "stress_listing.txt"
RAW = "stress.raw"
SUPPLY = "vddh"
GROUND = "0"
# Nodes that show that each conversion of the run decided its MSB, one each way
SAMPLE_CONTROL = "xadc.xnet.trkh"
MSB_HIGH = "xadc.xnet.hi6h"
MSB_LOW = "xadc.xnet.lo6h"
CONVERSIONS = 2
TOP = 12
# Devices outside this instance are the bench's own clock and reset drivers
MACRO = "xadc"

# An expanded PSP instance: "  946 : n.xadc.xbias.xmin.nsg13_hv_nmos d g s b prefix:sg13g2_hv_nmos_psp w=..."
INSTANCE = re.compile(r"^\s*\d+\s*:\s*(n\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")
MOS_MODEL = re.compile(r"(?:^|:)sg13g2_(lv|hv)_([np])mos_psp$")
MOS_NAME = re.compile(r"^n\.(.+)\.nsg13_(lv|hv)_([np])mos$")
MOS_MENTION = re.compile(r"\.nsg13_(lv|hv)_[np]mos\b")
OXIDES = ("lv", "hv")


class StressError(Exception):
    pass


def read_devices(path):
    """The MOS devices of the macro in a flattened listing as dicts of name, oxide, kind and d, g, s, b nodes."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"no listing at {path}")
    devices = []
    for line in path.read_text(errors="replace").splitlines():
        match = INSTANCE.match(line)
        if not match:
            if MOS_MENTION.search(line):
                raise StressError(f"unreadable MOS instance in {path}: '{line.strip()[:120]}'")
            continue
        model = MOS_MODEL.search(match[6])
        if not model:
            oxide = re.search(r"sg13_(lv|hv)", match[1])
            if oxide:
                raise StressError(f"unreadable sg13_{oxide[1]} instance in {path}: '{line.strip()[:120]}'")
            continue
        name = MOS_NAME.match(match[1])
        if not name or name[2] != model[1] or name[3] != model[2]:
            raise StressError(f"unexpected instance name {match[1]} of the model {match[6]} in {path}")
        if not name[1].startswith(MACRO + "."):
            continue
        devices.append({"name": name[1], "oxide": model[1], "kind": model[2],
                        "d": match[2], "g": match[3], "s": match[4], "b": match[5]})
    for oxide in ("hv", "lv"):
        if not any(device["oxide"] == oxide for device in devices):
            raise StressError(f"{path} holds no sg13_{oxide} device")
    names = [device["name"] for device in devices]
    if len(set(names)) != len(names):
        raise StressError(f"{path} names a device twice")
    return devices


def terminal_nodes(devices):
    """Every terminal node of the devices but ground, sorted."""
    return sorted({device[terminal] for device in devices for terminal in "dgsb"} - {GROUND})


def saves_text(devices):
    nodes = terminal_nodes(devices)
    counts = {oxide: sum(device["oxide"] == oxide for device in devices) for oxide in OXIDES}
    lines = ["* Terminal nodes of every MOS device of the macro, sg13_lv and sg13_hv, for benches/stress.sp.",
             "* Regenerate it whenever the macro's devices change, with: make stress-saves",
             "* which runs the stress bench at tt and then",
             "*   python3 scripts/stress_post.py --saves RUN/stress_listing.txt > benches/stress_saves.inc",
             "* ngspice drops a .save of a node that is gone without a word, so a stale include shows",
             "* only as a terminal that the post script finds unsaved.",
             f"* {len(devices)} devices ({counts['lv']} sg13_lv, {counts['hv']} sg13_hv), {len(nodes)} nodes"]
    for start in range(0, len(nodes), 6):
        lines.append(".save " + " ".join(f"v({node})" for node in nodes[start:start + 6]))
    return "\n".join(lines) + "\n"


def vector_name(name):
    """A raw file's variable name as a bare lower-case node name."""
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    return match[1] if match else name


def read_raw(path):
    """The vectors of an ngspice binary raw file of one real transient plot, as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"no raw file at {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    variables = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(variables):
                raise StressError(f"{path}: unreadable variable line '{line.strip()}'")
            variables.append(vector_name(parts[1]))
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: the header lacks the variable or point count") from None
    if "complex" in fields.get("Flags", "") or fields.get("Flags", "real") not in ("real", ""):
        raise StressError(f"{path}: only real data is read, not '{fields.get('Flags')}'")
    if len(variables) != count or count < 2 or variables[0] != "time":
        raise StressError(f"{path}: {len(variables)} variables listed where the header says {count}, time first")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise StressError(f"{path}: {len(body)} bytes of data where {points} points of {count} variables take {8 * count * points}")
    if points < 3:
        raise StressError(f"{path} holds {points} points")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise StressError(f"{path} holds a value that is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise StressError(f"{path}: time runs backwards")
    return {name: table[:, index] for index, name in enumerate(variables)}


def node_wave(waves, node):
    if node == GROUND:
        return np.zeros_like(waves["time"])
    if node not in waves:
        raise StressError(f"node {node} was not saved; regenerate benches/stress_saves.inc "
                          f"(make stress-saves, or python3 scripts/stress_post.py --saves RUN/{LISTING})")
    return waves[node]


def check_run(waves, vddh):
    """The run holds two samples and the MSB decided once each way."""
    time = waves["time"]
    level = vddh / 2
    track = node_wave(waves, SAMPLE_CONTROL)
    samples = np.count_nonzero((track[:-1] >= level) & (track[1:] < level))
    if samples < CONVERSIONS:
        raise StressError(f"{samples} sampling instants, where the run needs {CONVERSIONS}")
    for node, word in ((MSB_HIGH, "high"), (MSB_LOW, "low")):
        if not np.any(node_wave(waves, node) > level):
            raise StressError(f"no conversion decided the MSB {word} ({node} never rose)")
    return {"samples": samples, "span_ns": (time[-1] - time[0]) * 1e9}


def stress(devices, waves):
    """Per device the largest |VGS|, |VGD|, |VGB| and overshoot with their times, and the worst of each."""
    time = waves["time"]
    supply = node_wave(waves, SUPPLY)
    rows = []
    for device in devices:
        gate = node_wave(waves, device["g"])
        vgs = np.abs(gate - node_wave(waves, device["s"]))
        vgd = np.abs(gate - node_wave(waves, device["d"]))
        vgb = np.abs(gate - node_wave(waves, device["b"]))
        over = np.maximum(vgs, vgd) - supply
        row = {"name": device["name"]}
        for label, wave in (("vgs", vgs), ("vgd", vgd), ("vgb", vgb), ("over", over)):
            index = int(np.argmax(wave))
            row[label] = float(wave[index])
            row[label + "_ns"] = float(time[index]) * 1e9
        row["vg"] = max(row["vgs"], row["vgd"])
        rows.append(row)
    if not rows:
        raise StressError("no device to judge")
    worst = {label: max(rows, key=lambda row: row[label]) for label in ("vgs", "vgd", "vgb", "vg", "over")}
    return rows, worst


JUNCTIONS = (("d", "drain-bulk"), ("s", "source-bulk"))


def junction_bias(devices, waves):
    """Per device the larger forward bias of its two junctions over the run, signed, with junction and time.

    NMOS: bulk minus drain or source. PMOS: drain or source minus its well. Reverse bias is negative.
    """
    time = waves["time"]
    rows = []
    for device in devices:
        bulk = node_wave(waves, device["b"])
        sign = 1.0 if device["kind"] == "n" else -1.0
        best = None
        for terminal, junction in JUNCTIONS:
            forward = sign * (bulk - node_wave(waves, device[terminal]))
            index = int(np.argmax(forward))
            if best is None or forward[index] > best["forward"]:
                best = {"forward": float(forward[index]), "junction": junction, "ns": float(time[index]) * 1e9}
        rows.append({"name": device["name"], "oxide": device["oxide"], "kind": device["kind"], **best})
    worst = {}
    for oxide in (None,) + OXIDES:
        chosen = [row for row in rows if oxide is None or row["oxide"] == oxide]
        if not chosen:
            raise StressError(f"no sg13_{oxide} device to judge for junction bias")
        worst[oxide or "all"] = max(chosen, key=lambda row: row["forward"])
    return rows, worst


def junction_line(label, row):
    return (f"{label}: {row['forward']:.4f} V at {row['name']}, {row['junction']}, {row['ns']:.3f} ns, "
            f"sg13_{row['oxide']} {row['kind']}mos")


def report(rows, worst, checked, junction_rows, junction_worst):
    lines = [f"sg13_hv devices: {len(rows)}, sampling instants: {checked['samples']}, run: {checked['span_ns']:.1f} ns",
             f"largest |VGS|: {worst['vgs']['vgs']:.4f} V at {worst['vgs']['name']}, {worst['vgs']['vgs_ns']:.3f} ns",
             f"largest |VGD|: {worst['vgd']['vgd']:.4f} V at {worst['vgd']['name']}, {worst['vgd']['vgd_ns']:.3f} ns",
             f"largest |VGB|: {worst['vgb']['vgb']:.4f} V at {worst['vgb']['name']}, {worst['vgb']['vgb_ns']:.3f} ns",
             f"largest overshoot beyond the rails: {worst['over']['over']:.4f} V at {worst['over']['name']}, "
             f"{worst['over']['over_ns']:.3f} ns",
             f"the {TOP} largest max(|VGS|, |VGD|) - VDDH:",
             "  device                                     |VGS| V  at ns     |VGD| V  at ns     over V"]
    for row in sorted(rows, key=lambda row: row["over"], reverse=True)[:TOP]:
        lines.append(f"  {row['name']:42s} {row['vgs']:7.4f}  {row['vgs_ns']:8.3f}  {row['vgd']:7.4f}  "
                     f"{row['vgd_ns']:8.3f}  {row['over']:7.4f}")
    figures = {
        "vgs_max_v": worst["vgs"]["vgs"],
        "vgd_max_v": worst["vgd"]["vgd"],
        "gate_max_v": worst["vg"]["vg"],
        "vgb_max_v": worst["vgb"]["vgb"],
        # no device beyond the rails is an overshoot of 0, not a negative one
        "overshoot_v": max(0.0, worst["over"]["over"]),
        "overshoot_ns": worst["over"]["over_ns"],
    }
    lines += [f"MOS devices judged for junction bias: {len(junction_rows)}",
              junction_line("largest junction forward bias", junction_worst["all"]),
              junction_line("largest junction forward bias, sg13_lv", junction_worst["lv"]),
              junction_line("largest junction forward bias, sg13_hv", junction_worst["hv"]),
              f"the {TOP} largest junction forward biases:",
              "  device                                     oxide  junction     V        at ns"]
    for row in sorted(junction_rows, key=lambda row: row["forward"], reverse=True)[:TOP]:
        lines.append(f"  {row['name']:42s} {row['oxide']:5s}  {row['junction']:11s}  {row['forward']:7.4f}  "
                     f"{row['ns']:8.3f}")
    # a run without any forward-biased junction has a forward bias of 0, as overshoot_v
    figures["junction_forward_v"] = max(0.0, junction_worst["all"]["forward"])
    figures["junction_forward_lv_v"] = max(0.0, junction_worst["lv"]["forward"])
    figures["junction_forward_hv_v"] = max(0.0, junction_worst["hv"]["forward"])
    lines += [f"{name} = {value:.4f}" for name, value in figures.items()]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--saves", metavar="LISTING", help="print the .save lines for the devices of this listing")
    options = parser.parse_args(argv)
    try:
        if options.saves:
            print(saves_text(read_devices(options.saves)), end="")
            return 0
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        devices = read_devices(folder / LISTING)
        waves = read_raw(folder / RAW)
        supply = node_wave(waves, SUPPLY)
        checked = check_run(waves, float(np.median(supply)))
        rows, worst = stress([device for device in devices if device["oxide"] == "hv"], waves)
        junction_rows, junction_worst = junction_bias(devices, waves)
    except StressError as error:
        print(f"stress_post: error: {error}", file=sys.stderr)
        return 1
    print(report(rows, worst, checked, junction_rows, junction_worst))
    return 0


if __name__ == "__main__":
    sys.exit(main())
