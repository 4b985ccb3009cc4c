#!/usr/bin/env python3
"""Datasheet plots from the run folders of `signoff run signoff/arorangesar.toml`."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))

import adc_post  # noqa: E402
import spectrum  # noqa: E402

SAMPLES = 1024
CYCLES = 31
SAMPLE_RATE_MHZ = 10.0


def run_folder(runs, bench, name):
    """The one run folder of a bench whose name starts with `name` (signoff may add '.0')."""
    found = sorted(folder for folder in (runs / bench).glob(f"{name}*") if folder.is_dir()
                   and re.fullmatch(re.escape(name) + r"(\.0)?", folder.name))
    if len(found) != 1:
        raise SystemExit(f"datasheet_plots: expected one run folder {runs / bench / name}, found {len(found)}")
    return found[0]


def model_spectrum(runs, output):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), sharey=True)
    for axis, (range_high, label) in zip(axes, ((1, "high range, 0.9 V"), (0, "low range, 0.45 V"))):
        record = run_folder(runs, "model", f"tt_range_high_{range_high}") / "model" / "model_record.txt"
        codes, _ = spectrum.read_record(record, expected=SAMPLES)
        figures = spectrum.coherent_figures(codes, CYCLES)
        power = spectrum.power_spectrum(np.asarray(codes, dtype=float))
        power[0] = np.nan
        full_scale = (2 ** spectrum.BITS / 2) ** 2 / 2
        frequency = np.arange(len(power)) * SAMPLE_RATE_MHZ / SAMPLES
        axis.plot(frequency, 10 * np.log10(power / full_scale + 1e-20), linewidth=0.7)
        axis.set_title(f"{label}: ENOB {figures['enob_bits']:.2f} bits, SFDR {figures['sfdr_db']:.1f} dB", fontsize=9)
        axis.set_xlabel("frequency (MHz)")
        axis.set_ylim(-120, 5)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("power (dBFS)")
    figure.suptitle("Real-number model at tt, 1024 samples of 302.734375 kHz at -0.5 dBFS", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def record_codes(runs, output):
    folder = run_folder(runs, "adc", "tt_range_high_1") / "transistor"
    stimulus = adc_post.read_stimulus(folder / "run.log")
    result = adc_post.measure(adc_post.read_waves(folder / "adc_waves.txt"), stimulus, logic_mw=0.0)
    instants = np.array([conversion["sample"] for conversion in result["conversions"]]) * 1e9
    codes = np.array([conversion["code"] for conversion in result["conversions"]])
    ideal = np.array([result["ideal"][conversion["sample"]] for conversion in result["conversions"]])

    # the model run of the same record, noise off
    model_record = folder.parent / "model" / "model_record.txt"
    model_codes, model_instants = spectrum.read_record(model_record, expected=len(codes))

    figure, axes = plt.subplots(2, 1, figsize=(7, 4), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    axes[0].plot(instants, ideal, color="0.6", linewidth=1, label="ideal at the sampling instant")
    axes[0].plot(instants, codes, "o", markersize=5, label="transistors, extracted array")
    axes[0].plot(model_instants, model_codes, "x", markersize=5, color="tab:red", label="model, noise off")
    axes[0].set_ylabel("code")
    axes[0].legend(fontsize=8)
    axes[0].grid(alpha=0.3)
    axes[1].stem(instants, codes - ideal, basefmt=" ")
    axes[1].plot(model_instants, np.array(model_codes) - ideal, "x", color="tab:red")
    axes[1].set_ylabel("code - ideal")
    axes[1].set_xlabel("sampling instant (ns)")
    axes[1].grid(alpha=0.3)
    figure.suptitle("16 samples of 1.875 MHz at 87 % of full scale, tt, high range", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def trim_steps(runs, output):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    folders = sorted((runs / "trim").glob("tt_range_high_1_sample_*"))
    if not folders:
        raise SystemExit(f"datasheet_plots: no trim runs under {runs / 'trim'}")
    for folder in folders:
        steps = {}
        for line in (folder / "trim.log").read_text().splitlines():
            fields = line.split()
            if len(fields) == 3 and fields[0] == "search":
                steps[int(fields[1])] = float(fields[2])
        codes = sorted(steps)
        axis.plot(codes, [steps[code] for code in codes], marker=".", linewidth=0.6, color="tab:blue", alpha=0.5)
    axis.axhline(0.9, color="k", linewidth=0.8)
    axis.axhspan(0.9 * 0.97, 0.9 * 1.03, color="0.85")
    axis.set_xlabel("trim code (two's complement, TRIMH3 to TRIMH0)")
    axis.set_ylabel("VFS = 2 (VREFP - VREFN) (V)")
    axis.set_title(f"Trim search at 27 C, high range, {len(folders)} mismatch samples", fontsize=10)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=Path("build/signoff/arorangesar/spec"))
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    model_spectrum(arguments.runs, arguments.out / "model_spectrum.png")
    record_codes(arguments.runs, arguments.out / "record_codes.png")
    trim_steps(arguments.runs, arguments.out / "trim_steps.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
