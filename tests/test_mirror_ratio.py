# ----------------------------------------------------------------------------
# test_mirror_ratio.py : mirror ratio judgement on written tables
# ----------------------------------------------------------------------------

import importlib.util
import os
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(ROOT, "checks", "mirror_ratio.py")
CASES = os.path.join(ROOT, "tests", "cases", "mirror")

MIRROR_1X2 = "nfet_mirror_w1000_l1000_r1x2"
MIRROR_1X4 = "nfet_mirror_w1000_l1000_r1x4"

specification = importlib.util.spec_from_file_location("mirror_ratio", CHECK)
mirror_ratio = importlib.util.module_from_spec(specification)
specification.loader.exec_module(mirror_ratio)


def case(name):
    return os.path.join(CASES, name)


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

class MirrorRatioTest(unittest.TestCase):

    def judged(self, cell, name):
        sweep, _ = mirror_ratio.read_table(case(name))
        return mirror_ratio.judge(cell, mirror_ratio.ratio_of(cell), sweep)

    def assert_pass(self, cell, name):
        failures, _ = self.judged(cell, name)
        self.assertEqual(failures, [])

    def assert_fail(self, cell, name, reason):
        failures, _ = self.judged(cell, name)
        self.assertEqual(len(failures), 1, failures)
        self.assertIn(reason, failures[0])

    def assert_fatal(self, reason, function, *arguments):
        with self.assertRaises(mirror_ratio.Fatal) as caught:
            function(*arguments)
        self.assertIn(reason, str(caught.exception))

    # ratio limit

    def test_exact_ratio_passes(self):
        failures, rows = self.judged(MIRROR_1X2, "exact.txt")
        self.assertEqual(failures, [])
        self.assertEqual([round(ratio, 9) for _, ratio, _ in rows], [2.0] * 5)

    def test_just_inside_limit_passes(self):
        cases = ((MIRROR_1X2, "inside_high.txt"), (MIRROR_1X2, "inside_low.txt"),
                 (MIRROR_1X4, "inside_high_r1x4.txt"))
        for cell, name in cases:
            with self.subTest(case=name):
                self.assert_pass(cell, name)

    def test_just_past_limit_fails(self):
        cases = (
            (MIRROR_1X2, "past_high.txt", "%s at 1.00 uA: ratio 2.0402, error +2.01 %%"),
            (MIRROR_1X2, "past_low.txt", "%s at 2.00 uA: ratio 1.9598, error -2.01 %%"),
            (MIRROR_1X4, "past_low_r1x4.txt", "%s at 0.25 uA: ratio 3.9196, error -2.01 %%"),
        )
        for cell, name, reason in cases:
            with self.subTest(case=name):
                self.assert_fail(cell, name, reason % cell)

    def test_ratio_taken_from_cell_name(self):
        # The 1:2 table read as a 1:4 cell is half the ratio at every point.
        failures, _ = self.judged(MIRROR_1X4, "exact.txt")
        self.assertEqual(len(failures), 5, failures)
        self.assertIn("%s at 0.25 uA: ratio 2.0000, error -50.00 %%" % MIRROR_1X4, failures[0])

    # worst point

    def test_worst_point_picked(self):
        cases = (("worst_first.txt", 0.25e-6, -0.015), ("worst_last.txt", 4e-6, -0.015))
        for name, current, error in cases:
            with self.subTest(case=name):
                failures, rows = self.judged(MIRROR_1X2, name)
                self.assertEqual(failures, [])
                point, _, worst = mirror_ratio.worst_of(rows)
                self.assertAlmostEqual(point.iin, current, delta=1e-12)
                self.assertAlmostEqual(worst, error, places=9)

    # gate voltage guard

    def test_gate_voltage_out_of_range_fails(self):
        self.assert_fail(MIRROR_1X2, "gate_high.txt",
                         "%s at 1.00 uA: V(IN) 0.950 V lies outside 0.4 to 0.9 V" % MIRROR_1X2)

    # unusable tables

    def test_missing_table_fails(self):
        self.assert_fatal("no such table", mirror_ratio.read_table, case("absent.txt"))

    def test_empty_table_fails(self):
        self.assert_fatal("holds no points", mirror_ratio.read_table, case("empty.txt"))

    def test_garbled_lines_fail(self):
        cases = (("garbled.txt", 10), ("unknown_point.txt", 10), ("short_line.txt", 11),
                 ("not_a_number.txt", 11))
        for name, line in cases:
            with self.subTest(case=name):
                self.assert_fatal("line %d is garbled" % line, mirror_ratio.read_table, case(name))

    def test_missing_point_fails(self):
        self.assert_fatal("0 sweep points at 4e-06, not one",
                          mirror_ratio.read_table, case("point_missing.txt"))

    # cell names and inputs

    def test_cell_ratio_read(self):
        self.assertEqual(mirror_ratio.ratio_of(MIRROR_1X2), 2)
        self.assertEqual(mirror_ratio.ratio_of("nfet_mirror_w1000_l1000_r1x16"), 16)

    def test_cell_without_ratio_fails(self):
        for cell in ("nfet_mirror_w1000_l1000", "nfet_w1000_l500_nf2",
                     "nfet_mirror_w1000_l1000_r1x0", "nfet_mirror_w1000_l1000_r2x4",
                     "nfet_mirror_w1000_l1000_r1x2_extra"):
            with self.subTest(cell=cell):
                self.assert_fatal("%s names no mirror ratio" % cell, mirror_ratio.ratio_of, cell)

    def test_missing_netlist_fails(self):
        self.assert_fatal("no such netlist", mirror_ratio.netlist_of, CASES, MIRROR_1X4)

    def test_swapped_ports_fail(self):
        self.assert_fatal("ports of %s are OUT1 IN S B, not IN OUT1 S B" % MIRROR_1X2,
                          mirror_ratio.netlist_of, case("swapped"), MIRROR_1X2)

    def test_kit_file_fails(self):
        self.assert_fatal("no such kit file", mirror_ratio.kit_of, case("absent.spice"))
        self.assert_fatal("names no kit library that exists",
                          mirror_ratio.kit_of, case("kit_absent.spice"))


if __name__ == "__main__":
    unittest.main()
