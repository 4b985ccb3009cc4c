"""Tests of the output parsing in benches/logic.py."""

import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_bench)

LOGIC = ("failures", "checks")
RESET = ("reset_unknown_outputs", "reset_checks")

GOOD = """\
FAIL at 112.501 ns: decision 3: cmp 1 gave hi[3] 1 lo[3] 1
benches/logic_tb.sv:353: $finish called at 82558339657 (1fs)
failures = 1
checks = 45258
"""


class Parsing(unittest.TestCase):

    def test_good_output(self):
        self.assertEqual(logic_bench.parse_figures(GOOD, LOGIC), {"failures": 1, "checks": 45258})

    def test_good_reset_output(self):
        text = "reset_unknown_outputs = 0\nreset_checks = 9396\n"
        self.assertEqual(logic_bench.parse_figures(text, RESET), {"reset_unknown_outputs": 0, "reset_checks": 9396})

    def test_missing_final_line(self):
        text = "FATAL: benches/logic_tb.sv:250: logic_tb: state 11 not reached\n"
        with self.assertRaisesRegex(logic_bench.BenchError, "final line"):
            logic_bench.parse_figures(text, LOGIC)

    def test_missing_checks(self):
        with self.assertRaisesRegex(logic_bench.BenchError, "final line"):
            logic_bench.parse_figures("failures = 0\n", LOGIC)

    def test_garbled_line(self):
        garbled = [("failures = 1", "failures = 0x"), ("failures = 1", "failures = -1"),
                   ("failures = 1", "failures = 0 checks = 9"), ("checks = 45258", "checks 45258"),
                   ("checks = 45258", "checks = 4.5e4")]
        for good, bad in garbled:
            with self.subTest(line=bad):
                with self.assertRaisesRegex(logic_bench.BenchError, "garbled"):
                    logic_bench.parse_figures(GOOD.replace(good, bad), LOGIC)

    def test_no_checks(self):
        with self.assertRaisesRegex(logic_bench.BenchError, "nothing was checked"):
            logic_bench.parse_figures("failures = 0\nchecks = 0\n", LOGIC)

    def test_printed_twice(self):
        with self.assertRaisesRegex(logic_bench.BenchError, "twice"):
            logic_bench.parse_figures(GOOD + "failures = 0\n", LOGIC)


if __name__ == "__main__":
    unittest.main()
