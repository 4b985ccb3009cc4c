#!/usr/bin/env python3
"""The 16-sample record on transistors, judged and compared with the model with noise off, one corner."""

import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import adc_post  # noqa: E402
import model_blocks  # noqa: E402
import spectrum  # noqa: E402

ADC_DECK = "benches/adc.sp"


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def own_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def transistor_record(settings, logic_mw):
    """The adc deck at this corner, judged by the adc post script."""
    folder = settings["folder"] / "transistor"
    text = model_blocks.compose(ADC_DECK, settings["header"], settings["netlist"], folder)
    model_blocks.run_ngspice(text, folder, "run")
    stimulus = adc_post.read_stimulus(folder / "run.log")
    waves = adc_post.read_waves(folder / "adc_waves.txt",
                                columns=adc_post.COLUMNS + ("v(xadc.vcm)",))
    result = adc_post.measure(waves, stimulus, logic_mw)
    (folder / "adc_report.txt").write_text(adc_post.report(result) + "\n")
    return stimulus, waves, result


def main():
    cpu = {}
    try:
        settings = model_blocks.corner_settings()
        logic_mw = adc_post.read_logic_power(Path(os.environ.get("LOGIC_POWER_REPORT", adc_post.LOGIC_POWER)))

        # Short block runs first, so that a failing block stops the bench before the long deck
        mark = children_cpu_s()
        parameters = model_blocks.block_parameters(settings, model_blocks.SHORT_BLOCKS)
        cpu["cpu_blocks_s"] = children_cpu_s() - mark

        mark = children_cpu_s()
        stimulus, waves, result = transistor_record(settings, logic_mw)
        cpu["cpu_adc_deck_s"] = children_cpu_s() - mark

        # Whole-macro parameters from the same record
        parameters.update(model_blocks.references_from_waves(waves, stimulus["stim_vdd_v"], stimulus["stim_vddh_v"]))
        parameters_path = settings["folder"] / "model.params"
        model_blocks.write_parameters(parameters, parameters_path, settings["corner"])

        # The same sine, clock and reset as the adc deck
        conversions = int(stimulus["stim_conversions"])
        transistor_codes = [conversion["code"] for conversion in result["conversions"]]
        transistor_instants = [conversion["sample"] * 1e9 for conversion in result["conversions"]]
        model_stimulus = model_blocks.sine_stimulus(stimulus["stim_fin_hz"], stimulus["stim_amplitude_v"],
                                                    stimulus["stim_phase_rad"], parameters["clock_start_ns"],
                                                    conversions)
        mark = children_cpu_s()
        record = model_blocks.run_model(parameters_path, settings["folder"] / "model", model_stimulus, noise=False)
        cpu["cpu_model_s"] = children_cpu_s() - mark
        model_codes, model_instants = spectrum.read_record(record, expected=conversions)
        difference, where = spectrum.largest_code_difference(transistor_codes, model_codes)
    except (model_blocks.BlockError, adc_post.MeasurementError, spectrum.RecordError, ValueError) as error:
        print(f"adc: error: {error}", file=sys.stderr)
        return 1

    for name in adc_post.STIMULUS:
        print(f"{name} = {stimulus[name]:.6g}")
    print(adc_post.report(result))

    print("sample  transistor_ns  model_ns  transistor  model")
    for index in range(conversions):
        print(f"{index:6d}  {transistor_instants[index]:13.3f}  {model_instants[index]:8.3f}  "
              f"{transistor_codes[index]:10d}  {model_codes[index]:5d}")
    print(f"code_diff_lsb = {difference}")
    print(f"code_diff_sample = {where}")
    print(f"instant_diff_ns = {max(abs(a - b) for a, b in zip(transistor_instants, model_instants)):.4f}")

    # The model's parameters carry a prefix, because aperture_ns is also the record's mean above.
    for name, value in parameters.items():
        print(f"model_{name} = {value:.6g}")

    cpu["cpu_bench_s"] = own_cpu_s()
    for name, value in cpu.items():
        print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
