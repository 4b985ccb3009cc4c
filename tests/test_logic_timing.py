"""Tests of the routed logic delays that the converter decks take (benches/logic_timing.inc and logic_timing_dual.inc)."""

import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TIMING = ROOT / "benches" / "logic_timing.inc"
GROUPS = ("trk", "trktop", "hi", "lo", "eoc", "dout")
DUAL_TIMING = ROOT / "benches" / "logic_timing_dual.inc"
DUAL_GROUPS = ("trk", "trktop", "hi_a", "lo_a", "hi_b", "lo_b", "eoc", "dout_a", "dout_b")
# Each group's ramp sits this far above its delay in the test files, so that a ramp
# read in place of a delay, or the other way round, shows
RAMP_OFFSET = 0.05e-9


def run_deck(root, vdd, timing=TIMING, groups=GROUPS):
    """A deck that includes the timing file the way the converter decks do, and prints its choice."""
    text = timing.read_text().replace("$ROOT", str(root))
    (root / "logic_timing.inc").write_text(text)
    lines = ["logic timing choice", f".param vdd={vdd}", f".include {root / 'logic_timing.inc'}"]
    for kind in ("delay", "ramp"):
        lines += [f".csparam chosen_{group}_{kind} = {{logic_{group}_{kind}}}" for group in groups]
    lines += ["V1 a 0 1", "R1 a 0 1k", ".control", "op"]
    for kind in ("delay", "ramp"):
        lines += [f"echo \"chosen_{group}_{kind} = $&chosen_{group}_{kind}\"" for group in groups]
    lines += [".endc", ".end"]
    deck = root / "choice.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=root, capture_output=True, text=True)
    chosen = {}
    for line in done.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].startswith("chosen_") and fields[1] == "=":
            chosen[fields[0][len("chosen_"):]] = float(fields[2])
    return done.returncode, chosen


def write_delays(root, slow, typ, fast, ramps=None, run="flow", groups=GROUPS):
    """Delays of each corner, and ramps RAMP_OFFSET above them unless given as (slow, typ, fast)."""
    folder = root / "build" / run
    folder.mkdir(parents=True)
    if ramps is None:
        ramps = (slow + RAMP_OFFSET, typ + RAMP_OFFSET, fast + RAMP_OFFSET)
    lines = ["* test delays"]
    for index, group in enumerate(groups):
        # each group its own values, so that a swapped group shows
        step = index * 1e-12
        lines += [f".param logic_{group}_slow={slow + step}", f".param logic_{group}_typ={typ + step}",
                  f".param logic_{group}_fast={fast + step}"]
        lines += [f".param logic_{group}_ramp_{corner}={value + step}"
                  for corner, value in zip(("slow", "typ", "fast"), ramps)]
    (folder / "logic_delays.inc").write_text("\n".join(lines) + "\n")


class RoutedDelays(unittest.TestCase):

    timing = TIMING
    groups = GROUPS
    flow_folder = "flow"

    def write(self, **figures):
        write_delays(self.root, run=self.flow_folder, groups=self.groups, **figures)

    def deck(self, vdd):
        return run_deck(self.root, vdd, self.timing, self.groups)

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def assert_chosen(self, chosen, value, ramp=None):
        if ramp is None:
            ramp = value + RAMP_OFFSET
        self.assertEqual(sorted(chosen), sorted(f"{group}_{kind}" for group in self.groups for kind in ("delay", "ramp")))
        for index, group in enumerate(self.groups):
            self.assertAlmostEqual(chosen[f"{group}_delay"], value + index * 1e-12, delta=1e-15)
            self.assertAlmostEqual(chosen[f"{group}_ramp"], ramp + index * 1e-12, delta=1e-15)

    def test_each_supply_takes_its_liberty(self):
        self.write(slow=0.7e-9, typ=0.47e-9, fast=0.33e-9)
        for vdd, expected in ((1.08, 0.7e-9), (1.2, 0.47e-9), (1.32, 0.47e-9)):
            code, chosen = self.deck(vdd)
            self.assertEqual(code, 0)
            self.assert_chosen(chosen, expected)

    def test_high_supply_takes_the_longer_of_typical_and_fast(self):
        self.write(slow=0.7e-9, typ=0.30e-9, fast=0.40e-9)
        code, chosen = self.deck(1.32)
        self.assertEqual(code, 0)
        self.assert_chosen(chosen, 0.40e-9)

    def test_high_supply_takes_the_longer_ramp(self):
        self.write(slow=0.7e-9, typ=0.47e-9, fast=0.33e-9, ramps=(0.5e-9, 0.2e-9, 0.3e-9))
        code, chosen = self.deck(1.32)
        self.assertEqual(code, 0)
        self.assert_chosen(chosen, 0.47e-9, ramp=0.3e-9)

    def test_high_supply_takes_the_longer_ramp_either_way(self):
        self.write(slow=0.7e-9, typ=0.47e-9, fast=0.33e-9, ramps=(0.5e-9, 0.3e-9, 0.2e-9))
        code, chosen = self.deck(1.32)
        self.assertEqual(code, 0)
        self.assert_chosen(chosen, 0.47e-9, ramp=0.3e-9)

    def test_missing_ramp_fails(self):
        self.write(slow=0.7e-9, typ=0.47e-9, fast=0.33e-9)
        path = self.root / "build" / self.flow_folder / "logic_delays.inc"
        path.write_text("".join(line for line in path.read_text().splitlines(True)
                                if not line.startswith(f".param logic_{self.groups[3]}_ramp_typ=")))
        code, chosen = self.deck(1.2)
        self.assertNotEqual(code, 0)
        self.assertEqual(chosen, {})

    def test_missing_flow_report_fails(self):
        code, chosen = self.deck(1.2)
        self.assertNotEqual(code, 0)
        self.assertEqual(chosen, {})


class DualRoutedDelays(RoutedDelays):

    timing = DUAL_TIMING
    groups = DUAL_GROUPS
    flow_folder = "flow_dual"

    def test_single_delays_do_not_serve(self):
        write_delays(self.root, slow=0.7e-9, typ=0.47e-9, fast=0.33e-9)
        code, chosen = self.deck(1.2)
        self.assertNotEqual(code, 0)
        self.assertEqual(chosen, {})


if __name__ == "__main__":
    unittest.main()
