#!/usr/bin/env python3
"""Block runs that give the real-number model its parameters, and the model's own run."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from adc_post import crossings

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ("rtl/sar_sequencer.sv", "rtl/sar_register.sv", "rtl/sar_logic.sv", "model/arorangesar_model.sv",
                 "benches/model_tb.sv")
LINES = ("6", "5", "4", "3", "2", "1", "0", "d")

# Each block run, its deck and the figures that the model takes from it
BLOCKS = {
    "capacitances": ("benches/model_capacitances.sp",
                     [f"cap_{side}{line}_{top}_ff" for side in "pn" for line in LINES for top in ("topp", "topn")]
                     + ["ctot_p_ff", "ctot_n_ff", "cap_tops_ff"]),
    "offset": ("benches/comparator_offset.sp", ["offset_mv"]),
    "noise": ("benches/comparator_noise.sp", ["noise_uv_rms"]),
    "references": ("benches/model_references.sp",
                   ["clock_start_ns", "aperture_ns", "td_ns", "vrefp_v", "vrefn_v", "vcm_v", "residue_msb_mv"]),
}

# Block runs that need no whole macro; the adc bench takes the references from its own record
SHORT_BLOCKS = ("capacitances", "offset", "noise")

# Saved vectors of the adc deck that the references come from
REFERENCE_WAVES = ("time", "v(clk)", "v(xadc.xnet.trkth)", "v(xadc.clkc)", "v(xadc.vrefp)", "v(xadc.vrefn)",
                   "v(xadc.vcm)")

# The first conversion after reset samples at the sixth clock edge
SAMPLE_EDGE = 6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BlockError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise BlockError(f"{name} is not set")
    return value


def corner_settings():
    """The corner that signoff gives a command bench."""
    settings = {
        "header": setting("SIGNOFF_HEADER"),
        "netlist": setting("SIGNOFF_NETLIST"),
        "folder": Path(setting("SIGNOFF_DIR")),
        "corner": setting("SIGNOFF_CORNER"),
    }
    try:
        settings["temp"] = float(setting("SIGNOFF_TEMP"))
        settings["range_high"] = int(float(setting("SIGNOFF_RANGE_HIGH")))
    except ValueError as error:
        raise BlockError(f"unreadable corner setting: {error}") from None
    if settings["range_high"] not in (0, 1):
        raise BlockError(f"SIGNOFF_RANGE_HIGH must be 0 or 1, not {settings['range_high']}")
    return settings


def read_figures(text, names):
    """Every named figure printed once as 'name = number'; anything else missing fails."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match[1] not in names:
            continue
        if not re.fullmatch(NUMBER, match[2]):
            raise BlockError(f"unreadable value in '{line.strip()}'")
        value = float(match[2])
        if not math.isfinite(value):
            raise BlockError(f"'{line.strip()}' is not finite")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"no value printed for {', '.join(missing)}")
    return found


def localise(text, folder):
    """Point $ROOT at the project, with every included project file copied the same way.

    ngspice expands no variables, and the top level names the logic's library by
    $ROOT, so each file that a deck includes from the project is copied into the
    run folder with $ROOT written out.
    """
    def copy(match):
        source = ROOT / match[1]
        if not source.is_file():
            raise BlockError(f"the deck includes {source}, which is missing")
        target = folder / source.name
        target.write_text(localise(source.read_text(), folder))
        return f".include {target}"

    text = re.sub(r"^\.include \$ROOT/(\S+)", copy, text, flags=re.MULTILINE)
    return text.replace("$ROOT", str(ROOT))


def compose(deck_path, header, netlist, folder):
    """A signoff deck as a command deck: its title, the corner and cells, then its body."""
    text = (ROOT / deck_path).read_text()
    title, _, body = text.partition("\n")
    folder.mkdir(parents=True, exist_ok=True)
    return f"{title}\n.include {header}\n.include {netlist}\n{localise(body, folder)}"


def run_ngspice(deck_text, folder, name):
    """Run one deck in its own folder and return its output; a failed run raises."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BlockError(f"ngspice exited with {run.returncode}, see {log}")
    if re.search(r"^\s*error", run.stdout + run.stderr, re.IGNORECASE | re.MULTILINE):
        raise BlockError(f"ngspice reported an error, see {log}")
    # ngspice -b leaves the control script running after a transient stops early.
    if re.search(r"timestep too small|simulation\(s\) aborted", run.stdout + run.stderr, re.IGNORECASE):
        raise BlockError(f"the simulation stopped early, see {log}")
    return run.stdout


def block_parameters(settings, blocks=tuple(BLOCKS)):
    """Run the named block decks at the corner and collect the model's parameters."""
    parameters = {}
    for name in blocks:
        deck_path, names = BLOCKS[name]
        folder = settings["folder"] / "blocks"
        text = compose(deck_path, settings["header"], settings["netlist"], folder)
        output = run_ngspice(text, folder, name)
        parameters.update(read_figures(output, names))
    parameters["temp_c"] = settings["temp"]
    return parameters


def _crossing(time, signal, level, rising, number, what):
    found = crossings(time, signal, level, rising)
    if len(found) < number:
        raise BlockError(f"{what}: {len(found)} {'rising' if rising else 'falling'} crossings of "
                         f"{level:.3g} V, where crossing {number} is needed")
    return float(found[number - 1])


def references_from_waves(waves, vdd, vddh):
    """The whole-macro parameters of benches/model_references.sp, taken from the adc deck's saved waves.

    Same definitions: the sampling edge is the sixth clock edge, t_d runs from it to
    the first CLKC edge after it (the MSB decision), and the residue is VREFP - VREFN
    at the second (the decision after the MSB step) against its value at the
    sampling instant. CLKC stays low while the array tracks, so its edges are
    counted from the sampling edge, not from the start of the run.
    """
    missing = [name for name in REFERENCE_WAVES if name not in waves]
    if missing:
        raise BlockError(f"the waves lack {', '.join(missing)}")
    time = np.asarray(waves["time"], dtype=float)
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise BlockError("the waves' time does not increase")

    clock = crossings(time, np.asarray(waves["v(clk)"]), vdd / 2, rising=True)
    if len(clock) < SAMPLE_EDGE + 1:
        raise BlockError(f"the clock has {len(clock)} rising edges, where {SAMPLE_EDGE + 1} are needed")
    period = float(np.median(np.diff(clock)))
    clock_first = float(clock[0])
    edge = clock_first + (SAMPLE_EDGE - 1) * period

    sample = _crossing(time, np.asarray(waves["v(xadc.xnet.trkth)"]), vddh / 2, False, 1, "tracking")
    if not edge < sample < edge + period:
        raise BlockError(f"the first sample at {sample * 1e9:.3f} ns does not follow clock edge {SAMPLE_EDGE} "
                         f"at {edge * 1e9:.3f} ns within a period")
    decisions = crossings(time, np.asarray(waves["v(xadc.clkc)"]), vdd / 2, rising=True)
    decisions = decisions[decisions > edge]
    if len(decisions) < 2:
        raise BlockError(f"CLKC: {len(decisions)} rising crossings after the sampling edge at {edge * 1e9:.3f} ns, "
                         "where the MSB decision and the one after it are needed")
    fired_msb, fired_step = float(decisions[0]), float(decisions[1])
    if not fired_msb < edge + period < fired_step < edge + 2 * period:
        raise BlockError(f"the first two CLKC edges after the sampling edge ({fired_msb * 1e9:.3f} and "
                         f"{fired_step * 1e9:.3f} ns) do not fall in the two periods after it at {edge * 1e9:.3f} ns")

    reference = np.asarray(waves["v(xadc.vrefp)"]) - np.asarray(waves["v(xadc.vrefn)"])
    settled = float(np.interp(sample, time, reference))
    step = float(np.interp(fired_step, time, reference))

    # VCM moves at every clock and dips as the bottom plates leave the input, so the
    # model takes its mean over the clock before the sampling edge.
    start = edge - period
    if start < time[0]:
        raise BlockError("the waves start after the clock before the sampling edge")
    inside = (time > start) & (time < edge)
    window = np.concatenate(([start], time[inside], [edge]))
    vcm = np.interp(window, time, np.asarray(waves["v(xadc.vcm)"]))

    return {
        "clock_start_ns": clock_first * 1e9,
        "aperture_ns": (sample - edge) * 1e9,
        "td_ns": (fired_msb - edge) * 1e9,
        "vrefp_v": float(np.interp(sample, time, np.asarray(waves["v(xadc.vrefp)"]))),
        "vrefn_v": float(np.interp(sample, time, np.asarray(waves["v(xadc.vrefn)"]))),
        "vcm_v": float(np.trapezoid(vcm, window) / period),
        "residue_msb_mv": (step - settled) * 1e3,
    }


def write_parameters(parameters, path, corner):
    lines = [f"# real-number model parameters, block runs at {corner}, written by scripts/model_blocks.py"]
    lines += [f"{name} = {value:.9g}" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


def sine_stimulus(fin_hz, amplitude_v, phase_rad, clock_start_ns, conversions):
    """The model testbench's input, clock and reset, as the converter decks drive the macro."""
    return {
        "fin_hz": fin_hz,
        "amplitude_v": amplitude_v,
        "phase_rad": phase_rad,
        "vcm_in_v": 0.6,
        "clock_start_ns": clock_start_ns,
        # RST_N rises at 5.1 ns in the decks (5 to 5.2 ns through a kit buffer)
        "reset_ns": 5.1,
        "conversions": conversions,
    }


def run_model(parameters_path, folder, stimulus, noise, seed=1):
    """Compile and run the model's sine testbench; returns the record's path."""
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model_tb.vvp"
    record = folder / "model_record.txt"
    log = folder / "model.log"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / source) for source in MODEL_SOURCES],
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if compile_run.returncode != 0:
        log.write_text(compile_run.stdout)
        raise BlockError(f"iverilog failed, see {log}")
    arguments = [f"+params={parameters_path}", f"+noise={int(noise)}", f"+seed={seed}", f"+record={record}"]
    arguments += [f"+{name}={value}" for name, value in stimulus.items()]
    run = subprocess.run(["vvp", "-n", str(binary)] + arguments,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(run.stdout)
    if run.returncode != 0 or "$finish called" not in run.stdout or "FATAL" in run.stdout.upper():
        raise BlockError(f"the model run did not end cleanly, see {log}")
    return record


def main():
    """Block runs alone, for a look at one corner's parameters while working."""
    try:
        settings = corner_settings()
        parameters = block_parameters(settings)
    except BlockError as error:
        print(f"model_blocks: error: {error}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
