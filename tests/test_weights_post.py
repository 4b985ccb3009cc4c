"""Known-answer tests of the weights bench's measurement (scripts/weights_post.py)."""

import importlib.util
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "scripts" / "weights_post.py"

spec = importlib.util.spec_from_file_location("weights_post", POST)
weights_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(weights_post)

UNIT = 6.6
UNITS = {"6": 64, "5": 32, "4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "d": 1}


def log_text(p_error=0.0, n_error=0.0, p_extra=70.0, n_extra=70.0, p_cross=None, n_cross=None):
    """A run.log as the deck prints it, with the MSB of each side off by a fraction and the
    given cross terms (fF by bit, to the other side's top plate)."""
    lines = ["Circuit: arorangesar capacitor array weights", ""]
    for name, error, extra, cross in (("p", p_error, p_extra, p_cross), ("n", n_error, n_extra, n_cross)):
        weights = {bit: UNIT * count for bit, count in UNITS.items()}
        weights["6"] *= 1 + error
        cross = dict.fromkeys(UNITS, 0.0) | (cross or {})
        for bit, value in weights.items():
            lines += [f"c{name}{bit}_ff = {value:.6f}", f"x{name}{bit}_ff = {cross[bit]:.6f}",
                      f"line_{name}{bit}_ff = {value * 1.2:.6f}"]
        lines.append(f"ctot_{name}_ff = {sum(weights.values()) + extra:.6f}")
    return "\n".join(lines) + "\n"


def msb_dnl(error):
    """Worst DNL with the MSB pair off by a fraction: codes 127 and 128 widen by 64 error LSB."""
    mean = 1 + 64 * error / 127
    return abs((1 + 64 * error) / mean - 1)


def run_post(text):
    with tempfile.TemporaryDirectory() as folder:
        if text is not None:
            Path(folder, "run.log").write_text(text)
        done = subprocess.run([sys.executable, str(POST)], env=dict(os.environ, SIGNOFF_DIR=folder),
                              capture_output=True, text=True)
    figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stderr


class KnownWeights(unittest.TestCase):

    def test_ideal_array(self):
        code, figures, error = run_post(log_text())
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["dnl_lsb"], 0, places=4)
        self.assertAlmostEqual(figures["cpar_p_ff"], 70.0, places=3)
        self.assertAlmostEqual(figures["cpar_n_ff"], 70.0, places=3)
        self.assertAlmostEqual(figures["cpar_diff_pct"], 0, places=3)

    def test_msb_high(self):
        code, figures, error = run_post(log_text(p_error=0.004, n_error=0.004))
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["dnl_lsb"], msb_dnl(0.004), places=4)

    def test_msb_low(self):
        code, figures, error = run_post(log_text(p_error=-0.004, n_error=-0.004))
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["dnl_lsb"], msb_dnl(-0.004), places=4)

    def test_one_side_counts_half(self):
        # Each side's step is its own ratio, so an error on one side moves the step half as far.
        code, figures, error = run_post(log_text(p_error=0.008))
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["dnl_lsb"], msb_dnl(0.004), delta=0.003)

    def test_parasitic_difference(self):
        code, figures, error = run_post(log_text(p_extra=72.0, n_extra=68.0))
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["cpar_p_ff"], 72.0, places=3)
        self.assertAlmostEqual(figures["cpar_n_ff"], 68.0, places=3)
        self.assertAlmostEqual(figures["cpar_diff_pct"], 100 * 4 / 70, places=3)

    def test_parasitic_difference_other_way(self):
        code, figures, error = run_post(log_text(p_extra=68.0, n_extra=72.0))
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["cpar_diff_pct"], 100 * 4 / 70, places=3)


class CrossTerms(unittest.TestCase):
    # 1.6896 fF on each side's MSB line is 0.4 % of the MSB weight, so it shifts the MSB
    # step by exactly as much as an MSB error of -0.4 % on both sides.
    MSB_CROSS = 0.004 * 64 * UNIT

    def test_none(self):
        code, figures, error = run_post(log_text(p_error=0.004, n_error=0.004))
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["dnl_lsb"], figures["dnl_own_lsb"], places=6)
        self.assertAlmostEqual(figures["cross6_pct"], 0, places=6)

    def test_widen_msb_error(self):
        cross = {"6": self.MSB_CROSS}
        code, figures, error = run_post(log_text(p_error=-0.004, n_error=-0.004, p_cross=cross, n_cross=cross))
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["dnl_own_lsb"], msb_dnl(-0.004), places=4)
        self.assertAlmostEqual(figures["dnl_lsb"], msb_dnl(-0.008), places=4)
        self.assertAlmostEqual(figures["cross6_pct"], 0.4 / 0.996, places=3)

    def test_cancel_msb_error(self):
        cross = {"6": self.MSB_CROSS}
        code, figures, error = run_post(log_text(p_error=0.004, n_error=0.004, p_cross=cross, n_cross=cross))
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["dnl_own_lsb"], msb_dnl(0.004), places=4)
        self.assertAlmostEqual(figures["dnl_lsb"], 0, places=4)

    def test_one_side_counts_half(self):
        # BP6 onto TOPN alone takes 0.8 % from N's half of the step, 0.4 % of the whole.
        code, figures, error = run_post(log_text(p_cross={"6": 2 * self.MSB_CROSS}))
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["dnl_own_lsb"], 0, places=4)
        self.assertAlmostEqual(figures["dnl_lsb"], msb_dnl(-0.004), places=4)
        self.assertAlmostEqual(figures["cross6_pct"], 0.4, places=3)

    def test_proportional_leaves_dnl(self):
        # The same share on every bit scales the whole transfer and costs no linearity.
        cross = {bit: 0.0025 * UNIT * count for bit, count in UNITS.items()}
        code, figures, error = run_post(log_text(p_cross=cross, n_cross=cross))
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["dnl_lsb"], 0, places=4)
        for bit in range(7):
            self.assertAlmostEqual(figures[f"cross{bit}_pct"], 0.25, places=3)

    def test_lsb_cross(self):
        # A quarter unit off bit 0 on both sides moves every odd transition by a quarter
        # step, so codes come out 1.25 and 0.75 steps wide and the outer transitions sit
        # at -126.75 and 126.75.
        cross = {"0": 0.25 * UNIT}
        code, figures, error = run_post(log_text(p_cross=cross, n_cross=cross))
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["dnl_own_lsb"], 0, places=4)
        self.assertAlmostEqual(figures["dnl_lsb"], 1.25 / (253.5 / 254) - 1, places=4)
        self.assertAlmostEqual(figures["cross0_pct"], 25, places=3)


class Transfer(unittest.TestCase):

    def test_ideal_levels(self):
        levels = weights_post.transitions({bit: 2.0 ** bit for bit in range(7)})
        self.assertEqual([levels[code] for code in (1, 64, 127, 128, 129, 255)], [-127, -64, -1, 0, 1, 127])

    def test_worst_either_order(self):
        self.assertEqual(weights_post.worst([0.1, -0.3]), 0.3)
        self.assertEqual(weights_post.worst([-0.3, 0.1]), 0.3)
        self.assertEqual(weights_post.worst([0.3, -0.1]), 0.3)


class BadLogs(unittest.TestCase):

    def test_missing_log(self):
        code, figures, error = run_post(None)
        self.assertNotEqual(code, 0)
        self.assertNotIn("dnl_lsb", figures)

    def test_missing_weight(self):
        text = "\n".join(line for line in log_text().splitlines() if not line.startswith("cn3_ff"))
        code, figures, error = run_post(text)
        self.assertNotEqual(code, 0)
        self.assertIn("cn3_ff", error)

    def test_garbled_weight(self):
        code, figures, error = run_post(log_text().replace("cp4_ff = ", "cp4_ff = 1.0.5e"))
        self.assertNotEqual(code, 0)
        self.assertNotIn("dnl_lsb", figures)

    def test_swapped_sign(self):
        code, figures, error = run_post(log_text().replace("cp5_ff = ", "cp5_ff = -"))
        self.assertNotEqual(code, 0)

    def test_missing_cross_term(self):
        text = "\n".join(line for line in log_text().splitlines() if not line.startswith("xn3_ff"))
        code, figures, error = run_post(text)
        self.assertNotEqual(code, 0)
        self.assertIn("xn3_ff", error)

    def test_negative_cross_term(self):
        code, figures, error = run_post(log_text(n_cross={"2": -0.05}))
        self.assertNotEqual(code, 0)
        self.assertNotIn("dnl_lsb", figures)

    def test_rounding_cross_term(self):
        code, figures, error = run_post(log_text().replace("xp1_ff = 0.000000", "xp1_ff = -3.1e-12"))
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["dnl_lsb"], 0, places=4)

    def test_total_below_bits(self):
        code, figures, error = run_post(log_text(n_extra=-5.0))
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
