# ----------------------------------------------------------------------------
# test_sizing_tables.py : worst corners and share lines of the sizing tables
# ----------------------------------------------------------------------------

import importlib.util
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

specification = importlib.util.spec_from_file_location("sizing_tables", os.path.join(ROOT, "doc", "sizing_tables.py"))
sizing_tables = importlib.util.module_from_spec(specification)
specification.loader.exec_module(sizing_tables)

Fatal = sizing_tables.Fatal

# ----------------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------------

SHARE = """m7               m6  share integrate bandwidth conversio output_sw nonlinear supply_cu   bw_noM7  bw_loss  holds
none              1 no prediction: sizing at ff_85: column level: no solution between 0.200 and 1.200 V
lvt 1x1/6         6   0.61     51.05      4.43     27.38      0.58      5.46     10.84      2.08     50.1  yes
largest share holding every row's margin: m7 lvt 1x1/6 with 6 units of M6, share 0.61
"""

ROWS = """row                worst at     figure    limit  margin %
integrated_noise   ss_85        51.050       60      14.9
bandwidth          ss_85         4.426        4      10.6
conversion_gain    ff_m40       27.377       20      36.9
output_swing       sf_85         0.585      0.5      16.9
nonlinearity       ff_85         5.456        2    -172.8
supply_current     ff_m40       10.844       12       9.6
"""


class Worst(unittest.TestCase):

    def test_greatest_in_both_orders(self):
        self.assertEqual(sizing_tables.worst([("tt_27", 1.0), ("ss_85", 2.0)], "max"), ("ss_85", 2.0))
        self.assertEqual(sizing_tables.worst([("ss_85", 2.0), ("tt_27", 1.0)], "max"), ("ss_85", 2.0))

    def test_least_in_both_orders(self):
        self.assertEqual(sizing_tables.worst([("tt_27", 1.0), ("ss_85", 2.0)], "min"), ("tt_27", 1.0))
        self.assertEqual(sizing_tables.worst([("ss_85", 2.0), ("tt_27", 1.0)], "min"), ("tt_27", 1.0))

    def test_nan_or_text_fails(self):
        for bad in (float("nan"), float("inf"), "4.1", None):
            with self.assertRaises(Fatal):
                sizing_tables.worst([("tt_27", 1.0), ("ss_85", bad)], "max")

    def test_no_figures_fail(self):
        with self.assertRaises(Fatal):
            sizing_tables.worst([], "min")


# ----------------------------------------------------------------------------
# Printed tables
# ----------------------------------------------------------------------------

class Printed(unittest.TestCase):

    def test_rows_of_ferry_size(self):
        rows = sizing_tables.predicted_rows(ROWS)
        self.assertEqual(rows["bandwidth"], ("ss_85", 4.426))
        self.assertEqual(rows["supply_current"], ("ff_m40", 10.844))

    def test_a_row_missing_fails(self):
        with self.assertRaises(Fatal):
            sizing_tables.predicted_rows("\n".join(ROWS.splitlines()[:-1]))

    def test_share_lines(self):
        text = sizing_tables.share_figures(SHARE)
        self.assertIn("not predicted: sizing at ff_85", text)
        self.assertIn("     - 0.61", text)
        self.assertIn("     - yes", text)

    def test_garbled_share_line_fails(self):
        garbled = SHARE.replace("2.08     50.1  yes", "2.08  yes")
        with self.assertRaises(Fatal):
            sizing_tables.share_figures(garbled)

    def test_share_without_choice_fails(self):
        with self.assertRaises(Fatal):
            sizing_tables.share_figures("\n".join(SHARE.splitlines()[:-1]))

    def test_deck_supply_adds_three_sigma(self):
        measured = {c: {"out_uvrms": 50.0, "bw_hz": 5e6, "a_dark": 0.75, "cfd_dark_f": 4e-15,
                        "col_dark_v": 1.0, "col_full_v": 0.3, "idd_a": 8e-6, "idd_sigma_a": 0.1e-6}
                    for c in sizing_tables.CORNERS}
        measured["ff_m40"] = dict(measured["tt_27"], idd_a=9e-6)
        corner, value = sizing_tables.deck_rows(measured)["supply_current"]
        self.assertEqual(corner, "ff_m40")
        self.assertAlmostEqual(value, 9.3, places=6)
        # 0.75 q / 4 fF = 30.04 uV/e-
        self.assertAlmostEqual(sizing_tables.deck_rows(measured)["conversion_gain"][1], 30.04, places=2)


if __name__ == "__main__":
    unittest.main()
