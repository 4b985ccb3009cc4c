"""Known-answer tests of the adc bench's measurement (scripts/adc_post.py)."""

import os
import re
import subprocess
import sys
import unittest
from pathlib import Path

import numpy as np

import synthetic_adc

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "adc_post"
POST = ROOT / "scripts" / "adc_post.py"
sys.path.insert(0, str(POST.parent))

import adc_post  # noqa: E402


def run_post(name, logic_report="logic_power_mw = 0.15\n", **case):
    folder = CASES / name
    synthetic_adc.write_case(folder, **case)
    report = folder / "logic_power.txt"
    if logic_report is not None:
        report.write_text(logic_report)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), LOGIC_POWER_REPORT=str(report))
    done = subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True, text=True)
    figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stderr


class KnownRecords(unittest.TestCase):

    def test_clean_record(self):
        code, figures, error = run_post("clean", settle_errors={3: 0.25})
        self.assertEqual(code, 0, error)
        self.assertEqual(figures["code_error_lsb"], 0)
        self.assertLess(figures["code_residual_lsb"], 0.6)
        self.assertEqual(figures["eoc_missed"], 0)
        self.assertAlmostEqual(figures["ref_settle_lsb"], 0.25, delta=0.01)
        self.assertAlmostEqual(figures["power_mw"], 1.2 * 1.0 + 3.3 * 0.5 + 0.15, delta=0.01)
        self.assertAlmostEqual(figures["power_vdd_mw"], 1.2 * 1.0, delta=0.01)
        self.assertAlmostEqual(figures["power_vddh_mw"], 3.3 * 0.5, delta=0.01)
        self.assertAlmostEqual(figures["aperture_ns"], 0.8, delta=0.02)
        self.assertAlmostEqual(figures["vfs_v"], 0.9, delta=1e-6)
        self.assertAlmostEqual(figures["fs_fit_v"], 0.9, delta=0.02)
        self.assertAlmostEqual(figures["clock_period_ns"], 8.333, delta=0.01)
        self.assertAlmostEqual(figures["clock_duty_pct"], 50, delta=0.1)
        self.assertEqual(figures["clipped_samples"], 0)
        self.assertEqual(figures["code_wraps"], 0)

    def test_short_clock_high(self):
        code, figures, error = run_post("duty_45", clock_duty=0.45)
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["clock_duty_pct"], 45, delta=0.1)
        self.assertEqual(figures["code_error_lsb"], 0)

    def test_logic_power_from_report(self):
        code, figures, error = run_post("logic_power", logic_report="# typical, 120 MHz\nlogic_power_mw = 0.412\n")
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["power_logic_mw"], 0.412, delta=1e-6)
        self.assertAlmostEqual(figures["power_mw"], 1.2 * 1.0 + 3.3 * 0.5 + 0.412, delta=0.01)

    def test_missing_logic_power_fails(self):
        code, figures, error = run_post("logic_power_missing", logic_report=None)
        self.assertNotEqual(code, 0)
        self.assertNotIn("power_mw", figures)
        self.assertIn("no logic power report", error)

    def test_garbled_logic_power_fails(self):
        code, figures, error = run_post("logic_power_garbled", logic_report="logic_power_mw = 0.2 mW\n")
        self.assertNotEqual(code, 0)
        self.assertNotIn("power_mw", figures)

    def test_low_range_lsb(self):
        code, figures, error = run_post("low_range", vfs=0.45, settle_errors={5: 0.25}, code_errors={7: 2})
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["ref_settle_lsb"], 0.25, delta=0.01)
        self.assertEqual(figures["code_error_lsb"], 2)
        self.assertAlmostEqual(figures["vfs_v"], 0.45, delta=1e-6)

    def test_worst_code_error_early(self):
        code, figures, error = run_post("code_early", code_errors={0: 3, 14: -1})
        self.assertEqual(code, 0, error)
        self.assertEqual(figures["code_error_lsb"], 3)

    def test_worst_code_error_late(self):
        code, figures, error = run_post("code_late", code_errors={0: -1, 15: 3})
        self.assertEqual(code, 0, error)
        self.assertEqual(figures["code_error_lsb"], 3)

    def test_first_conversion_after_reset_is_judged(self):
        code, figures, error = run_post("after_reset", code_errors={0: 2}, settle_errors={0: 0.3})
        self.assertEqual(code, 0, error)
        self.assertEqual(figures["code_error_lsb"], 2)
        self.assertAlmostEqual(figures["ref_settle_lsb"], 0.3, delta=0.01)

    def test_worst_settle_first(self):
        code, figures, error = run_post("settle_first", settle_errors={0: 0.4, 15: -0.2})
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["ref_settle_lsb"], 0.4, delta=0.01)

    def test_worst_settle_last(self):
        code, figures, error = run_post("settle_last", settle_errors={0: 0.2, 15: -0.4})
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["ref_settle_lsb"], 0.4, delta=0.01)


    def test_longer_record(self):
        code, figures, error = run_post("record_24", record=24, code_errors={22: 2, 23: -3})
        self.assertEqual(code, 0, error)
        self.assertEqual(figures["code_error_lsb"], 3)
        self.assertEqual(figures["eoc_missed"], 0)


def run_over_range(name, **case):
    return run_post(name, fraction=synthetic_adc.OVER_FRACTION, phase=synthetic_adc.OVER_PHASE, **case)


class OverRange(unittest.TestCase):

    def test_clipped_record(self):
        code, figures, error = run_over_range("over_clean")
        self.assertEqual(code, 0, error)
        self.assertEqual(figures["clipped_samples"], 4)
        self.assertEqual(figures["code_wraps"], 0)
        self.assertEqual(figures["code_error_lsb"], 0)
        self.assertAlmostEqual(figures["fs_fit_v"], 0.9, delta=0.02)

    def test_clipped_sample_off_rail_early(self):
        code, figures, error = run_over_range("over_off_rail_early", code_errors={0: 3, 13: -1})
        self.assertEqual(code, 0, error)
        self.assertEqual(figures["code_error_lsb"], 3)
        self.assertEqual(figures["code_wraps"], 0)

    def test_clipped_sample_off_rail_late(self):
        code, figures, error = run_over_range("over_off_rail_late", code_errors={0: 1, 13: -3})
        self.assertEqual(code, 0, error)
        self.assertEqual(figures["code_error_lsb"], 3)

    def test_worst_inside_before_clipped(self):
        code, figures, error = run_over_range("over_inside_first", code_errors={1: 3, 8: -1})
        self.assertEqual(code, 0, error)
        self.assertEqual(figures["code_error_lsb"], 3)

    def test_worst_clipped_before_inside(self):
        code, figures, error = run_over_range("over_clipped_first", code_errors={5: 3, 14: -1})
        self.assertEqual(code, 0, error)
        self.assertEqual(figures["code_error_lsb"], 3)

    # A wrap is judged by the records' rows (code error and wraps), so the script still prints its figures.
    def test_top_wrap_fails(self):
        code, figures, error = run_over_range("over_wrap_top", code_errors={13: -255})
        self.assertEqual(code, 0, error)
        self.assertEqual(figures["code_wraps"], 1)
        self.assertEqual(figures["code_error_lsb"], 255)

    def test_bottom_wrap_fails(self):
        code, figures, error = run_over_range("over_wrap_bottom", code_errors={0: 255})
        self.assertEqual(code, 0, error)
        self.assertEqual(figures["code_wraps"], 1)
        self.assertEqual(figures["code_error_lsb"], 255)

    def test_mostly_clipped_fails(self):
        code, figures, error = run_post("over_mostly", fraction=3, phase=synthetic_adc.OVER_PHASE)
        self.assertNotEqual(code, 0)
        self.assertIn("inside the range", error)
        self.assertNotIn("code_error_lsb", figures)


class BadRecords(unittest.TestCase):

    def test_record_shorter_than_declared_fails(self):
        code, figures, error = run_post("record_short", record=16, declared=24)
        self.assertNotEqual(code, 0)
        self.assertIn("17 sampling instants, where the record needs 25", error)
        self.assertNotIn("code_error_lsb", figures)

    def test_missing_record_length_fails(self):
        code, _, error = run_post("no_length", drop_stimulus="stim_conversions")
        self.assertNotEqual(code, 0)
        self.assertIn("stim_conversions", error)

    def test_missing_eoc_fails(self):
        code, figures, error = run_post("eoc_missing", missing_eoc=(5, 9))
        self.assertNotEqual(code, 0)
        self.assertIn("conversion 6 of the record", error)
        self.assertIn("no EOC pulse", error)
        self.assertNotIn("code_error_lsb", figures)
        self.assertNotIn("eoc_missed", figures)

    def test_cut_word_fails(self):
        # The run ends just after the last sample, inside the last word of the record.
        stop = synthetic_adc.FIRST_EDGE + synthetic_adc.PERIOD * (synthetic_adc.SAMPLE_EDGE + 12 * 15 + 13)
        code, figures, error = run_post("word_cut", stop=stop)
        self.assertNotEqual(code, 0)
        self.assertIn("conversion 16 of the record", error)
        self.assertIn("cut off", error)
        self.assertNotIn("code_error_lsb", figures)

    def test_lsb_first_fails(self):
        # Read MSB first, the reversed words scatter about the sine and fit a gain near zero.
        code, figures, error = run_post("lsb_first", lsb_first=True)
        self.assertNotEqual(code, 0)
        self.assertIn("fitted gain", error)
        self.assertNotIn("code_error_lsb", figures)

    def test_inverted_converter_fails(self):
        code, _, error = run_post("inverted", inverted=True)
        self.assertNotEqual(code, 0)
        self.assertIn("inverted", error)

    def test_garbled_line_fails(self):
        code, _, error = run_post("garbled", garble=True)
        self.assertNotEqual(code, 0)
        self.assertIn("unreadable", error)

    def test_missing_stimulus_fails(self):
        code, _, error = run_post("no_stimulus", drop_stimulus="stim_fin_hz")
        self.assertNotEqual(code, 0)
        self.assertIn("stim_fin_hz", error)

    def test_truncated_record_fails(self):
        code, _, error = run_post("truncated", stop=1.2e-6)
        self.assertNotEqual(code, 0)
        self.assertIn("sampling instants", error)

    def test_clock_stuck_high_fails(self):
        time = np.linspace(0, 100e-9, 10001)
        clock = np.where((time % 10e-9 < 5e-9) | (time > 42e-9), 1.2, 0.0)
        with self.assertRaisesRegex(adc_post.MeasurementError, "no whole clock period"):
            adc_post.clock_duty(time, clock, 0.6, (41e-9, 100e-9))
        self.assertAlmostEqual(adc_post.clock_duty(time, clock, 0.6, (0, 100e-9)), 50, delta=0.1)

    def test_missing_file_fails(self):
        folder = CASES / "no_waves"
        synthetic_adc.write_case(folder)
        (folder / "adc_waves.txt").unlink()
        done = subprocess.run([sys.executable, str(POST)], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no waveform file", done.stderr)


if __name__ == "__main__":
    unittest.main()
