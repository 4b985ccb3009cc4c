"""Known-answer tests of the stress bench's measurement (scripts/stress_post.py)."""

import importlib.util
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "scripts" / "stress_post.py"

spec = importlib.util.spec_from_file_location("stress_post", POST)
stress_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stress_post)

VDDH = 3.3
TIME = np.linspace(0, 100e-9, 1001)


def instance(number, name, kind, d, g, s, b):
    """One line of an ngspice 'listing expand' for an sg13_hv device."""
    return (f"  {number} : n.{name}.nsg13_hv_{kind}mos {d} {g} {s} {b} {name}:sg13g2_hv_{kind}mos_psp "
            f"w=    1.0e-06     l=    4.5e-07     nf=    1.0e+00     ngcon=2 delvto=0 factuo=1")


def listing(devices):
    lines = ["\tarorangesar gate stress", "", "     1 : * a comment", "    12 : vvddh vddh 0 3.3",
             "   300 : n.xadc.xcmp.xm1.nsg13_lv_nmos a b 0 0 xadc.xcmp.xm1:sg13g2_lv_nmos_psp w=1e-6"]
    lines += [instance(number, *device) for number, device in enumerate(devices, start=400)]
    return "\n".join(lines) + "\n"


def write_raw(path, waves, points=None):
    """An ngspice binary raw file of one real transient plot; points overrides the header's count."""
    names = list(waves)
    table = np.column_stack([waves[name] for name in names])
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(table)}", "Variables:"]
    header += [f"\t{index}\t{'time' if name == 'time' else f'v({name})'}\t{'time' if name == 'time' else 'voltage'}"
               for index, name in enumerate(names)]
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def control_waves():
    """Two sampling instants and the MSB decided once each way."""
    track = np.where((TIME < 20e-9) | ((TIME > 50e-9) & (TIME < 70e-9)), VDDH, 0.0)
    high = np.where((TIME > 25e-9) & (TIME < 45e-9), VDDH, 0.0)
    low = np.where(TIME > 75e-9, VDDH, 0.0)
    return {"vddh": np.full_like(TIME, VDDH), "xadc.xnet.trkh": track, "xadc.xnet.hi6h": high, "xadc.xnet.lo6h": low}


def run_post(folder):
    done = subprocess.run([sys.executable, str(POST)], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)
    figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures


class KnownAnswer(unittest.TestCase):
    def test_pmos_kicked_below_ground(self):
        """A PMOS on VDDH whose gate is kicked to -0.38 V at 40 ns: |VGS| 3.68 V, |VGD| 3.68 - 0.2 V."""
        gate = np.where(np.isclose(TIME, 40e-9, rtol=0, atol=1e-12), -0.38, 0.0)
        drain = np.full_like(TIME, VDDH - 0.2)
        devices = [("xadc.xnet.xsw0.xmqp", "p", "xadc.xnet.xsw0.sp", "xadc.xnet.xsw0.g", "vddh", "vddh")]
        waves = {"time": TIME, **control_waves(), "xadc.xnet.xsw0.sp": drain, "xadc.xnet.xsw0.g": gate}
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, stress_post.LISTING).write_text(listing(devices))
            write_raw(Path(folder, stress_post.RAW), waves)
            done, figures = run_post(folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["vgs_max_v"], 3.68, places=4)
        self.assertAlmostEqual(figures["vgd_max_v"], 3.48, places=4)
        self.assertAlmostEqual(figures["gate_max_v"], 3.68, places=4)
        self.assertAlmostEqual(figures["vgb_max_v"], 3.68, places=4)
        self.assertAlmostEqual(figures["overshoot_v"], 0.38, places=4)
        self.assertAlmostEqual(figures["overshoot_ns"], 40.0, places=3)
        self.assertIn("xadc.xnet.xsw0.xmqp", done.stdout)

    def test_gate_to_bulk_is_not_gate_stress(self):
        """An NMOS with its gate on VDDH, source and drain near 0.6 V and bulk on ground: only |VGB| reaches VDDH."""
        devices = [("xadc.xnet.xsw3.xmrcp", "n", "xadc.xnet.bp3", "xadc.xnet.xsw3.gc", "xadc.vcm", "0")]
        waves = {"time": TIME, **control_waves(), "xadc.xnet.bp3": np.full_like(TIME, 0.6),
                 "xadc.xnet.xsw3.gc": np.full_like(TIME, VDDH), "xadc.vcm": np.full_like(TIME, 0.6)}
        rows, worst = stress_post.stress([dict(zip(("name", "kind", "d", "g", "s", "b"), device)) for device in devices],
                                         waves)
        self.assertAlmostEqual(rows[0]["vgs"], VDDH - 0.6)
        self.assertAlmostEqual(rows[0]["vgb"], VDDH)
        self.assertLess(rows[0]["over"], 0)
        self.assertIn("overshoot_v = 0.0000", stress_post.report(rows, worst, {"samples": 2, "span_ns": 100}))


class PicksWorst(unittest.TestCase):
    def devices_and_waves(self):
        # xa, an NMOS: |VGS| 3.5 V at 30 ns, |VGD| 3.0 V, overshoot 0.2 V.
        # xb, a PMOS on VDDH: |VGS| 3.4 V at 20 ns (gate kicked to -0.1 V), then, with its
        # gate on VDDH and its drain kicked to -0.15 V after 50 ns, |VGD| 3.45 V, overshoot 0.15 V.
        at = lambda instant: np.isclose(TIME, instant, rtol=0, atol=1e-12)
        devices = [{"name": "xa", "kind": "n", "d": "da", "g": "ga", "s": "0", "b": "0"},
                   {"name": "xb", "kind": "p", "d": "db", "g": "gb", "s": "vddh", "b": "vddh"}]
        waves = {"time": TIME, **control_waves(),
                 "ga": np.where(at(30e-9), 3.5, 3.3), "da": np.full_like(TIME, 0.5),
                 "gb": np.where(TIME > 50e-9, 3.3, np.where(at(20e-9), -0.1, 0.0)),
                 "db": np.where(TIME > 50e-9, -0.15, 3.3)}
        return devices, waves

    def check(self, devices, waves):
        rows, worst = stress_post.stress(devices, waves)
        self.assertEqual(worst["vgs"]["name"], "xa")
        self.assertAlmostEqual(worst["vgs"]["vgs"], 3.5)
        self.assertAlmostEqual(worst["vgs"]["vgs_ns"], 30.0, places=6)
        self.assertEqual(worst["vgd"]["name"], "xb")
        self.assertAlmostEqual(worst["vgd"]["vgd"], 3.45)
        self.assertAlmostEqual(worst["vgd"]["vgd_ns"], 50.1, places=6)
        self.assertEqual({row["name"]: round(row["vgs"], 6) for row in rows}, {"xa": 3.5, "xb": 3.4})
        self.assertEqual(worst["over"]["name"], "xa")
        self.assertAlmostEqual(worst["over"]["over"], 0.2)

    def test_both_orders(self):
        devices, waves = self.devices_and_waves()
        self.check(devices, waves)
        self.check(devices[::-1], waves)

    def test_overshoot_takes_the_instant(self):
        """The overshoot is max over time of max(|VGS|, |VGD|) - VDDH at that instant, not of each maximum apart."""
        devices = [{"name": "x", "kind": "n", "d": "d", "g": "g", "s": "0", "b": "0"}]
        supply = np.where(TIME < 50e-9, 3.6, 3.0)
        waves = {"time": TIME, "vddh": supply, "g": np.where(TIME < 50e-9, 3.6, 3.2), "d": np.zeros_like(TIME)}
        rows, worst = stress_post.stress(devices, waves)
        self.assertAlmostEqual(worst["over"]["over"], 0.2)
        self.assertAlmostEqual(worst["vg"]["vg"], 3.6)


class BadInput(unittest.TestCase):
    def prepared(self, folder, listing_text=True, raw=True, drop=None, points=None, waves=None):
        devices = [("xadc.xnet.xsw0.xmipp", "p", "xadc.xnet.bp0", "xadc.xnet.xsw0.sp", "vinp", "vddh")]
        waves = waves or {"time": TIME, **control_waves(), "xadc.xnet.bp0": np.full_like(TIME, 0.4),
                          "xadc.xnet.xsw0.sp": np.zeros_like(TIME), "vinp": np.full_like(TIME, 0.4)}
        if drop:
            del waves[drop]
        if listing_text is True:
            listing_text = listing(devices)
        if listing_text is not None:
            Path(folder, stress_post.LISTING).write_text(listing_text)
        if raw:
            write_raw(Path(folder, stress_post.RAW), waves, points)

    def assert_fails(self, message, **options):
        with tempfile.TemporaryDirectory() as folder:
            self.prepared(folder, **options)
            done, figures = run_post(folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(figures, {})
        self.assertIn(message, done.stderr)

    def test_the_sound_case_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            self.prepared(folder)
            done, figures = run_post(folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        # the PMOS input switch on, gate at 0 V, channel at 0.4 V: 0.4 V of gate stress, 3.3 V to its well
        self.assertAlmostEqual(figures["gate_max_v"], 0.4)
        self.assertAlmostEqual(figures["vgb_max_v"], 3.3)
        self.assertEqual(figures["overshoot_v"], 0)

    def test_missing_raw(self):
        self.assert_fails("no raw file", raw=False)

    def test_missing_listing(self):
        self.assert_fails("no listing", listing_text=None)

    def test_listing_without_devices(self):
        self.assert_fails("holds no sg13_hv device", listing_text="\ttitle\n  1 : vvdd vdd 0 1.2\n")

    def test_garbled_instance(self):
        self.assert_fails("unreadable sg13_hv instance",
                          listing_text="  5 : n.x1.nsg13_hv_nmos a b c d garbage\n")

    def test_truncated_raw(self):
        self.assert_fails("bytes of data", points=len(TIME) + 5)

    def test_unsaved_node(self):
        self.assert_fails("was not saved", drop="xadc.xnet.xsw0.sp")

    def test_not_finite(self):
        waves = {"time": TIME, **control_waves(), "xadc.xnet.bp0": np.full_like(TIME, np.nan),
                 "xadc.xnet.xsw0.sp": np.zeros_like(TIME), "vinp": np.full_like(TIME, 0.4)}
        self.assert_fails("not finite", waves=waves)

    def test_msb_node_missing(self):
        self.assert_fails("xadc.xnet.lo6h was not saved", drop="xadc.xnet.lo6h")

    def test_msb_never_low(self):
        waves = {"time": TIME, **control_waves(), "xadc.xnet.bp0": np.full_like(TIME, 0.4),
                 "xadc.xnet.xsw0.sp": np.zeros_like(TIME), "vinp": np.full_like(TIME, 0.4)}
        waves["xadc.xnet.lo6h"] = np.zeros_like(TIME)
        self.assert_fails("decided the MSB low", waves=waves)

    def test_one_sample_only(self):
        waves = {"time": TIME, **control_waves(), "xadc.xnet.bp0": np.full_like(TIME, 0.4),
                 "xadc.xnet.xsw0.sp": np.zeros_like(TIME), "vinp": np.full_like(TIME, 0.4)}
        waves["xadc.xnet.trkh"] = np.where(TIME < 20e-9, VDDH, 0.0)
        self.assert_fails("sampling instants", waves=waves)

    def test_text_in_place_of_raw(self):
        with tempfile.TemporaryDirectory() as folder:
            self.prepared(folder, raw=False)
            Path(folder, stress_post.RAW).write_text("time v(a)\n0 1\n")
            done, figures = run_post(folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(figures, {})


class Saves(unittest.TestCase):
    def test_every_terminal_but_ground(self):
        devices = [{"name": "x", "kind": "n", "d": "d1", "g": "g1", "s": "0", "b": "0"},
                   {"name": "y", "kind": "p", "d": "d1", "g": "g2", "s": "vddh", "b": "vddh"}]
        text = stress_post.saves_text(devices)
        saved = re.findall(r"v\(([^)]+)\)", text)
        self.assertEqual(saved, ["d1", "g1", "g2", "vddh"])


if __name__ == "__main__":
    unittest.main()
