#!/usr/bin/env python3
"""ENOB and SFDR of the real-number model, with parameters from block runs at the corner."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import model_blocks  # noqa: E402
import spectrum  # noqa: E402

SAMPLES = 1024
CYCLES = 31
SAMPLE_RATE_HZ = 10e6
LEVEL_DBFS = -0.5
SEED = 1


def main():
    try:
        settings = model_blocks.corner_settings()
        parameters = model_blocks.block_parameters(settings)
        folder = settings["folder"]
        parameters_path = folder / "model.params"
        model_blocks.write_parameters(parameters, parameters_path, settings["corner"])

        # -0.5 dBFS of the nominal full scale, split over both inputs
        vfs = 0.9 if settings["range_high"] else 0.45
        stimulus = model_blocks.sine_stimulus(CYCLES / SAMPLES * SAMPLE_RATE_HZ, vfs / 4 * 10 ** (LEVEL_DBFS / 20),
                                              0.3, parameters["clock_start_ns"], SAMPLES)
        record = model_blocks.run_model(parameters_path, folder / "model", stimulus, noise=True, seed=SEED)
        codes, _ = spectrum.read_record(record, expected=SAMPLES)
        figures = spectrum.coherent_figures(codes, CYCLES)
    except (model_blocks.BlockError, spectrum.RecordError, ValueError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    print(f"enob_bits = {figures['enob_bits']:.4f}")
    print(f"sfdr_db = {figures['sfdr_db']:.3f}")
    print(f"sinad_db = {figures['sinad_db']:.3f}")
    print(f"spur_bin = {figures['spur_bin']}")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    vfs_model = 2 * (parameters["vrefp_v"] - parameters["vrefn_v"])
    print(f"vfs_v = {vfs_model:.6g}")
    print(f"ktc_uv_rms = {math.sqrt(1.380649e-23 * (settings['temp'] + 273.15) / (parameters['ctot_p_ff'] * 1e-15)) * 1e6:.4g}")
    print("note: the comparator noise is an estimate from .noise, applied as Gaussian noise at every decision")
    return 0


if __name__ == "__main__":
    sys.exit(main())
