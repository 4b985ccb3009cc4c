"""Tests of the adc bench: the model's whole-macro parameters from the record's waves, and its failures."""

import contextlib
import importlib.util
import io
import os
import sys
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

import synthetic_adc

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import adc_post  # noqa: E402
import model_blocks  # noqa: E402
import spectrum  # noqa: E402

CASES = ROOT / "tests" / "cases" / "adc_bench"
WAVE_COLUMNS = adc_post.COLUMNS + ("v(xadc.vcm)",)


def load_bench():
    spec = importlib.util.spec_from_file_location("adc_bench", ROOT / "benches" / "adc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def synthetic_waves(name, **case):
    folder = CASES / name
    truth = synthetic_adc.write_case(folder, **case)
    return adc_post.read_waves(folder / "adc_waves.txt", columns=WAVE_COLUMNS), truth


# Known answers of the synthetic record
PERIOD = synthetic_adc.PERIOD
CLOCK_FIRST = synthetic_adc.FIRST_EDGE + synthetic_adc.EDGE / 2
SAMPLING_EDGE = CLOCK_FIRST + 5 * PERIOD


class WaveReferences(unittest.TestCase):

    def test_known_record(self):
        waves, _ = synthetic_waves("references", settle_errors={0: 0.4, 1: 0.9})
        found = model_blocks.references_from_waves(waves, 1.2, 3.3)
        self.assertAlmostEqual(found["clock_start_ns"], CLOCK_FIRST * 1e9, delta=1e-3)
        self.assertAlmostEqual(found["aperture_ns"], synthetic_adc.APERTURE * 1e9, delta=1e-3)
        self.assertAlmostEqual(found["td_ns"], synthetic_adc.FIRE_DELAY * 1e9, delta=1e-3)
        self.assertAlmostEqual(found["vrefp_v"], 0.6 + 0.9 / 4, delta=1e-6)
        self.assertAlmostEqual(found["vrefn_v"], 0.6 - 0.9 / 4, delta=1e-6)
        # the first conversion's settling error only, 0.4 LSB of 0.9 V / 256
        self.assertAlmostEqual(found["residue_msb_mv"], 0.4 * 0.9 / 256 * 1e3, delta=1e-4)
        # mean of the ramp over the clock before the sampling edge
        expected_vcm = synthetic_adc.VCM + synthetic_adc.VCM_SLOPE * (SAMPLING_EDGE - PERIOD / 2)
        self.assertAlmostEqual(found["vcm_v"], expected_vcm, delta=2e-6)

    def test_residue_keeps_its_sign(self):
        waves, _ = synthetic_waves("references_negative", vfs=0.45, settle_errors={0: -0.3})
        found = model_blocks.references_from_waves(waves, 1.2, 3.3)
        self.assertAlmostEqual(found["residue_msb_mv"], -0.3 * 0.45 / 256 * 1e3, delta=1e-4)
        self.assertAlmostEqual(found["vrefp_v"] - found["vrefn_v"], 0.225, delta=1e-6)

    def test_levels_follow_the_supplies(self):
        waves, _ = synthetic_waves("references_low_supply", vdd=1.08, vddh=3.0)
        found = model_blocks.references_from_waves(waves, 1.08, 3.0)
        self.assertAlmostEqual(found["aperture_ns"], synthetic_adc.APERTURE * 1e9, delta=1e-3)
        self.assertAlmostEqual(found["td_ns"], synthetic_adc.FIRE_DELAY * 1e9, delta=1e-3)

    def test_missing_signal_fails(self):
        waves, _ = synthetic_waves("references_no_vcm")
        del waves["v(xadc.vcm)"]
        with self.assertRaisesRegex(model_blocks.BlockError, "v\\(xadc.vcm\\)"):
            model_blocks.references_from_waves(waves, 1.2, 3.3)

    def test_sample_that_never_comes_fails(self):
        waves, _ = synthetic_waves("references_no_sample")
        waves["v(xadc.xnet.trkth)"] = np.full_like(waves["time"], 3.3)
        with self.assertRaisesRegex(model_blocks.BlockError, "tracking"):
            model_blocks.references_from_waves(waves, 1.2, 3.3)

    def test_decision_after_msb_that_never_comes_fails(self):
        waves, _ = synthetic_waves("references_no_step")
        stop = SAMPLING_EDGE + PERIOD
        waves["v(xadc.clkc)"] = np.where(waves["time"] > stop, 0.0, waves["v(xadc.clkc)"])
        with self.assertRaisesRegex(model_blocks.BlockError, "CLKC: 1 rising crossings after the sampling edge"):
            model_blocks.references_from_waves(waves, 1.2, 3.3)

    def test_short_clock_fails(self):
        waves, _ = synthetic_waves("references_short_clock")
        waves["v(clk)"] = np.where(waves["time"] > 30e-9, 0.0, waves["v(clk)"])
        with self.assertRaisesRegex(model_blocks.BlockError, "rising edges"):
            model_blocks.references_from_waves(waves, 1.2, 3.3)


class Bench(unittest.TestCase):
    """The bench with its simulations replaced by the synthetic record."""

    def setUp(self):
        self.bench = load_bench()
        self.folder = CASES / "bench"
        self.folder.mkdir(parents=True, exist_ok=True)
        report = self.folder / "logic_power.txt"
        report.write_text("logic_power_mw = 0.3\n")
        environment = {"SIGNOFF_HEADER": "header.inc", "SIGNOFF_NETLIST": "netlist.inc",
                       "SIGNOFF_DIR": str(self.folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27",
                       "SIGNOFF_RANGE_HIGH": "1", "LOGIC_POWER_REPORT": str(report)}
        self.enterContext(mock.patch.dict(os.environ, environment))
        self.truth = {}

        def run_ngspice(text, folder, name):
            self.truth.update(synthetic_adc.write_case(folder, code_errors={4: 1}))
            return ""

        blocks = {"ctot_p_ff": 1000.0, "temp_c": 27.0}
        self.enterContext(mock.patch.object(model_blocks, "block_parameters", return_value=blocks))
        self.enterContext(mock.patch.object(model_blocks, "compose", return_value="deck\n"))
        self.enterContext(mock.patch.object(model_blocks, "run_ngspice", side_effect=run_ngspice))

    def run_bench(self):
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            code = self.bench.main()
        figures = {}
        for line in output.getvalue().splitlines():
            name, equals, value = line.partition(" = ")
            if equals:
                figures[name] = float(value)
        return code, figures, errors.getvalue()

    def model_record(self, shift):
        def run_model(parameters_path, folder, stimulus, noise, seed=1):
            self.assertFalse(noise)
            self.assertAlmostEqual(stimulus["clock_start_ns"], CLOCK_FIRST * 1e9, delta=1e-3)
            folder.mkdir(parents=True, exist_ok=True)
            record = folder / "model_record.txt"
            lines = [" ".join(spectrum.HEADER)]
            for index, (instant, code) in enumerate(zip(self.truth["samples"], self.truth["codes"])):
                code = int(code) + shift.get(index, 0)
                lines.append(f"{index} {instant * 1e9:.4f} {code:08b}")
            record.write_text("\n".join(lines[:synthetic_adc.RECORD + 1]) + "\n")
            return record
        return run_model

    def test_figures_of_a_run(self):
        self.enterContext(mock.patch.object(model_blocks, "run_model", side_effect=self.model_record({2: -1, 9: 2})))
        code, figures, errors = self.run_bench()
        self.assertEqual(code, 0, errors)
        self.assertEqual(figures["code_diff_lsb"], 2)
        self.assertEqual(figures["code_diff_sample"], 9)
        self.assertEqual(figures["code_error_lsb"], 1)
        self.assertEqual(figures["eoc_missed"], 0)
        self.assertAlmostEqual(figures["power_mw"], 1.2 * 1.0 + 3.3 * 0.5 + 0.3, delta=0.01)
        self.assertAlmostEqual(figures["model_td_ns"], synthetic_adc.FIRE_DELAY * 1e9, delta=1e-3)
        self.assertIn("ref_settle_lsb", figures)
        self.assertIn("model_vcm_v", figures)
        parameters = (self.folder / "model.params").read_text()
        self.assertIn("residue_msb_mv = ", parameters)
        self.assertIn("ctot_p_ff = 1000", parameters)

    def test_missing_model_record_fails(self):
        self.enterContext(mock.patch.object(model_blocks, "run_model", return_value=self.folder / "no_record.txt"))
        code, figures, errors = self.run_bench()
        self.assertNotEqual(code, 0)
        self.assertIn("no record", errors)
        self.assertNotIn("code_diff_lsb", figures)
        self.assertNotIn("code_error_lsb", figures)

    def test_missing_logic_power_fails_before_the_deck(self):
        (self.folder / "logic_power.txt").unlink()
        code, figures, errors = self.run_bench()
        self.assertNotEqual(code, 0)
        self.assertIn("no logic power report", errors)
        self.assertEqual(model_blocks.run_ngspice.call_count, 0)
        self.assertEqual(figures, {})

    def test_failing_block_run_stops_before_the_deck(self):
        model_blocks.block_parameters.side_effect = model_blocks.BlockError("ngspice exited with 1")
        code, _, errors = self.run_bench()
        self.assertNotEqual(code, 0)
        self.assertIn("ngspice exited with 1", errors)
        self.assertEqual(model_blocks.run_ngspice.call_count, 0)


if __name__ == "__main__":
    unittest.main()
