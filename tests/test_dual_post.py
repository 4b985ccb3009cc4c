"""Known-answer tests of the dual bench's measurement (scripts/dual_post.py)."""

import math
import os
import re
import subprocess
import sys
import unittest
from pathlib import Path

import synthetic_adc

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "dual_post"
POST = ROOT / "scripts" / "dual_post.py"

RECORD = 4
PHASE_B = synthetic_adc.PHASE + math.pi / 2
DUAL_NAMES = {"v(dout)": ("v(douta)", "v(doutb)"), "v(xadc.xnet.trkth)": ("v(xadc.xneta.trkth)", "v(xadc.xnetb.trkth)")}


def read_table(path):
    lines = path.read_text().splitlines()
    return lines[0].split(), [line.split() for line in lines[1:]]


def write_dual_case(name, swap=False, drop=None, drop_stimulus=None, case_a=None, case_b=None):
    """Two synthetic single-channel records on one clock, channel B in quadrature, merged the way
    benches/dual_fixture.inc writes them."""
    folder = CASES / name
    settings = dict(record=RECORD)
    synthetic_adc.write_case(folder / "a", **settings, **(case_a or {}))
    synthetic_adc.write_case(folder / "b", phase=PHASE_B, **settings, **(case_b or {}))
    header_a, rows_a = read_table(folder / "a" / "adc_waves.txt")
    header_b, rows_b = read_table(folder / "b" / "adc_waves.txt")

    columns = []
    for name_a in header_a:
        if name_a in DUAL_NAMES:
            pair = DUAL_NAMES[name_a]
            columns.append((pair[0], [row[header_a.index(name_a)] for row in rows_a]))
            columns.append((pair[1], [row[header_b.index(name_a)] for row in rows_b]))
        else:
            columns.append((name_a, [row[header_a.index(name_a)] for row in rows_a]))
    if swap:
        names = [name for name, _ in columns]
        first, second = names.index("v(douta)"), names.index("v(doutb)")
        columns[first], columns[second] = (columns[first][0], columns[second][1]), (columns[second][0], columns[first][1])
    columns = [column for column in columns if column[0] != drop]
    lines = [" ".join(name for name, _ in columns)]
    lines += [" ".join(values) for values in zip(*(values for _, values in columns))]
    (folder / "dual_waves.txt").write_text("\n".join(lines) + "\n")

    log = (folder / "a" / "run.log").read_text().splitlines()
    amplitude_b = next(line for line in (folder / "b" / "run.log").read_text().splitlines()
                       if line.startswith("stim_amplitude_v")).split("=")[1].strip()
    log += [f"stim_amplitude_b_v = {amplitude_b}", f"stim_phase_b_rad = {PHASE_B:.6e}"]
    log = [line for line in log if not (drop_stimulus and line.startswith(drop_stimulus + " "))]
    (folder / "run.log").write_text("\n".join(log) + "\n")
    (folder / "logic_power.txt").write_text("logic_power_mw = 0.3\n")
    return folder


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), LOGIC_POWER_REPORT=str(folder / "logic_power.txt"))
    done = subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True, text=True)
    figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stderr


class DualRecords(unittest.TestCase):

    def test_clean_record(self):
        code, figures, error = run_post(write_dual_case("clean", case_a={"settle_errors": {2: 0.3}}))
        self.assertEqual(code, 0, error)
        self.assertAlmostEqual(figures["dual_ref_settle_lsb"], 0.3, delta=0.01)
        self.assertEqual(figures["dual_eoc_missed"], 0)
        self.assertAlmostEqual(figures["dual_power_mw"], 1.2 * 1.0 + 3.3 * 0.5 + 0.3, delta=0.01)
        self.assertEqual(figures["code_error_a_lsb"], 0)
        self.assertEqual(figures["code_error_b_lsb"], 0)
        self.assertLess(figures["dual_sample_skew_ps"], 1)

    def test_code_error_on_one_channel(self):
        code, figures, error = run_post(write_dual_case("code_b", case_b={"code_errors": {1: 3}}))
        self.assertEqual(code, 0, error)
        self.assertEqual(figures["code_error_a_lsb"], 0)
        self.assertGreaterEqual(figures["code_error_b_lsb"], 2)

    def test_missing_eoc(self):
        code, figures, error = run_post(write_dual_case("eoc", case_a={"missing_eoc": (2,)},
                                                        case_b={"missing_eoc": (2,)}))
        # A conversion without EOC has no code, so the record can't be judged.
        self.assertEqual(code, 1)
        self.assertIn("no EOC", error)

    def test_swapped_channels_fail(self):
        code, _, error = run_post(write_dual_case("swapped", swap=True))
        self.assertEqual(code, 1)
        self.assertIn("swapped", error)

    def test_missing_signal_fails(self):
        code, _, error = run_post(write_dual_case("no_doutb", drop="v(doutb)"))
        self.assertEqual(code, 1)
        self.assertIn("v(doutb)", error)

    def test_missing_stimulus_fails(self):
        code, _, error = run_post(write_dual_case("no_phase_b", drop_stimulus="stim_phase_b_rad"))
        self.assertEqual(code, 1)
        self.assertIn("stim_phase_b_rad", error)

    def test_missing_logic_power_fails(self):
        folder = write_dual_case("no_logic_power")
        (folder / "logic_power.txt").unlink()
        code, _, error = run_post(folder)
        self.assertEqual(code, 1)
        self.assertIn("logic power", error)


if __name__ == "__main__":
    unittest.main()
