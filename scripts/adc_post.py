#!/usr/bin/env python3
"""Codes, reference settling, power and timing of an adc bench run."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

CODES = 256
BITS = 8
LOGIC_POWER = Path(__file__).resolve().parent.parent / "build" / "flow" / "logic_power.txt"

COLUMNS = ("time", "v(clk)", "v(eoc)", "v(dout)", "v(xadc.xnet.trkth)", "v(xadc.clkc)",
           "v(xadc.vrefp)", "v(xadc.vrefn)", "vvdd#branch", "vvddh#branch")
STIMULUS = ("stim_fin_hz", "stim_amplitude_v", "stim_phase_rad", "stim_vfs_v", "stim_vdd_v", "stim_vddh_v",
            "stim_conversions")


class MeasurementError(Exception):
    pass


def read_stimulus(log_path):
    """The stimulus values that the deck printed into its log."""
    if not log_path.is_file():
        raise MeasurementError(f"no log at {log_path}")
    found = {}
    for line in log_path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*(stim_\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasurementError(f"unreadable value in '{line.strip()}'") from None
    missing = [name for name in STIMULUS if name not in found]
    if missing:
        raise MeasurementError(f"the log lacks {', '.join(missing)}")
    return found


def read_waves(path, columns=COLUMNS):
    """The saved vectors as {name: array}, with every one of columns present."""
    if not path.is_file():
        raise MeasurementError(f"no waveform file at {path}")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no data")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasurementError(f"{path} lacks the columns {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields where {len(header)} belong")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unreadable number") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return {name: table[:, header.index(name)] for name in columns}


def read_logic_power(path):
    """The routed SAR logic's power at 120 MHz from the flow's typical report, in mW."""
    if not path.is_file():
        raise MeasurementError(f"no logic power report at {path}; the flow has not run")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        if line.lstrip().startswith("#") or not line.strip():
            continue
        match = re.fullmatch(r"\s*logic_power_mw\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasurementError(f"unreadable line '{line.strip()}' in {path}")
        try:
            found.append(float(match[1]))
        except ValueError:
            raise MeasurementError(f"unreadable value in '{line.strip()}' in {path}") from None
    if len(found) != 1 or not math.isfinite(found[0]) or not 0 < found[0] < 10:
        raise MeasurementError(f"{path} must give one logic_power_mw between 0 and 10 mW")
    return found[0]


def crossings(time, signal, level, rising):
    """Times where the signal crosses the level in one direction, interpolated linearly."""
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, instants):
    return np.interp(instants, time, signal)


def decode(waves, stimulus):
    """Sampling instants, EOC and codes of every conversion in the run."""
    time = waves["time"]
    logic_level = stimulus["stim_vdd_v"] / 2
    clock_edges = crossings(time, waves["v(clk)"], logic_level, rising=True)
    samples = crossings(time, waves["v(xadc.xnet.trkth)"], stimulus["stim_vddh_v"] / 2, rising=False)
    eoc_edges = crossings(time, waves["v(eoc)"], logic_level, rising=True)
    if len(clock_edges) < 2:
        raise MeasurementError("the clock has fewer than two rising edges")
    period = float(np.median(np.diff(clock_edges)))

    conversions = []
    for index, sample in enumerate(samples):
        end = samples[index + 1] if index + 1 < len(samples) else sample + 12 * period
        eoc = eoc_edges[(eoc_edges > sample) & (eoc_edges < end)]
        conversion = {"sample": sample, "eoc": len(eoc) > 0, "code": None, "fault": "no EOC pulse"}
        before = clock_edges[clock_edges <= sample]
        conversion["aperture"] = sample - before[-1] if len(before) else math.nan
        if len(eoc):
            # DOUT changes on the rising edge after EOC, so each bit is read half a period later
            edges = clock_edges[clock_edges > eoc[0]][:BITS]
            if len(edges) == BITS and edges[-1] + period / 2 <= time[-1]:
                levels = value_at(time, waves["v(dout)"], edges + period / 2) > logic_level
                conversion["code"] = int(sum(int(bit) << (BITS - 1 - place) for place, bit in enumerate(levels)))
                conversion["fault"] = None
            else:
                conversion["fault"] = "its word is cut off by the end of the run"
        conversions.append(conversion)
    return conversions, clock_edges, period


def fit_codes(codes, ideal):
    """Least-squares gain and offset of the codes against the ideal code positions."""
    gain, offset = np.polyfit(ideal, codes, 1)
    if not 0.5 < gain < 2:
        raise MeasurementError(f"fitted gain {gain:.3f} codes per ideal code: the record is inverted or scaled, not a converter to judge")
    predicted = gain * ideal + offset
    nearest = np.clip(np.floor(predicted + 0.5), 0, CODES - 1)
    return gain, offset, np.abs(codes - nearest), np.abs(codes - predicted)


def judge_codes(codes, ideal):
    """Gain, offset, error and residual of every code, the clipped samples and the wrapped codes.

    A sample whose ideal position lies beyond the range expects the code of its rail, and only the
    samples inside the range enter the fit. A wrap is a code at the other end of the range from its
    ideal code (lowest quarter against highest quarter)."""
    above = ideal >= CODES
    below = ideal < 0
    inside = ~(above | below)
    if np.count_nonzero(inside) < max(3, len(codes) / 2):
        raise MeasurementError(f"only {np.count_nonzero(inside)} of {len(codes)} samples lie inside the range, "
                               f"too few to fit gain and offset")
    gain, offset, inside_errors, inside_residuals = fit_codes(codes[inside], ideal[inside])

    errors = np.abs(codes - np.where(above, CODES - 1, 0))
    residuals = errors.copy()
    errors[inside] = inside_errors
    residuals[inside] = inside_residuals

    expected = np.clip(np.floor(ideal), 0, CODES - 1)
    low, high = CODES / 4, CODES - CODES / 4
    wraps = np.count_nonzero(((expected >= high) & (codes < low)) | ((expected < low) & (codes >= high)))
    return gain, offset, errors, residuals, int(np.count_nonzero(~inside)), int(wraps)


def clock_duty(time, clock, level, window):
    """Mean high time of the clock over the window, as a percentage of its period."""
    rising = crossings(time, clock, level, rising=True)
    falling = crossings(time, clock, level, rising=False)
    rising = rising[(rising >= window[0]) & (rising < window[1])]
    if len(rising) < 2:
        raise MeasurementError("the record holds no whole clock period")
    highs = [(falling[falling > start][0] - start) / (end - start) for start, end in zip(rising[:-1], rising[1:])]
    return 100 * float(np.mean(highs))


def ideal_codes(stimulus, instants):
    """The unclipped ideal code of the stimulus's sine at each sampling instant."""
    differential = 2 * stimulus["stim_amplitude_v"] * np.sin(
        2 * math.pi * stimulus["stim_fin_hz"] * instants + stimulus["stim_phase_rad"])
    return CODES / 2 + CODES * differential / stimulus["stim_vfs_v"]


def measure(waves, stimulus, logic_mw):
    length = stimulus["stim_conversions"]
    if length != int(length) or length < 3:
        raise MeasurementError(f"a record of {length} conversions can't be judged")
    length = int(length)
    conversions, clock_edges, period = decode(waves, stimulus)
    # The record starts with the first conversion after reset, and the next sample closes it.
    if len(conversions) < length + 1:
        raise MeasurementError(f"{len(conversions)} sampling instants, where the record needs {length + 1}")
    record = conversions[:length]
    window = (record[0]["sample"], conversions[length]["sample"])
    vfs = stimulus["stim_vfs_v"]
    lsb = vfs / CODES

    # Codes against the input at each sampling instant
    # A conversion without a code fails the run. Dropping it would judge a shorter record.
    for number, conversion in enumerate(record, start=1):
        if conversion["code"] is None:
            raise MeasurementError(f"conversion {number} of the record (sampled at {conversion['sample'] * 1e9:.2f} ns) "
                                   f"has no code: {conversion['fault']}")
    instants = np.array([conversion["sample"] for conversion in record])
    codes = np.array([conversion["code"] for conversion in record], dtype=float)
    ideal = ideal_codes(stimulus, instants)
    gain, offset, errors, residuals, clipped, wraps = judge_codes(codes, ideal)

    # Reference settling at each comparator decision
    time = waves["time"]
    reference = waves["v(xadc.vrefp)"] - waves["v(xadc.vrefn)"]
    decisions = crossings(time, waves["v(xadc.clkc)"], stimulus["stim_vdd_v"] / 2, rising=True)
    worst_settle = 0.0
    for conversion in record:
        settled = value_at(time, reference, conversion["sample"])
        fired = decisions[decisions > conversion["sample"]][:BITS]
        if len(fired) != BITS or fired[-1] > conversion["sample"] + BITS * period:
            raise MeasurementError(f"fewer than {BITS} comparator decisions in the {BITS} periods after the sample at {conversion['sample'] * 1e9:.2f} ns")
        worst_settle = max(worst_settle, float(np.max(np.abs(value_at(time, reference, fired) - settled))))

    # Power over the record
    inside = (time >= window[0]) & (time <= window[1])
    span = time[inside][-1] - time[inside][0]
    charge_vdd = np.trapezoid(waves["vvdd#branch"][inside], time[inside])
    charge_vddh = np.trapezoid(waves["vvddh#branch"][inside], time[inside])
    vdd_mw = -stimulus["stim_vdd_v"] * charge_vdd / span * 1e3
    vddh_mw = -stimulus["stim_vddh_v"] * charge_vddh / span * 1e3
    analog_mw = vdd_mw + vddh_mw
    settled_reference = value_at(time, reference, np.array([conversion["sample"] for conversion in record]))

    return {
        "conversions": record,
        "ideal": dict(zip(instants, ideal)),
        "code_error_lsb": float(np.max(errors)),
        "code_residual_lsb": float(np.max(residuals)),
        "clipped_samples": clipped,
        "code_wraps": wraps,
        "eoc_missed": sum(not conversion["eoc"] for conversion in record),
        "ref_settle_lsb": worst_settle / lsb,
        "power_mw": analog_mw + logic_mw,
        "power_analog_mw": analog_mw,
        "power_vdd_mw": vdd_mw,
        "power_vddh_mw": vddh_mw,
        "power_logic_mw": logic_mw,
        "fs_fit_v": vfs / gain,
        "vfs_v": 2 * float(np.mean(settled_reference)),
        "fit_offset_lsb": gain * CODES / 2 + offset - (CODES / 2 - 0.5),
        "aperture_ns": float(np.mean([conversion["aperture"] for conversion in record])) * 1e9,
        "clock_period_ns": period * 1e9,
        "clock_duty_pct": clock_duty(time, waves["v(clk)"], stimulus["stim_vdd_v"] / 2, window),
    }


def report(result):
    lines = ["conversion  sample_ns  eoc  code  ideal"]
    for number, conversion in enumerate(result["conversions"], start=1):
        ideal = result["ideal"][conversion["sample"]]
        lines.append(f"{number:10d}  {conversion['sample'] * 1e9:9.3f}  {int(conversion['eoc']):3d}  {conversion['code']:4d}  {ideal:.2f}")
    names = ("code_error_lsb", "code_residual_lsb", "clipped_samples", "code_wraps", "eoc_missed", "ref_settle_lsb", "power_mw",
             "power_analog_mw", "power_vdd_mw", "power_vddh_mw", "power_logic_mw", "fs_fit_v", "vfs_v", "fit_offset_lsb",
             "aperture_ns", "clock_period_ns", "clock_duty_pct")
    lines += [f"{name} = {result[name]:.6g}" for name in names]
    fs_error = (result["fs_fit_v"] / result["vfs_v"] - 1) * 100
    lines.append(f"fs_fit_error_pct = {fs_error:.6g}")
    return "\n".join(lines)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        stimulus = read_stimulus(folder / "run.log")
        logic_mw = read_logic_power(Path(os.environ.get("LOGIC_POWER_REPORT", LOGIC_POWER)))
        result = measure(read_waves(folder / "adc_waves.txt"), stimulus, logic_mw)
    except MeasurementError as error:
        print(f"adc_post: error: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
