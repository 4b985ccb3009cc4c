"""Tests of the output parsing in benches/logic.py."""

import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_bench)

LOGIC = (("failures",), "checks")
RESET = (("reset_unknown_outputs",), "reset_checks")
DUAL_RESET = (("dual_reset_unknown_outputs", "dual_reset_failures"), "dual_reset_checks", ("dual_reset_phases",))

GOOD = """\
FAIL at 112.501 ns: decision 3: cmp 1 gave hi[3] 1 lo[3] 1
benches/logic_tb.sv:353: $finish called at 82558339657 (1fs)
failures = 1
checks = 45258
"""


class Parsing(unittest.TestCase):

    def test_good_output(self):
        self.assertEqual(logic_bench.parse_figures(GOOD, *LOGIC), {"failures": 1, "checks": 45258})

    def test_good_reset_output(self):
        text = "reset_unknown_outputs = 0\nreset_checks = 9396\n"
        self.assertEqual(logic_bench.parse_figures(text, *RESET), {"reset_unknown_outputs": 0, "reset_checks": 9396})

    def test_missing_final_line(self):
        text = "FATAL: benches/logic_tb.sv:250: logic_tb: state 11 not reached\n"
        with self.assertRaisesRegex(logic_bench.BenchError, "final line"):
            logic_bench.parse_figures(text, *LOGIC)

    def test_missing_checks(self):
        with self.assertRaisesRegex(logic_bench.BenchError, "final line"):
            logic_bench.parse_figures("failures = 0\n", *LOGIC)

    def test_garbled_line(self):
        garbled = [("failures = 1", "failures = 0x"), ("failures = 1", "failures = -1"),
                   ("failures = 1", "failures = 0 checks = 9"), ("checks = 45258", "checks 45258"),
                   ("checks = 45258", "checks = 4.5e4")]
        for good, bad in garbled:
            with self.subTest(line=bad):
                with self.assertRaisesRegex(logic_bench.BenchError, "garbled"):
                    logic_bench.parse_figures(GOOD.replace(good, bad), *LOGIC)

    def test_no_checks(self):
        with self.assertRaisesRegex(logic_bench.BenchError, "nothing was checked"):
            logic_bench.parse_figures("failures = 0\nchecks = 0\n", *LOGIC)

    def test_printed_twice(self):
        with self.assertRaisesRegex(logic_bench.BenchError, "twice"):
            logic_bench.parse_figures(GOOD + "failures = 0\n", *LOGIC)

    def test_failures_exceed_checks(self):
        with self.assertRaisesRegex(logic_bench.BenchError, "exceeds"):
            logic_bench.parse_figures("failures = 7\nchecks = 6\n", *LOGIC)


class DualParsing(unittest.TestCase):

    GOOD = ("UNKNOWN dout_b is x (clock low) at 10.000 ns\n"
            "dual_reset_unknown_outputs = 1\ndual_reset_failures = 0\n"
            "dual_reset_checks = 67112\ndual_reset_phases = 14\n")

    def test_good_output(self):
        self.assertEqual(logic_bench.parse_figures(self.GOOD, *DUAL_RESET),
                         {"dual_reset_unknown_outputs": 1, "dual_reset_failures": 0,
                          "dual_reset_checks": 67112, "dual_reset_phases": 14})

    def test_single_figures_are_not_taken(self):
        # "dual_failures" must not be read as the single bench's "failures"
        text = "dual_failures = 3\ndual_checks = 9\n"
        with self.assertRaisesRegex(logic_bench.BenchError, "final line"):
            logic_bench.parse_figures(text, *LOGIC)
        self.assertEqual(logic_bench.parse_figures(text, ("dual_failures",), "dual_checks"),
                         {"dual_failures": 3, "dual_checks": 9})

    def test_missing_phases(self):
        text = self.GOOD.replace("dual_reset_phases = 14\n", "")
        with self.assertRaisesRegex(logic_bench.BenchError, "dual_reset_phases"):
            logic_bench.parse_figures(text, *DUAL_RESET)

    def test_each_failure_count_is_bounded(self):
        text = self.GOOD.replace("dual_reset_failures = 0", "dual_reset_failures = 70000")
        with self.assertRaisesRegex(logic_bench.BenchError, "dual_reset_failures = 70000 exceeds"):
            logic_bench.parse_figures(text, *DUAL_RESET)

    def test_phases_are_not_bounded(self):
        text = self.GOOD.replace("dual_reset_checks = 67112", "dual_reset_checks = 5")
        self.assertEqual(logic_bench.parse_figures(text, *DUAL_RESET)["dual_reset_phases"], 14)


class Benches(unittest.TestCase):

    def test_every_source_is_there(self):
        for name, bench in logic_bench.BENCHES.items():
            for source in bench["sources"]:
                with self.subTest(bench=name, source=source):
                    self.assertTrue((ROOT / source).is_file())

    def test_dual_benches_take_the_dual_logic(self):
        for name in ("logic_dual_tb", "reset_dual_tb"):
            self.assertIn("rtl/sar_logic_dual.sv", logic_bench.BENCHES[name]["sources"])


if __name__ == "__main__":
    unittest.main()
