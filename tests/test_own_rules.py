"""Known-answer tests of the own latch-up and wide-metal rules (rules/latchup_wide_metal.drc)."""

import random
import re
import shutil
import subprocess
import sys
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import own_rules  # noqa: E402

MAKE_CASES = ROOT / "tests" / "cases" / "own_rules" / "make_cases.py"
WORK = ROOT / "build" / "own_rules"
CASES = WORK / "cases" / "cases.gds"

CATEGORIES = own_rules.CATEGORIES
AREAS = re.compile(r"\((\d+) N\+ areas outside a well checked\)")
SHAPES = re.compile(r"\((\d+) wide shapes checked\)")

# Markers of each case in all_cases; a category left out expects none
MARKERS = {
    "m1_at_limit": {},
    "m1_short": {"M1.wide": 1},
    "m1_width_exact": {},
    "m1_width_over": {"M1.wide": 1},
    "m1_run_exact": {},
    "m1_run_over": {"M1.wide": 1},
    "m1_narrow_pair": {},
    "m1_wide_pair": {"M1.wide": 1},
    "m1_over_metal2": {},
    "m1_wide_head": {},
    "m1_notch_narrow": {},
    "m1_notch_wide": {"M1.wide": 1},
    "m1_wide10_at_limit": {},
    "m1_wide10_short": {"M1.wide10": 1},
    "m1_wide10_width_exact": {},
    "m1_wide10_width_over": {"M1.wide10": 1},
    "m1_wide10_run_exact": {},
    "m1_wide10_run_over": {"M1.wide10": 1},
    "mx_at_limit": {},
    "mx_short": {"Mx.wide": 4},
    "mx_width_exact": {},
    "mx_width_over": {"Mx.wide": 1},
    "mx_run_exact": {},
    "mx_run_over": {"Mx.wide": 1},
    "mx_narrow_pair": {},
    "mx_wide10_at_limit": {},
    "mx_wide10_short": {"Mx.wide10": 1},
    "mx_wide10_width_exact": {},
    "mx_wide10_run_exact": {},
    "mx_wide10_run_over": {"Mx.wide10": 1},
    "tm2_at_limit": {},
    "tm2_short": {"TM2.wide": 1},
    "tm2_width_exact": {},
    "tm2_width_over": {"TM2.wide": 1},
    "tm2_run_exact": {},
    "tm2_run_over": {"TM2.wide": 1},
    "lu_at_limit": {},
    "lu_far": {"LU.b": 1},
    "lu_diagonal_near": {},
    "lu_diagonal_far": {"LU.b": 1},
    "lu_strip": {"LU.b": 2},
    "lu_in_nwell": {},
    "lu_in_pwell_block": {},
    "lu_tie_without_contact": {"LU.b": 1},
    "lu_tie_in_nwell": {"LU.b": 1},
    "lu_isolated_untied": {"LU.b": 1},
    "lu_isolated_tied": {},
    "lu_beside_isolated": {"LU.b": 1},
}

# N+ areas outside a well in all_cases, one in each latch-up case but lu_in_nwell and
# lu_in_pwell_block
ALL_CASES_AREAS = 10

COUNTED = {"LU.b": 3, "M1.wide": 2, "M1.wide10": 1, "Mx.wide": 4, "Mx.wide10": 2, "TM2.wide": 1}
MIM_ONLY = {"LU.b": 0, "M1.wide": 0, "M1.wide10": 0, "Mx.wide": 4, "Mx.wide10": 0, "TM2.wide": 0}


def run_rules(gds, top_cell, name):
    report = WORK / f"{name}.lyrdb"
    return own_rules.run_rules(gds, top_cell, report), report


def read_report(path):
    """Each category's description and its markers' bounding boxes."""
    descriptions, markers = own_rules.read_report(path)
    boxes = {name: [db.DBox(min(numbers[0::2]), min(numbers[1::2]), max(numbers[0::2]), max(numbers[1::2]))
                    for _, numbers in found] for name, found in markers.items()}
    return descriptions, boxes


def checked(description, pattern):
    match = pattern.search(description or "")
    if not match:
        raise ValueError(f"no count in the description {description!r}")
    return int(match[1])


class OwnRules(unittest.TestCase):

    maxDiff = None

    @classmethod
    def setUpClass(cls):
        shutil.rmtree(WORK, ignore_errors=True)
        subprocess.run([sys.executable, str(MAKE_CASES), str(CASES.parent)], check=True, timeout=120)

        garbage = WORK / "garbage.gds"
        garbage.write_bytes(random.Random(7).randbytes(8192))
        truncated = WORK / "truncated.gds"
        data = CASES.read_bytes()
        truncated.write_bytes(data[:len(data) // 2])

        runs = {
            "all_cases": (CASES, "all_cases"),
            "counted": (CASES, "counted"),
            "mim_only": (CASES, "mim_only"),
            "missing": (WORK / "missing.gds", "all_cases"),
            "garbage": (garbage, "all_cases"),
            "truncated": (truncated, "all_cases"),
            "no_top_cell": (CASES, "nocell"),
        }
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = {name: pool.submit(run_rules, gds, top, name) for name, (gds, top) in runs.items()}
            cls.runs = {name: future.result() for name, future in futures.items()}

    def report(self, name):
        done, report = self.runs[name]
        self.assertEqual(done.returncode, 0, done.stderr)
        descriptions, markers = read_report(report)
        for category in CATEGORIES:
            self.assertIn(category, descriptions, f"{name}: category {category} is missing from the report")
        self.assertEqual(set(descriptions), set(CATEGORIES), f"{name}: unexpected categories")
        return descriptions, markers

    def counts(self, descriptions):
        counts = {"LU.b": checked(descriptions["LU.b"], AREAS)}
        for category in CATEGORIES[1:]:
            counts[category] = checked(descriptions[category], SHAPES)
        return counts

    def test_cases_are_all_expected(self):
        layout = db.Layout()
        layout.read(str(CASES))
        placed = {instance.cell.name for instance in layout.cell("all_cases").each_inst()}
        self.assertEqual(placed, set(MARKERS))

    def test_markers_of_each_case(self):
        descriptions, markers = self.report("all_cases")
        layout = db.Layout()
        layout.read(str(CASES))
        regions = {instance.cell.name: instance.dbbox().enlarged(25, 25)
                   for instance in layout.cell("all_cases").each_inst()}

        found = {name: {category: 0 for category in CATEGORIES} for name in regions}
        for category, boxes in markers.items():
            for box in boxes:
                owners = [name for name, region in regions.items() if region.contains(box.p1)
                          and region.contains(box.p2)]
                self.assertEqual(len(owners), 1, f"{category} marker at {box} belongs to no single case")
                found[owners[0]][category] += 1

        for name, expected in MARKERS.items():
            with self.subTest(case=name):
                wanted = {category: expected.get(category, 0) for category in CATEGORIES}
                self.assertEqual(found[name], wanted)

    def test_areas_of_all_cases(self):
        descriptions, _ = self.report("all_cases")
        self.assertEqual(checked(descriptions["LU.b"], AREAS), ALL_CASES_AREAS)
        for category in CATEGORIES[1:]:
            self.assertGreater(checked(descriptions[category], SHAPES), 0, category)

    def test_counted(self):
        descriptions, markers = self.report("counted")
        self.assertEqual(self.counts(descriptions), COUNTED)
        self.assertEqual({category: len(boxes) for category, boxes in markers.items()},
                         dict.fromkeys(CATEGORIES, 0))

    def test_no_front_end(self):
        descriptions, markers = self.report("mim_only")
        self.assertEqual(self.counts(descriptions), MIM_ONLY)
        self.assertIn("(0 N+ areas outside a well checked)", descriptions["LU.b"])
        self.assertEqual({category: len(boxes) for category, boxes in markers.items()},
                         dict.fromkeys(CATEGORIES, 0))

    def assert_fails(self, name):
        done, report = self.runs[name]
        self.assertNotEqual(done.returncode, 0, f"{name}: klayout passed\n{done.stdout}")
        self.assertIn("ERROR", done.stderr)
        self.assertFalse(report.exists(), f"{name}: a report was written")

    def test_missing_gds(self):
        self.assert_fails("missing")

    def test_garbage_gds(self):
        self.assert_fails("garbage")

    def test_truncated_gds(self):
        self.assert_fails("truncated")

    def test_absent_top_cell(self):
        self.assert_fails("no_top_cell")


if __name__ == "__main__":
    unittest.main()
