#!/usr/bin/env python3
"""Reference settling, EOC, power and codes of both channels of a dual bench run."""

import os
import sys
from pathlib import Path

import numpy as np

import adc_post
from adc_post import MeasurementError

# The routed dual logic's power at the typical Liberty
LOGIC_POWER = adc_post.LOGIC_POWER.parent.parent / "flow_dual" / "logic_power.txt"

SHARED = ("time", "v(clk)", "v(eoc)", "v(xadc.clkc)", "v(xadc.vrefp)", "v(xadc.vrefn)", "vvdd#branch",
          "vvddh#branch")
CHANNELS = {
    "a": {"dout": "v(douta)", "track": "v(xadc.xneta.trkth)", "amplitude": "stim_amplitude_v",
          "phase": "stim_phase_rad"},
    "b": {"dout": "v(doutb)", "track": "v(xadc.xnetb.trkth)", "amplitude": "stim_amplitude_b_v",
          "phase": "stim_phase_b_rad"},
}
COLUMNS = SHARED + tuple(channel[key] for channel in CHANNELS.values() for key in ("dout", "track"))
STIMULUS = ("stim_amplitude_b_v", "stim_phase_b_rad")
PER_CHANNEL = (("code_error_lsb", "code_error_{}_lsb"), ("code_residual_lsb", "code_residual_{}_lsb"),
               ("clipped_samples", "clipped_samples_{}"), ("code_wraps", "code_wraps_{}"),
               ("eoc_missed", "eoc_missed_{}"), ("ref_settle_lsb", "ref_settle_{}_lsb"),
               ("fs_fit_v", "fs_fit_{}_v"), ("fit_offset_lsb", "fit_offset_{}_lsb"),
               ("aperture_ns", "aperture_{}_ns"))


def read_stimulus(log_path):
    stimulus = adc_post.read_stimulus(log_path)
    missing = [name for name in STIMULUS if name not in stimulus]
    if missing:
        raise MeasurementError(f"the log lacks {', '.join(missing)}")
    return stimulus


def channel_view(waves, stimulus, channel):
    """The waves and stimulus of one channel under the names that adc_post reads."""
    names = CHANNELS[channel]
    view = {name: waves[name] for name in SHARED}
    view["v(dout)"] = waves[names["dout"]]
    view["v(xadc.xnet.trkth)"] = waves[names["track"]]
    single = dict(stimulus)
    single["stim_amplitude_v"] = stimulus[names["amplitude"]]
    single["stim_phase_rad"] = stimulus[names["phase"]]
    return view, single


def correlation(codes, ideal):
    ideal = np.clip(ideal, 0, adc_post.CODES - 1)
    if np.std(codes) == 0 or np.std(ideal) == 0:
        return 0.0
    return float(np.corrcoef(codes, ideal)[0, 1])


def check_channels(views, length):
    """Fail when the channels do not sample together or a channel's codes follow the other input."""
    decoded = {}
    for channel, (view, single) in views.items():
        conversions, _, period = adc_post.decode(view, single)
        decoded[channel] = conversions[:length + 1]
    if len(decoded["a"]) != len(decoded["b"]):
        raise MeasurementError(f"channel A has {len(decoded['a'])} sampling instants and channel B "
                               f"{len(decoded['b'])}")
    skew = max(abs(a["sample"] - b["sample"]) for a, b in zip(decoded["a"], decoded["b"]))
    if skew > period / 4:
        raise MeasurementError(f"the channels sample {skew * 1e9:.2f} ns apart, not together")

    for channel, other in (("a", "b"), ("b", "a")):
        record = decoded[channel][:length]
        if any(conversion["code"] is None for conversion in record):
            continue
        instants = np.array([conversion["sample"] for conversion in record])
        codes = np.array([conversion["code"] for conversion in record], dtype=float)
        own = correlation(codes, adc_post.ideal_codes(views[channel][1], instants))
        crossed = correlation(codes, adc_post.ideal_codes(views[other][1], instants))
        if crossed > own:
            raise MeasurementError(f"channel {channel.upper()}'s codes follow channel {other.upper()}'s input "
                                   f"(correlation {crossed:.3f} against {own:.3f} with its own): "
                                   f"the channels are swapped")
    return skew


def measure(waves, stimulus, logic_mw):
    length = stimulus["stim_conversions"]
    views = {channel: channel_view(waves, stimulus, channel) for channel in CHANNELS}
    skew = check_channels(views, int(length) if length == int(length) else 0)
    results = {channel: adc_post.measure(view, single, logic_mw) for channel, (view, single) in views.items()}

    a, b = results["a"], results["b"]
    missed = sum(not (first["eoc"] and second["eoc"])
                 for first, second in zip(a["conversions"], b["conversions"]))
    dual = {
        "channels": results,
        "dual_ref_settle_lsb": max(a["ref_settle_lsb"], b["ref_settle_lsb"]),
        "dual_eoc_missed": missed,
        "dual_sample_skew_ps": skew * 1e12,
    }
    # Both rails feed both channels, so each channel's figure is the pair's.
    for name in ("power_mw", "power_analog_mw", "power_vdd_mw", "power_vddh_mw", "power_logic_mw"):
        dual[f"dual_{name}"] = a[name]
    for channel, result in results.items():
        for name, figure in PER_CHANNEL:
            dual[figure.format(channel)] = result[name]
    dual["vfs_v"] = a["vfs_v"]
    dual["clock_period_ns"] = a["clock_period_ns"]
    return dual


def report(result):
    a, b = result["channels"]["a"], result["channels"]["b"]
    lines = ["conversion  sample_ns  eoc  code_a  ideal_a  code_b  ideal_b"]
    for number, (first, second) in enumerate(zip(a["conversions"], b["conversions"]), start=1):
        eoc = int(first["eoc"] and second["eoc"])
        lines.append(f"{number:10d}  {first['sample'] * 1e9:9.3f}  {eoc:3d}  {first['code']:6d}  "
                     f"{a['ideal'][first['sample']]:7.2f}  {second['code']:6d}  {b['ideal'][second['sample']]:7.2f}")
    lines += [f"{name} = {value:.6g}" for name, value in result.items() if name != "channels"]
    return "\n".join(lines)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    logic_report = Path(os.environ.get("LOGIC_POWER_REPORT", LOGIC_POWER))
    try:
        stimulus = read_stimulus(folder / "run.log")
        logic_mw = adc_post.read_logic_power(logic_report)
        result = measure(adc_post.read_waves(folder / "dual_waves.txt", columns=COLUMNS), stimulus, logic_mw)
    except MeasurementError as error:
        print(f"dual_post: error: {error}", file=sys.stderr)
        return 1
    print(f"logic power from {logic_report}")
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
