"""Known-answer tests of the model record reader and spectrum measurement (scripts/spectrum.py)."""

import math
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "spectrum.py"
sys.path.insert(0, str(ROOT / "scripts"))
import spectrum  # noqa: E402

SAMPLES = 1024
CYCLES = 31
PERIOD_NS = 100.0
FULL_SCALE = 128.0
ENOB_LIMIT_HIGH = 7.2
ENOB_LIMIT_LOW = 6.8


def amplitude(dbfs):
    """Peak amplitude in LSB of a sine at the given level."""
    return FULL_SCALE * 10 ** (dbfs / 20)


def sine_codes(cycles=CYCLES, dbfs=-0.5, noise_rms=0.0, spurs=(), seed=1):
    """Codes of an ideal 8-bit mid-rise quantiser (mid-scale on the 127/128 transition, every code
    reading as its centre) for a coherent sine, Gaussian input noise (LSB rms) and spur tones
    given as (bin, dBc)."""
    sample = np.arange(SAMPLES)
    peak = amplitude(dbfs)
    level = FULL_SCALE + peak * np.sin(2 * math.pi * cycles * sample / SAMPLES + 0.3)
    for spur_bin, dbc in spurs:
        level += peak * 10 ** (dbc / 20) * np.sin(2 * math.pi * spur_bin * sample / SAMPLES + 1.1)
    level += noise_rms * np.random.default_rng(seed).standard_normal(SAMPLES)

    # Clipping would add distortion that the analytic figures leave out.
    if level.min() < 0 or level.max() >= 2 * FULL_SCALE:
        raise AssertionError("the test sine clips")
    return np.floor(level).astype(int)


def analytic_enob(dbfs, noise_rms=0.0):
    """ENOB from the sine's power against quantisation noise (LSB^2/12) and the added noise."""
    sinad = 10 * math.log10(amplitude(dbfs) ** 2 / 2 / (1 / 12 + noise_rms ** 2))
    return (sinad - 1.76) / 6.02


def record_text(codes, msb_first=True):
    lines = ["sample time_ns bits"]
    for index, code in enumerate(codes):
        bits = format(int(code), "08b")
        lines.append(f"{index} {index * PERIOD_NS + 12.5:.3f} {bits if msb_first else bits[::-1]}")
    return "\n".join(lines) + "\n"


class Folder(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def write(self, text, name="record.txt"):
        path = self.folder / name
        path.write_text(text)
        return path


class IdealQuantiser(unittest.TestCase):

    def test_full_scale_sine(self):
        figures = spectrum.coherent_figures(sine_codes(), CYCLES)
        expected = analytic_enob(-0.5)
        self.assertAlmostEqual(expected, 7.918, delta=0.001)
        self.assertAlmostEqual(figures["enob_bits"], expected, delta=0.05)
        self.assertAlmostEqual(figures["sinad_db"], 6.02 * expected + 1.76, delta=0.3)
        self.assertAlmostEqual(figures["signal_dbfs"], -0.5, delta=0.01)
        self.assertEqual(figures["signal_bin"], CYCLES)

        # Referred to full scale the ideal quantiser reads as its own 8 bits.
        self.assertAlmostEqual(figures["enob_bits"] - figures["signal_dbfs"] / 6.02, 8.0, delta=0.05)

    def test_smaller_sine(self):
        figures = spectrum.coherent_figures(sine_codes(dbfs=-6.5), CYCLES)
        self.assertAlmostEqual(figures["enob_bits"], analytic_enob(-6.5), delta=0.05)
        self.assertAlmostEqual(figures["enob_bits"], 6.92, delta=0.05)


class NoiseFloor(unittest.TestCase):

    def test_one_lsb_rms(self):
        figures = spectrum.coherent_figures(sine_codes(noise_rms=1.0), CYCLES)
        self.assertAlmostEqual(analytic_enob(-0.5, 1.0), 6.067, delta=0.001)
        self.assertAlmostEqual(figures["enob_bits"], analytic_enob(-0.5, 1.0), delta=0.1)
        self.assertAlmostEqual(figures["snr_db"], figures["sinad_db"], delta=0.3)

    def test_half_lsb_rms(self):
        half = spectrum.coherent_figures(sine_codes(noise_rms=0.5), CYCLES)["enob_bits"]
        one = spectrum.coherent_figures(sine_codes(noise_rms=1.0), CYCLES)["enob_bits"]
        self.assertAlmostEqual(half, analytic_enob(-0.5, 0.5), delta=0.1)

        # 10 log10((1 + 1/12) / (1/4 + 1/12)) / 6.02, about 0.85 bit
        step = analytic_enob(-0.5, 0.5) - analytic_enob(-0.5, 1.0)
        self.assertAlmostEqual(step, 0.850, delta=0.001)
        self.assertAlmostEqual(half - one, step, delta=0.1)


class Spurs(unittest.TestCase):

    def test_single_spur(self):
        figures = spectrum.coherent_figures(sine_codes(spurs=[(97, -40)]), CYCLES)
        self.assertAlmostEqual(figures["sfdr_db"], 40, delta=0.5)
        self.assertEqual(figures["spur_bin"], 97)
        self.assertAlmostEqual(figures["spur_dbfs"], -40.5, delta=0.5)

    def test_larger_spur_at_lower_bin(self):
        figures = spectrum.coherent_figures(sine_codes(spurs=[(97, -40), (211, -46)]), CYCLES)
        self.assertAlmostEqual(figures["sfdr_db"], 40, delta=0.5)
        self.assertEqual(figures["spur_bin"], 97)

    def test_larger_spur_at_higher_bin(self):
        figures = spectrum.coherent_figures(sine_codes(spurs=[(97, -46), (211, -40)]), CYCLES)
        self.assertAlmostEqual(figures["sfdr_db"], 40, delta=0.5)
        self.assertEqual(figures["spur_bin"], 211)

    def test_harmonic_counts_in_sinad_not_snr(self):
        # The third harmonic of 211 cycles folds from bin 633 to bin 391.
        figures = spectrum.coherent_figures(sine_codes(cycles=211, spurs=[(391, -40)]), 211)
        self.assertEqual(figures["spur_bin"], 391)
        self.assertAlmostEqual(figures["sinad_db"], -10 * math.log10(1e-4 + 10 ** -4.94), delta=0.5)
        self.assertGreater(figures["snr_db"], 48.5)

    def test_spur_off_the_harmonics_counts_in_snr(self):
        figures = spectrum.coherent_figures(sine_codes(spurs=[(97, -40)]), CYCLES)
        self.assertAlmostEqual(figures["snr_db"], figures["sinad_db"], delta=0.1)
        self.assertAlmostEqual(figures["snr_db"], 39.5, delta=0.5)


class CodeDifference(unittest.TestCase):

    def test_larger_difference_first(self):
        first = [100] * 16
        second = list(first)
        second[3] += 5
        second[12] -= 3
        self.assertEqual(spectrum.largest_code_difference(first, second), (5, 3))

    def test_larger_difference_last(self):
        first = [100] * 16
        second = list(first)
        second[3] += 3
        second[12] -= 5
        self.assertEqual(spectrum.largest_code_difference(first, second), (5, 12))

    def test_equal_differences_give_the_first(self):
        self.assertEqual(spectrum.largest_code_difference([1, 5, 9, 9], [1, 7, 7, 9]), (2, 1))

    def test_identical_records(self):
        codes = sine_codes()
        self.assertEqual(spectrum.largest_code_difference(codes, codes.copy()), (0, 0))

    def test_bad_pairs_fail(self):
        with self.assertRaises(ValueError):
            spectrum.largest_code_difference([1, 2, 3], [1, 2])
        with self.assertRaises(ValueError):
            spectrum.largest_code_difference([], [])
        with self.assertRaises(ValueError):
            spectrum.largest_code_difference([1, None, 3], [1, 2, 3])
        with self.assertRaises(ValueError):
            spectrum.largest_code_difference([1, 2, 3], [1, 2, None])


class GoodRecords(Folder):

    def test_round_trip(self):
        codes = sine_codes()
        read, instants = spectrum.read_record(self.write(record_text(codes)), expected=SAMPLES)
        self.assertEqual(read, codes.tolist())
        self.assertEqual(len(instants), SAMPLES)
        self.assertAlmostEqual(instants[1] - instants[0], PERIOD_NS)
        self.assertAlmostEqual(instants[0], 12.5)

    def test_bit_order_of_a_word(self):
        path = self.write("sample time_ns bits\n0 10.0 11000000\n1 110.0 00000001\n")
        self.assertEqual(spectrum.read_record(path)[0], [192, 1])
        self.assertEqual(spectrum.read_record(path, msb_first=False)[0], [3, 128])

    def test_comments_are_skipped(self):
        path = self.write("# model run, high range\nsample time_ns bits\n0 10.0 10000000\n# midway\n1 110.0 01111111\n")
        self.assertEqual(spectrum.read_record(path, expected=2), ([128, 127], [10.0, 110.0]))


class BitOrder(Folder):

    # The reversed word puts the sine's MSB at weight 1 and a busy LSB at weight 128. The sine
    # then no longer holds its bin, so no figure is reported and the ENOB limit is failed.
    def test_msb_first_record_read_lsb_first_fails(self):
        path = self.write(record_text(sine_codes()))
        codes, _ = spectrum.read_record(path, expected=SAMPLES, msb_first=False)
        self.assertNotJudged(codes)

    def test_lsb_first_record_read_msb_first_fails(self):
        path = self.write(record_text(sine_codes(), msb_first=False))
        codes, _ = spectrum.read_record(path, expected=SAMPLES)
        self.assertNotJudged(codes)

    def test_lsb_first_record_fails_on_the_command_line(self):
        path = self.write(record_text(sine_codes(), msb_first=False))
        done = subprocess.run([sys.executable, str(SCRIPT), str(path), "--cycles", str(CYCLES), "--samples", str(SAMPLES)],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("enob_bits", done.stdout)

    def assertNotJudged(self, codes):
        with self.assertRaisesRegex(ValueError, "does not hold the signal"):
            spectrum.coherent_figures(codes, CYCLES)


class BadRecords(Folder):

    def assertRecordError(self, text, pattern, expected=None):
        with self.assertRaisesRegex(spectrum.RecordError, pattern):
            spectrum.read_record(self.write(text), expected=expected)

    def lines(self):
        return record_text(sine_codes()).splitlines(keepends=True)

    def test_truncated_record(self):
        text = "".join(self.lines()[:-1])
        self.assertRecordError(text, "1023 conversions where 1024 are expected", expected=SAMPLES)

    def test_long_record(self):
        text = "".join(self.lines()) + f"{SAMPLES} {SAMPLES * PERIOD_NS + 12.5} 10000000\n"
        self.assertRecordError(text, "1025 conversions where 1024 are expected", expected=SAMPLES)

    def test_missing_file(self):
        with self.assertRaisesRegex(spectrum.RecordError, "no record"):
            spectrum.read_record(self.folder / "absent.txt")

    def test_empty_file(self):
        self.assertRecordError("", "empty")
        self.assertRecordError("# nothing ran\n", "empty")

    def test_header_only(self):
        self.assertRecordError("sample time_ns bits\n", "no conversions")

    def test_missing_header(self):
        self.assertRecordError("".join(self.lines()[1:]), "header")

    def test_wrong_header(self):
        self.assertRecordError("sample time_ns code\n" + "".join(self.lines()[1:]), "header")

    def test_garbled_line(self):
        lines = self.lines()
        lines[17] = "16 1612.500 1010x101\n"
        self.assertRecordError("".join(lines), r":18: '1010x101' is not 8 bits")

    def test_unreadable_time(self):
        lines = self.lines()
        lines[17] = "16 16l2.500 10101010\n"
        self.assertRecordError("".join(lines), ":18: unreadable")

    def test_missing_field(self):
        lines = self.lines()
        lines[17] = "16 10101010\n"
        self.assertRecordError("".join(lines), ":18: 2 fields where 3 belong")

    def test_seven_bits(self):
        lines = self.lines()
        lines[5] = "4 412.500 1010101\n"
        self.assertRecordError("".join(lines), ":6: '1010101' is not 8 bits")

    def test_nine_bits(self):
        lines = self.lines()
        lines[5] = "4 412.500 101010101\n"
        self.assertRecordError("".join(lines), ":6: '101010101' is not 8 bits")

    def test_duplicated_index(self):
        lines = self.lines()
        lines.insert(9, lines[8])
        self.assertRecordError("".join(lines), ":10: sample 7 where sample 8 belongs")

    def test_gap_in_indices(self):
        lines = self.lines()
        del lines[9]
        self.assertRecordError("".join(lines), ":10: sample 9 where sample 8 belongs")

    def test_first_index_not_zero(self):
        lines = self.lines()
        del lines[1]
        self.assertRecordError("".join(lines), ":2: sample 1 where sample 0 belongs")

    def test_time_standing_still(self):
        lines = self.lines()
        lines[9] = "8 712.500 10000000\n"
        self.assertRecordError("".join(lines), ":10: time 712.5 ns does not follow 712.5 ns")

    def test_time_not_finite(self):
        lines = self.lines()
        lines[9] = "8 nan 10000000\n"
        self.assertRecordError("".join(lines), ":10: time nan is not finite")


class BadSpectra(unittest.TestCase):

    def test_no_signal(self):
        with self.assertRaisesRegex(ValueError, "does not hold the signal"):
            spectrum.coherent_figures([128] * SAMPLES, CYCLES)

    def test_noise_only(self):
        noise = np.floor(FULL_SCALE + 4 * np.random.default_rng(3).standard_normal(SAMPLES)).astype(int)
        with self.assertRaisesRegex(ValueError, "does not hold the signal"):
            spectrum.coherent_figures(noise, CYCLES)

    def test_signal_in_another_bin(self):
        with self.assertRaisesRegex(ValueError, "bin 31 does not hold the signal: bin 33"):
            spectrum.coherent_figures(sine_codes(cycles=33), CYCLES)

    def test_impulse(self):
        codes = [128] * SAMPLES
        codes[100] = 129
        with self.assertRaisesRegex(ValueError, "does not hold the signal"):
            spectrum.coherent_figures(codes, CYCLES)

    def test_record_lengths(self):
        for length in (1000, 1023, 32):
            with self.subTest(length=length), self.assertRaisesRegex(ValueError, "power of two"):
                spectrum.coherent_figures(sine_codes()[:length], 7)

    def test_cycles(self):
        for cycles in (0, 32, 512, 600, -31, 30.5):
            with self.subTest(cycles=cycles), self.assertRaises(ValueError):
                spectrum.coherent_figures(sine_codes(), cycles)

    def test_codes_out_of_range(self):
        for bad in (256, -1, 127.5):
            codes = sine_codes().astype(float)
            codes[40] = bad
            with self.subTest(code=bad), self.assertRaises(ValueError):
                spectrum.coherent_figures(codes, CYCLES)

    def test_fewer_bits(self):
        codes = sine_codes() // 2
        figures = spectrum.coherent_figures(codes, CYCLES, bits=7)
        self.assertAlmostEqual(figures["enob_bits"], analytic_enob(-0.5) - 1, delta=0.05)
        with self.assertRaises(ValueError):
            spectrum.coherent_figures(sine_codes(), CYCLES, bits=7)


class CommandLine(Folder):

    def run_script(self, *arguments):
        done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
        figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", done.stdout)}
        return done.returncode, figures, done.stderr

    def test_good_record(self):
        path = self.write(record_text(sine_codes(spurs=[(97, -45)])))
        code, figures, error = self.run_script(path, "--cycles", CYCLES, "--samples", SAMPLES)
        self.assertEqual(code, 0, error)
        self.assertEqual(set(figures), {"enob_bits", "sfdr_db", "sinad_db"})
        self.assertAlmostEqual(figures["sfdr_db"], 45, delta=0.5)
        self.assertAlmostEqual(figures["sinad_db"], -10 * math.log10(10 ** -4.5 + 10 ** -4.94), delta=0.3)
        self.assertAlmostEqual(figures["enob_bits"], (figures["sinad_db"] - 1.76) / 6.02, delta=1e-3)
        self.assertLess(figures["enob_bits"], ENOB_LIMIT_HIGH)
        self.assertGreater(figures["enob_bits"], ENOB_LIMIT_LOW)

    def test_missing_file(self):
        code, figures, error = self.run_script(self.folder / "absent.txt", "--cycles", CYCLES, "--samples", SAMPLES)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertRegex(error, r"^spectrum: error: no record at ")

    def test_truncated_record(self):
        text = "".join(record_text(sine_codes()).splitlines(keepends=True)[:-1])
        code, figures, error = self.run_script(self.write(text), "--cycles", CYCLES, "--samples", SAMPLES)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("spectrum: error:", error)
        self.assertIn("1023 conversions where 1024 are expected", error)

    def test_cycles_not_coherent(self):
        path = self.write(record_text(sine_codes()))
        code, figures, error = self.run_script(path, "--cycles", 32, "--samples", SAMPLES)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("spectrum: error: 32 cycles share a factor with 1024 samples", error)


if __name__ == "__main__":
    unittest.main()
