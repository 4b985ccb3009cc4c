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


def instance(number, name, kind, d, g, s, b, oxide="hv"):
    """One line of an ngspice 'listing expand' for a MOS device."""
    return (f"  {number} : n.{name}.nsg13_{oxide}_{kind}mos {d} {g} {s} {b} {name}:sg13g2_{oxide}_{kind}mos_psp "
            f"w=    1.0e-06     l=    4.5e-07     nf=    1.0e+00     ngcon=2 delvto=0 factuo=1")


# The comparator's tail device, off with its drain on ground, and a clock driver of the bench
# outside the macro, whose nodes are never saved
TAIL = ("xadc.xcmp.xmt", "n", "0", "vdd", "0", "0", "lv")
DRIVER = ("xclkdrv.xn0", "n", "xclkdrv.net1", "clk_src", "0", "0", "lv")


def listing(devices, thin=(TAIL,)):
    lines = ["\tarorangesar gate stress", "", "     1 : * a comment", "    12 : vvddh vddh 0 3.3",
             instance(300, *DRIVER)]
    lines += [instance(number, *device) for number, device in enumerate(thin, start=350)]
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
    return {"vddh": np.full_like(TIME, VDDH), "vdd": np.full_like(TIME, 1.2),
            "xadc.xnet.trkh": track, "xadc.xnet.hi6h": high, "xadc.xnet.lo6h": low}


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
        junction_rows, junction_worst = stress_post.junction_bias(
            [{"name": "x", "oxide": oxide, "kind": "n", "d": "0", "g": "0", "s": "0", "b": "0"} for oxide in ("lv", "hv")],
            waves)
        self.assertIn("overshoot_v = 0.0000", stress_post.report(rows, worst, {"samples": 2, "span_ns": 100},
                                                                 junction_rows, junction_worst))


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

    def test_listing_without_thin_oxide(self):
        devices = [("xadc.xnet.xsw0.xmipp", "p", "xadc.xnet.bp0", "xadc.xnet.xsw0.sp", "vinp", "vddh")]
        self.assert_fails("holds no sg13_lv device", listing_text=listing(devices, thin=()))

    def test_truncated_instance(self):
        self.assert_fails("unreadable MOS instance", listing_text="  5 : n.xadc.x1.nsg13_lv_nmos a b\n")

    def test_garbled_thin_oxide_instance(self):
        self.assert_fails("unreadable sg13_lv instance",
                          listing_text="  5 : n.xadc.x1.nsg13_lv_pmos a b c d garbage\n")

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
        devices = [{"name": "x", "oxide": "hv", "kind": "n", "d": "d1", "g": "g1", "s": "0", "b": "0"},
                   {"name": "y", "oxide": "hv", "kind": "p", "d": "d1", "g": "g2", "s": "vddh", "b": "vddh"},
                   {"name": "z", "oxide": "lv", "kind": "p", "d": "d2", "g": "g1", "s": "vdd", "b": "nwell"}]
        text = stress_post.saves_text(devices)
        saved = re.findall(r"v\(([^)]+)\)", text)
        self.assertEqual(saved, ["d1", "d2", "g1", "g2", "nwell", "vdd", "vddh"])
        self.assertIn("make stress-saves", text)
        self.assertIn("(1 sg13_lv, 2 sg13_hv)", text)

    def test_both_oxides_of_the_macro_only(self):
        devices = [("xadc.xnet.xsw0.xmipp", "p", "xadc.xnet.bp0", "xadc.xnet.xsw0.sp", "vinp", "vddh")]
        thin = [("xadc.xcmp.xml8", "n", "xadc.xcmp.q", "xadc.xcmp.qb", "0", "0", "lv")]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, stress_post.LISTING)
            path.write_text(listing(devices, thin))
            read = stress_post.read_devices(path)
        self.assertEqual([(device["name"], device["oxide"], device["kind"]) for device in read],
                         [("xadc.xcmp.xml8", "lv", "n"), ("xadc.xnet.xsw0.xmipp", "hv", "p")])
        saved = re.findall(r"v\(([^)]+)\)", stress_post.saves_text(read))
        self.assertIn("xadc.xcmp.q", saved)
        self.assertIn("xadc.xnet.bp0", saved)
        self.assertNotIn("clk_src", saved)


def at(instant):
    return np.isclose(TIME, instant, rtol=0, atol=1e-12)


class JunctionBias(unittest.TestCase):
    def test_known_answer(self):
        """The latch's NMOS drain dips 0.3 V below ground at 40 ns, a PMOS source rises 0.2 V above VDDH at 60 ns."""
        devices = [("xadc.xnet.xsw0.xmqp", "p", "xadc.xnet.xsw0.dq", "xadc.xnet.xsw0.gq", "xadc.xnet.xsw0.sq", "vddh")]
        thin = [TAIL, ("xadc.xcmp.xml8", "n", "xadc.xcmp.q", "xadc.xcmp.qb", "0", "0", "lv")]
        waves = {"time": TIME, **control_waves(),
                 "xadc.xnet.xsw0.dq": np.full_like(TIME, 1.0), "xadc.xnet.xsw0.gq": np.full_like(TIME, VDDH),
                 "xadc.xnet.xsw0.sq": np.where(at(60e-9), VDDH + 0.2, VDDH - 0.5),
                 "xadc.xcmp.q": np.where(at(40e-9), -0.3, 0.6), "xadc.xcmp.qb": np.full_like(TIME, 0.6)}
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, stress_post.LISTING).write_text(listing(devices, thin))
            write_raw(Path(folder, stress_post.RAW), waves)
            done, figures = run_post(folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["junction_forward_v"], 0.3, places=4)
        self.assertAlmostEqual(figures["junction_forward_lv_v"], 0.3, places=4)
        self.assertAlmostEqual(figures["junction_forward_hv_v"], 0.2, places=4)
        self.assertIn("largest junction forward bias: 0.3000 V at xadc.xcmp.xml8, drain-bulk, 40.000 ns, "
                      "sg13_lv nmos", done.stdout)
        self.assertIn("largest junction forward bias, sg13_hv: 0.2000 V at xadc.xnet.xsw0.xmqp, source-bulk, "
                      "60.000 ns, sg13_hv pmos", done.stdout)
        # the gate figures stay with the sg13_hv devices
        self.assertAlmostEqual(figures["gate_max_v"], VDDH - 1.0, places=4)

    def devices_and_waves(self):
        # xa, thin NMOS: source 0.25 V below its bulk at 10 ns, drain 0.1 V below at 20 ns.
        # xb, thick PMOS: drain 0.35 V above its well at 70 ns, source on the well.
        # xc, thick NMOS in an isolated well on node w: drain 0.15 V below the well at 30 ns.
        # xd, thick PMOS whose drain sits 0.4 V below its well: reverse, so it must not count.
        devices = [{"name": "xa", "oxide": "lv", "kind": "n", "d": "da", "g": "vdd", "s": "sa", "b": "0"},
                   {"name": "xb", "oxide": "hv", "kind": "p", "d": "db", "g": "0", "s": "vddh", "b": "vddh"},
                   {"name": "xc", "oxide": "hv", "kind": "n", "d": "dc", "g": "0", "s": "w", "b": "w"},
                   {"name": "xd", "oxide": "hv", "kind": "p", "d": "dd", "g": "0", "s": "vddh", "b": "vddh"}]
        waves = {"time": TIME, "vdd": np.full_like(TIME, 1.2), "vddh": np.full_like(TIME, VDDH),
                 "sa": np.where(at(10e-9), -0.25, 0.0), "da": np.where(at(20e-9), -0.1, 0.5),
                 "db": np.where(at(70e-9), VDDH + 0.35, 1.0),
                 "w": np.full_like(TIME, 0.6), "dc": np.where(at(30e-9), 0.45, 1.0),
                 "dd": np.full_like(TIME, VDDH - 0.4)}
        return devices, waves

    def check(self, devices, waves):
        rows, worst = stress_post.junction_bias(devices, waves)
        by_name = {row["name"]: row for row in rows}
        self.assertAlmostEqual(by_name["xa"]["forward"], 0.25)
        self.assertEqual(by_name["xa"]["junction"], "source-bulk")
        self.assertAlmostEqual(by_name["xa"]["ns"], 10.0, places=6)
        self.assertAlmostEqual(by_name["xc"]["forward"], 0.15)
        self.assertEqual(by_name["xc"]["junction"], "drain-bulk")
        self.assertAlmostEqual(by_name["xd"]["forward"], 0.0)
        self.assertEqual(by_name["xd"]["junction"], "source-bulk")
        self.assertEqual(worst["all"]["name"], "xb")
        self.assertAlmostEqual(worst["all"]["forward"], 0.35)
        self.assertEqual(worst["all"]["junction"], "drain-bulk")
        self.assertAlmostEqual(worst["all"]["ns"], 70.0, places=6)
        self.assertEqual(worst["hv"]["name"], "xb")
        self.assertEqual(worst["lv"]["name"], "xa")

    def test_both_orders(self):
        devices, waves = self.devices_and_waves()
        self.check(devices, waves)
        self.check(devices[::-1], waves)
        swapped = [dict(device, d=device["s"], s=device["d"]) for device in devices]
        rows, worst = stress_post.junction_bias(swapped, waves)
        self.assertEqual({row["name"]: row["junction"] for row in rows if row["name"] in ("xa", "xb")},
                         {"xa": "drain-bulk", "xb": "source-bulk"})
        self.assertAlmostEqual(worst["all"]["forward"], 0.35)

    def test_reverse_bias_only_is_zero(self):
        """Every junction reverse-biased by at least 0.2 V: the rows hold the signed bias, the figures 0."""
        devices = [("xadc.xnet.xsw0.xmqp", "p", "xadc.xnet.xsw0.dq", "xadc.xnet.xsw0.gq", "xadc.xnet.xsw0.sq", "vddh")]
        thin = [("xadc.xcmp.xml8", "n", "xadc.xcmp.q", "xadc.xcmp.qb", "xadc.xcmp.s", "0", "lv")]
        waves = {"time": TIME, **control_waves(),
                 "xadc.xnet.xsw0.dq": np.full_like(TIME, VDDH - 0.2), "xadc.xnet.xsw0.gq": np.full_like(TIME, 0.0),
                 "xadc.xnet.xsw0.sq": np.full_like(TIME, VDDH - 0.3),
                 "xadc.xcmp.q": np.full_like(TIME, 0.6), "xadc.xcmp.qb": np.full_like(TIME, 0.6),
                 "xadc.xcmp.s": np.full_like(TIME, 0.25)}
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, stress_post.LISTING).write_text(listing(devices, thin))
            write_raw(Path(folder, stress_post.RAW), waves)
            done, figures = run_post(folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(figures["junction_forward_v"], 0)
        self.assertEqual(figures["junction_forward_lv_v"], 0)
        self.assertEqual(figures["junction_forward_hv_v"], 0)
        self.assertIn("largest junction forward bias: -0.2000 V at xadc.xnet.xsw0.xmqp, drain-bulk", done.stdout)
        self.assertIn("largest junction forward bias, sg13_lv: -0.2500 V at xadc.xcmp.xml8, source-bulk", done.stdout)

    def test_unsaved_thin_oxide_terminal(self):
        devices = [("xadc.xnet.xsw0.xmipp", "p", "xadc.xnet.bp0", "xadc.xnet.xsw0.sp", "vinp", "vddh")]
        thin = [("xadc.xcmp.xml8", "n", "xadc.xcmp.q", "vdd", "0", "0", "lv")]
        waves = {"time": TIME, **control_waves(), "xadc.xnet.bp0": np.full_like(TIME, 0.4),
                 "xadc.xnet.xsw0.sp": np.zeros_like(TIME), "vinp": np.full_like(TIME, 0.4)}
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, stress_post.LISTING).write_text(listing(devices, thin))
            write_raw(Path(folder, stress_post.RAW), waves)
            done, figures = run_post(folder)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(figures, {})
        self.assertIn("node xadc.xcmp.q was not saved", done.stderr)


if __name__ == "__main__":
    unittest.main()
