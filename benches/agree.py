#!/usr/bin/env python3
"""Codes of the 16-sample record on transistors and on the model with noise off, one corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import adc_post  # noqa: E402
import model_blocks  # noqa: E402
import spectrum  # noqa: E402

ADC_DECK = "benches/adc.sp"


def transistor_record(settings):
    """The adc bench's deck at this corner, judged by the adc post script's decoder."""
    folder = settings["folder"] / "transistor"
    text = model_blocks.compose(ADC_DECK, settings["header"], settings["netlist"], folder)
    model_blocks.run_ngspice(text, folder, "run")
    stimulus = adc_post.read_stimulus(folder / "run.log")
    # Only the codes are compared, so the logic's power is left out here.
    result = adc_post.measure(adc_post.read_waves(folder / "adc_waves.txt"), stimulus, logic_mw=0.0)
    return stimulus, result


def main():
    try:
        settings = model_blocks.corner_settings()
        parameters = model_blocks.block_parameters(settings)
        parameters_path = settings["folder"] / "model.params"
        model_blocks.write_parameters(parameters, parameters_path, settings["corner"])

        stimulus, result = transistor_record(settings)
        conversions = int(stimulus["stim_conversions"])
        transistor_codes = [conversion["code"] for conversion in result["conversions"]]
        transistor_instants = [conversion["sample"] * 1e9 for conversion in result["conversions"]]

        # The same sine, clock and reset as the adc deck
        model_stimulus = model_blocks.sine_stimulus(stimulus["stim_fin_hz"], stimulus["stim_amplitude_v"],
                                                    stimulus["stim_phase_rad"], parameters["clock_start_ns"],
                                                    conversions)
        record = model_blocks.run_model(parameters_path, settings["folder"] / "model", model_stimulus, noise=False)
        model_codes, model_instants = spectrum.read_record(record, expected=conversions)
        difference, where = spectrum.largest_code_difference(transistor_codes, model_codes)
    except (model_blocks.BlockError, adc_post.MeasurementError, spectrum.RecordError, ValueError) as error:
        print(f"agree: error: {error}", file=sys.stderr)
        return 1

    print("sample  transistor_ns  model_ns  transistor  model")
    for index in range(conversions):
        print(f"{index:6d}  {transistor_instants[index]:13.3f}  {model_instants[index]:8.3f}  "
              f"{transistor_codes[index]:10d}  {model_codes[index]:5d}")
    print(f"code_diff_lsb = {difference}")
    print(f"code_diff_sample = {where}")
    print(f"instant_diff_ns = {max(abs(a - b) for a, b in zip(transistor_instants, model_instants)):.4f}")
    print(f"code_error_lsb = {result['code_error_lsb']:.6g}")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
