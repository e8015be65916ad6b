# ----------------------------------------------------------------------------
# test_datasheet_figures.py : datasheet figure check on edited cases
# ----------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import built_cells

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(ROOT, "checks", "datasheet_figures.py")
CASE = os.path.join(ROOT, "tests", "cases", "datasheet")

NFET = "nfet_w1000_l500_nf2"
RING = "ptap_ring_w1000_h1000_r290"
UNRUN = "nfet_w420_l150_nf1"
DOC = "primitives.rst"
REPORT = os.path.join("runs", "case", "report.json")

NFET_ROW = ("   * - nfet_w1000_l500_nf2\n     - 3.855 x 3.800\n     - 14.649\n     - 1.703\n"
            "     - drc, lvs, pex, lef pass\n")
UNRUN_ROW = ("   * - %s\n     - 2.715 x 3.220\n     - %s\n     - 0.758\n"
             "     - drc, lvs, pex, lef pass\n")


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

class DatasheetFiguresTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.built = built_cells.build("datasheet_figures_", [NFET, RING, UNRUN])

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.built)

    def setUp(self):
        work = tempfile.mkdtemp(prefix="datasheet_figures_case_")
        self.addCleanup(shutil.rmtree, work)
        self.root = os.path.join(work, "case")
        self.lef = os.path.join(self.built, "lef")
        shutil.copytree(CASE, self.root)

    # helpers

    def edit(self, name, old, new):
        path = os.path.join(self.root, name)
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
        self.assertEqual(text.count(old), 1, "%r is not once in %s" % (old, name))
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text.replace(old, new))

    def add_to_run(self, cell, area, wiring):
        path = os.path.join(self.root, REPORT)
        with open(path, encoding="utf-8") as handle:
            report = json.load(handle)
        report["figures"]["%s.area_um2" % cell] = area
        report["figures"]["%s.wiring_fF" % cell] = wiring
        for check in ("drc", "lvs", "pex"):
            report["checks"][check]["items"].append({"name": cell, "status": "pass", "text": ""})
        for part in ("cover", "pins", "size"):
            report["checks"]["lef"]["items"].append(
                {"name": "%s/%s" % (cell, part), "status": "pass", "text": ""})
        with open(path, "w", encoding="utf-8") as handle:
            json.dump(report, handle, indent=2)

    def run_check(self):
        return subprocess.run([sys.executable, CHECK, os.path.join(self.root, DOC),
                               "--root", self.root, "--lef", self.lef],
                              cwd=ROOT, capture_output=True, text=True)

    def assert_pass(self):
        result = self.run_check()
        output = result.stdout + result.stderr
        self.assertEqual(result.returncode, 0, output)
        self.assertEqual(result.stdout.splitlines()[-1], "datasheet_figures: PASS", output)

    def assert_fail(self, reason):
        result = self.run_check()
        output = result.stdout + result.stderr
        self.assertEqual(result.returncode, 1, output)
        self.assertEqual(result.stdout.splitlines()[-1], "datasheet_figures: FAIL", output)
        self.assertIn(reason, result.stdout, output)

    # figures

    def test_case_passes(self):
        self.assert_pass()

    def test_area_one_digit_off_fails(self):
        for printed in ("14.650", "14.648"):
            with self.subTest(printed=printed):
                self.setUp()
                self.edit(DOC, "     - 14.649\n", "     - %s\n" % printed)
                self.assert_fail("%s.area_um2 %s, run 14.649" % (NFET, printed))

    def test_wiring_one_digit_off_fails(self):
        for printed in ("1.704", "1.702"):
            with self.subTest(printed=printed):
                self.setUp()
                self.edit(DOC, "     - 1.703\n", "     - %s\n" % printed)
                self.assert_fail("%s.wiring_fF %s, run 1.703" % (NFET, printed))

    def test_run_value_rounds_the_other_way_fails(self):
        for recorded, rounded in (("3.3496", "3.350"), ("3.3484", "3.348")):
            with self.subTest(recorded=recorded):
                self.setUp()
                self.edit(REPORT, ": 3.3489,", ": %s," % recorded)
                self.assert_fail("%s.area_um2 3.349, run %s" % (RING, rounded))

    def test_outline_one_digit_off_fails(self):
        for printed in ("3.856 x 3.800", "3.855 x 3.799"):
            with self.subTest(printed=printed):
                self.setUp()
                self.edit(DOC, "3.855 x 3.800", printed)
                self.assert_fail("%s outline %s, LEF 3.855 x 3.800" % (NFET, printed))

    def test_signoff_column_differs_fails(self):
        edits = (
            ("drc, pex, lef pass, lvs open", "drc, lvs, pex, lef pass"),
            ("drc, lvs, pex, lef pass", "drc, pex, lef pass, lvs open"),
            ("drc, pex, lef pass, lvs open", "drc, pex, lef pass"),
        )
        for old, new in edits:
            with self.subTest(new=new):
                self.setUp()
                self.edit(DOC, old, new)
                self.assert_fail("sign-off %s, run" % new)

    def test_lvs_fail_without_pending_row_fails(self):
        self.edit(REPORT, '"pending": "tool: lvs', '"note": "tool: lvs')
        self.assert_fail("%s sign-off drc, pex, lef pass, lvs open, run drc pass, lef pass, "
                         "lvs fail, pex pass" % RING)

    def test_figure_at_the_run_precision_passes(self):
        self.add_to_run(UNRUN, 8.7423, 0.75787)
        self.edit(DOC, NFET_ROW, NFET_ROW + UNRUN_ROW % (UNRUN, "8.742"))
        self.assert_pass()

    def test_figure_with_fewer_digits_fails(self):
        for printed in ("8.74", "8.7", "9"):
            with self.subTest(printed=printed):
                self.setUp()
                self.add_to_run(UNRUN, 8.7423, 0.75787)
                self.edit(DOC, NFET_ROW, NFET_ROW + UNRUN_ROW % (UNRUN, printed))
                self.assert_fail("%s.area_um2 printed as %s, where figures are given to 3 decimals "
                                 "(8.742)" % (UNRUN, printed))

    def test_figure_with_more_digits_fails(self):
        self.edit(DOC, "     - 14.649\n", "     - 14.6490\n")
        self.assert_fail("%s.area_um2 printed as 14.6490" % NFET)

    def test_wiring_and_outline_with_fewer_digits_fail(self):
        edits = (
            ("     - 1.703\n", "     - 1.70\n", "%s.wiring_fF printed as 1.70" % NFET),
            ("     - 0.000\n", "     - 0\n", "%s.wiring_fF printed as 0," % RING),
            ("3.855 x 3.800", "3.855 x 3.8", "%s outline height printed as 3.8," % NFET),
            ("3.855 x 3.800", "3.86 x 3.800", "%s outline width printed as 3.86," % NFET),
        )
        for old, new, reason in edits:
            with self.subTest(new=new):
                self.setUp()
                self.edit(DOC, old, new)
                self.assert_fail(reason)

    # every cell of the run exactly once

    def test_row_missing_fails(self):
        self.edit(DOC, NFET_ROW, "")
        self.assert_fail("%s of runs/case is not in the table" % NFET)

    def test_row_repeated_fails(self):
        self.edit(DOC, NFET_ROW, NFET_ROW + NFET_ROW)
        self.assert_fail("%s is in the table 2 times" % NFET)

    def test_row_repeated_apart_fails(self):
        self.edit(DOC, "drc, pex, lef pass, lvs open\n", "drc, pex, lef pass, lvs open\n" + NFET_ROW)
        self.assert_fail("%s is in the table 2 times" % NFET)

    def test_run_without_cells_fails(self):
        path = os.path.join(self.root, REPORT)
        with open(path, encoding="utf-8") as handle:
            report = json.load(handle)
        report["figures"] = {}
        for check in report["checks"].values():
            check["items"] = []
        with open(path, "w", encoding="utf-8") as handle:
            json.dump(report, handle)
        self.assert_fail("runs/case holds no cell")

    # missing and unusable input

    def test_garbled_doc_fails(self):
        path = os.path.join(self.root, DOC)
        with open(path, "rb") as handle:
            data = handle.read()
        with open(path, "wb") as handle:
            handle.write(data.replace(b"14.649", b"14.\xff49"))
        self.assert_fail("cannot read %s" % path)

    def test_garbled_figure_in_run_fails(self):
        self.edit(REPORT, '"nfet_w1000_l500_nf2.area_um2": 14.649,', '"nfet_w1000_l500_nf2.area_um2": "14.649 um2",')
        self.assert_fail("cannot read")

    def test_cell_missing_from_run_fails(self):
        self.edit(DOC, "drc, pex, lef pass, lvs open\n", "drc, pex, lef pass, lvs open\n"
                  "   * - %s\n     - 2.715 x 3.220\n     - 8.742\n     - 0.758\n"
                  "     - drc, lvs, pex, lef pass\n" % UNRUN)
        self.assert_fail("%s.area_um2 is not in the run" % UNRUN)
        self.assert_fail("%s has no sign-off items in the run" % UNRUN)

    def test_figure_missing_from_run_fails(self):
        self.edit(REPORT, '    "nfet_w1000_l500_nf2.area_um2": 14.649,\n', "")
        self.assert_fail("%s.area_um2 is not in the run" % NFET)

    def test_missing_lef_fails(self):
        self.lef = os.path.join(self.root, "lef")
        shutil.copytree(os.path.join(self.built, "lef"), self.lef)
        os.remove(os.path.join(self.lef, RING + ".lef"))
        self.assert_fail("no such file")

    def test_garbled_report_fails(self):
        path = os.path.join(self.root, REPORT)
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text[:len(text) // 2])
        self.assert_fail("cannot read")

    def test_report_without_checks_fails(self):
        self.edit(REPORT, '"checks"', '"check"')
        self.assert_fail("cannot read")

    def test_missing_report_fails(self):
        os.remove(os.path.join(self.root, REPORT))
        self.assert_fail("no such file")

    def test_missing_run_folder_fails(self):
        self.edit(DOC, "recorded in runs/case.", "recorded in runs/absent.")
        self.assert_fail("no run folder runs/absent")

    def test_doc_without_run_fails(self):
        self.edit(DOC, "recorded in runs/case.", "recorded in the sign-off.")
        self.assert_fail("names 0 runs")

    def test_doc_with_two_runs_fails(self):
        self.edit(DOC, "recorded in runs/case.", "recorded in runs/case and runs/other.")
        self.assert_fail("names 2 runs")

    def test_missing_section_fails(self):
        self.edit(DOC, "4. Size matrix and sign-off", "4. Size matrix")
        self.assert_fail("no section Size matrix and sign-off")

    def test_missing_doc_fails(self):
        os.remove(os.path.join(self.root, DOC))
        self.assert_fail("no such file")

    def test_unparsed_rows_fail(self):
        edits = (
            ("     - 14.649\n", "     - 14.649 um2\n"),
            ("3.855 x 3.800", "3.855 by 3.800"),
            ("drc, lvs, pex, lef pass", "drc, lvs, pex, lef"),
            ("     - 1.703\n", ""),
        )
        for old, new in edits:
            with self.subTest(new=new):
                self.setUp()
                self.edit(DOC, old, new)
                self.assert_fail("unparsed row: %s" % NFET)


if __name__ == "__main__":
    unittest.main()
