# ----------------------------------------------------------------------------
# test_sizing_deck.py : sizing deck driver, logs and comparison
# ----------------------------------------------------------------------------

import importlib.util
import json
import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(ROOT, "checks", "sizing_deck.py")
CASES = os.path.join(ROOT, "tests", "cases", "sizing")

specification = importlib.util.spec_from_file_location("sizing_deck", CHECK)
sizing_deck = importlib.util.module_from_spec(specification)
specification.loader.exec_module(sizing_deck)

TOLERANCES = {
    "sf_id_a": 0.10, "sf_gm_s": 0.10, "sf_gmb_s": 0.10, "sf_cgs_f": 0.10,
    "m7_id_a": 0.10, "m7_gm_s": 0.10, "m7_gmb_s": 0.10, "m7_cgs_f": 0.10,
    "bw_hz": 0.15, "out_uvrms": 0.25,
    "a_dark": 0.15, "a_full": 0.15, "cfd_dark_f": 0.15, "cfd_full_f": 0.15,
    "idd_sigma_a": 0.30,
}


def case(name):
    return os.path.join(CASES, name)


def compared(measured, predicted):
    return sizing_deck.compare(sizing_deck.read_measured(case(measured)),
                               sizing_deck.read_predicted(case(predicted)))


def failures_of(rows):
    return [row for row in rows if sizing_deck.past(row)]


def command(*arguments, environment=None):
    """Exit code and output of the check run as a program."""
    result = subprocess.run([sys.executable, CHECK] + list(arguments), cwd=ROOT, capture_output=True,
                            text=True, env=environment or dict(os.environ, OMP_NUM_THREADS="1"), timeout=600)
    return result.returncode, result.stdout + result.stderr


# ----------------------------------------------------------------------------
# Parameters and corners
# ----------------------------------------------------------------------------

class ParamsTest(unittest.TestCase):

    def assert_fatal(self, reason, function, *arguments):
        with self.assertRaises(sizing_deck.Fatal) as caught:
            function(*arguments)
        self.assertIn(reason, str(caught.exception))

    def test_probe_sizing_read(self):
        params = sizing_deck.read_params(case("params.param"))
        self.assertEqual(sorted(params), sorted(sizing_deck.PARAMETERS))
        self.assertAlmostEqual(params["ibias"], 0.5e-6, delta=1e-15)
        self.assertAlmostEqual(params["cload"], 4e-12, delta=1e-21)
        self.assertAlmostEqual(params["t_reset"], 200e-9, delta=1e-18)
        self.assertEqual(params["rs_nf"], 3)

    def test_committed_start_read(self):
        start = sizing_deck.read_params(os.path.join(ROOT, "tb", "sizing", "start.param"))
        params = sizing_deck.read_params(case("params.param"))
        self.assertEqual(sorted(start), sorted(params))
        for name, value in params.items():
            self.assertTrue(math.isclose(start[name], value, rel_tol=1e-12), name)

    def test_m7_may_be_removed(self):
        self.assertEqual(sizing_deck.read_params(case("params_no_m7.param"))["m7_nf"], 0)

    def test_bad_files_fail(self):
        cases = (("params_absent.param", "no such parameter file"),
                 ("params_missing.param", "lacks t_reset"),
                 ("params_unknown.param", "unknown parameter t_shs"),
                 ("params_twice.param", "vtxh is given twice"),
                 ("params_garbled.param", "is garbled: vtxh 1.4"),
                 ("params_bad_value.param", "is garbled: .param vtxh = 1.3x"),
                 ("params_fractional.param", "sf_nf = 1.5 is not a whole number of fingers"),
                 ("params_narrow.param", "sf_fw = 0.4 um is not a finger width from 0.42"),
                 ("params_negative.param", "ibias = -5e-07 is out of range"))
        for name, reason in cases:
            with self.subTest(case=name):
                self.assert_fatal(reason, sizing_deck.read_params, case(name))

    def test_fingers_at_the_crate_limit(self):
        self.assertEqual(sizing_deck.read_params(case("params_64_fingers.param"))["sf_nf"], 64)
        self.assert_fatal("sf_nf = 65 is not a whole number of fingers from 1 to 64",
                          sizing_deck.read_params, case("params_65_fingers.param"))

    def test_supply_against_corner(self):
        corner = sizing_deck.read_corners()[0]
        sizing_deck.check_against_corner(sizing_deck.read_params(case("params.param")), corner)
        self.assert_fatal("parameter vdd = 1.62 differs from 1.8 at tt_27", sizing_deck.check_against_corner,
                          sizing_deck.read_params(case("params_vdd.param")), corner)

    def test_corners_of_the_specification(self):
        corners = sizing_deck.read_corners()
        self.assertEqual(len(corners), 15)
        self.assertEqual(corners[0], sizing_deck.Corner("tt_27", "tt", 1.8, 27.0, 4e-12))
        picked = sizing_deck.pick_corners(corners, ["ss_85", "tt_27", "ss_85"])
        self.assertEqual([corner.name for corner in picked], ["ss_85", "tt_27"])
        self.assert_fatal("unknown corner tt_100", sizing_deck.pick_corners, corners, ["tt_100"])

    def test_m7_include_follows_fingers(self):
        with_m7 = sizing_deck.corner_text("/kit.lib", "ss", 85, True)
        without = sizing_deck.corner_text("/kit.lib", "ss", 85, False)
        self.assertIn(".include %s" % sizing_deck.M7_NETLIST, with_m7)
        self.assertNotIn(".include", without)
        self.assertIn(".lib /kit.lib ss\n.temp 85\n", without)


# ----------------------------------------------------------------------------
# Deck logs
# ----------------------------------------------------------------------------

class LogTest(unittest.TestCase):

    def assert_fatal(self, reason, function, *arguments):
        with self.assertRaises(sizing_deck.Fatal) as caught:
            function(*arguments)
        self.assertIn(reason, str(caught.exception))

    def test_every_figure_read(self):
        figures = sizing_deck.read_corner_log(case("corner.txt"), 0.05)
        self.assertEqual(list(figures), list(sizing_deck.CORNER_FIGURES))
        self.assertEqual(figures["bw_hz"], 4.01937e6)

    def test_missing_figure_line_fails(self):
        self.assert_fatal("has no line for bw_hz", sizing_deck.read_corner_log, case("corner_no_bw.txt"), 0.05)

    def test_garbled_figure_line_fails(self):
        self.assert_fatal("figure bw_hz is garbled", sizing_deck.read_corner_log,
                          case("corner_garbled.txt"), 0.05)

    def test_figure_printed_twice_fails(self):
        self.assert_fatal("figure bw_hz is printed twice", sizing_deck.read_corner_log,
                          case("corner_twice.txt"), 0.05)

    def test_missing_log_fails(self):
        self.assert_fatal("no such log", sizing_deck.read_corner_log, case("corner_absent.txt"), 0.05)

    def test_hold_current_limit(self):
        sizing_deck.read_corner_log(case("corner_hold_inside.txt"), 0.05)
        self.assert_fatal("hold branch carried 1.001e-12 A during the reset transient, above 1e-12 A",
                          sizing_deck.read_corner_log, case("corner_hold_past.txt"), 0.05)

    def test_hold_level_checked(self):
        self.assert_fatal("fd_dark_v is 1.5937 V, not the 1.5917 V that it is held at",
                          sizing_deck.read_corner_log, case("corner_hold_level.txt"), 0.05)
        self.assert_fatal("fd_start_v is 0.8459 V, not the 0.8559 V that it is held at",
                          sizing_deck.read_corner_log, case("corner.txt"), 0.06)

    def test_mismatch_log(self):
        figures = sizing_deck.read_mismatch_log(case("mismatch.txt"))
        self.assertEqual(figures["idd_sigma_a"], 2.35268e-7)
        self.assert_fatal("99 mismatch samples, not 100", sizing_deck.read_mismatch_log,
                          case("mismatch_short.txt"))


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

class CompareTest(unittest.TestCase):

    def assert_fatal(self, reason, function, *arguments):
        with self.assertRaises(sizing_deck.Fatal) as caught:
            function(*arguments)
        self.assertIn(reason, str(caught.exception))

    def test_tolerances(self):
        self.assertEqual(dict(sizing_deck.TOLERANCES, idd_sigma_a=sizing_deck.SIGMA_TOLERANCE), TOLERANCES)

    def test_exact_prediction_passes(self):
        rows, without_m7 = compared("measured.json", "predicted_exact.json")
        self.assertEqual(len(rows), 2 * 14 + 1)
        self.assertEqual(without_m7, [])
        self.assertTrue(all(row.error == 0 for row in rows))

    def test_each_tolerance(self):
        for figure, tolerance in TOLERANCES.items():
            corner = "tt_27" if figure == "idd_sigma_a" else "ss_85"
            for side, sign in (("high", 1), ("low", -1)):
                with self.subTest(figure=figure, side=side):
                    rows, _ = compared("measured.json", "predicted_%s_inside_%s.json" % (figure, side))
                    self.assertEqual(failures_of(rows), [])

                    rows, _ = compared("measured.json", "predicted_%s_past_%s.json" % (figure, side))
                    failed = failures_of(rows)
                    self.assertEqual([(row.corner, row.figure) for row in failed], [(corner, figure)])
                    self.assertAlmostEqual(failed[0].error, sign * (tolerance + 0.001), places=9)

    def test_worst_of_unequal_errors(self):
        for name, corner in (("predicted_worst_first.json", "tt_27"), ("predicted_worst_last.json", "ss_85")):
            with self.subTest(case=name):
                rows, _ = compared("measured.json", name)
                self.assertEqual(failures_of(rows), [])
                worst = sizing_deck.worst_of(rows)
                self.assertEqual((worst.corner, worst.figure), (corner, "sf_gm_s"))
                self.assertAlmostEqual(worst.error, 0.09, places=9)

    def test_worst_against_its_tolerance(self):
        cases = (("predicted_worst_ratio.json", "ss_85"), ("predicted_worst_ratio_swapped.json", "tt_27"))
        for name, corner in cases:
            with self.subTest(case=name):
                rows, _ = compared("measured.json", name)
                worst = sizing_deck.worst_of(rows)
                self.assertEqual((worst.corner, worst.figure), (corner, "sf_gm_s"))

    def test_m7_removed_in_both(self):
        rows, without_m7 = compared("measured_no_m7.json", "predicted_no_m7.json")
        self.assertEqual(without_m7, ["ss_85"])
        self.assertEqual(len(rows), 14 + 10 + 1)
        self.assertEqual(failures_of(rows), [])

    def test_m7_removed_in_one(self):
        rows, _ = compared("measured_no_m7.json", "predicted_exact.json")
        failed = failures_of(rows)
        self.assertEqual([row.figure for row in failed], list(sizing_deck.M7_FIGURES))
        self.assertEqual(failed[0].error, float("inf"))
        self.assert_fatal("prediction at ss_85 lacks m7_id_a", compared, "measured.json", "predicted_no_m7.json")

    def test_unusable_measurement_fails(self):
        cases = (("measured_absent.json", "no such measured file"),
                 ("measured_garbled.json", "is garbled"),
                 ("measured_nan.json", "NaN is not a number"),
                 ("measured_text_value.json", "figure bw_hz is not a number: '3.29 MHz'"),
                 ("measured_empty.json", "holds no corners"),
                 ("measured_list.json", "holds no corners"))
        for name, reason in cases:
            with self.subTest(case=name):
                self.assert_fatal(reason, sizing_deck.read_measured, case(name))

    def test_incomplete_measurement_fails(self):
        cases = (("measured_no_ss_85.json", "no measurement at ss_85"),
                 ("measured_no_bw.json", "ss_85 lacks bw_hz"),
                 ("measured_no_sigma.json", "no idd_sigma_a at tt_27"))
        for name, reason in cases:
            with self.subTest(case=name):
                self.assert_fatal(reason, compared, name, "predicted_exact.json")

    def test_unusable_prediction_fails(self):
        cases = (("predicted_absent.json", "no such predicted file"),
                 ("predicted_garbled.json", "is garbled"),
                 ("predicted_nan.json", "NaN is not a number"),
                 ("predicted_text_value.json", "figure bw_hz is not a number: '3.29 MHz'"),
                 ("predicted_no_compare_at.json", "keys are corners, idd_sigma_a, not"),
                 ("predicted_extra_key.json", "keys are compare_at, corners, idd_sigma_a, worst"),
                 ("predicted_no_sigma.json", "keys are compare_at, corners, not"),
                 ("predicted_empty_compare_at.json", "compare_at is not a list of corners"),
                 ("predicted_twice_compare_at.json", "compare_at names a corner twice"),
                 ("predicted_unpredicted_corner.json", "no prediction at ff_85"),
                 ("predicted_unknown_figure.json", "unknown figure bw_mhz"))
        for name, reason in cases:
            with self.subTest(case=name):
                self.assert_fatal(reason, sizing_deck.read_predicted, case(name))

    def test_incomplete_prediction_fails(self):
        self.assert_fatal("prediction at ss_85 lacks bw_hz", compared, "measured.json", "predicted_no_bw.json")

    def test_repeated_names_refused(self):
        # Read the plain way, the last copy wins and the case would pass.
        for name in ("measured_twice_corner.json", "measured_twice_figure.json"):
            with self.subTest(case=name):
                with open(case(name), encoding="utf-8") as handle:
                    last_copy = json.load(handle)
                rows, _ = sizing_deck.compare(last_copy, sizing_deck.read_predicted(case("predicted_exact.json")))
                self.assertEqual(failures_of(rows), [])

        cases = (("measured_twice_corner.json", "tt_27 is given twice"),
                 ("measured_twice_figure.json", "sf_id_a is given twice"))
        for name, reason in cases:
            with self.subTest(case=name):
                self.assert_fatal(reason, sizing_deck.read_measured, case(name))
        self.assert_fatal("ss_85 is given twice", sizing_deck.read_predicted, case("predicted_twice_corner.json"))

    def test_zero_in_both_files_is_a_dead_circuit(self):
        for figure in ("a_dark", "sf_id_a", "bw_hz"):
            with self.subTest(figure=figure):
                self.assert_fatal("%s is zero at ss_85 in both files, a dead circuit" % figure, compared,
                                  "measured_dead_%s.json" % figure, "predicted_dead_%s.json" % figure)

                # zero on one side only is a figure past its tolerance
                rows, _ = compared("measured.json", "predicted_dead_%s.json" % figure)
                self.assertEqual([(row.corner, row.figure, row.error) for row in failures_of(rows)],
                                 [("ss_85", figure, -1.0)])


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

class CommandTest(unittest.TestCase):

    def test_compare_verdicts(self):
        code, output = command("compare", "--measured", case("measured.json"),
                               "--predicted", case("predicted_worst_last.json"))
        self.assertEqual(code, 0, output)
        self.assertIn("worst: sf_gm_s at ss_85, error +9.00 % against 10 %", output)
        self.assertIn("sizing_deck compare: PASS, 29 figures at 2 corners", output)

        code, output = command("compare", "--measured", case("measured.json"),
                               "--predicted", case("predicted_bw_hz_past_low.json"))
        self.assertEqual(code, 1, output)
        self.assertIn("sizing_deck compare: FAIL, 1 of 29 figures past tolerance", output)

        code, output = command("compare", "--measured", case("measured_garbled.json"),
                               "--predicted", case("predicted_exact.json"))
        self.assertEqual(code, 1, output)
        self.assertIn("sizing_deck compare: FAIL", output)

        code, output = command("compare", "--measured", case("measured_twice_corner.json"),
                               "--predicted", case("predicted_exact.json"))
        self.assertEqual(code, 1, output)
        self.assertIn("tt_27 is given twice", output)
        self.assertIn("sizing_deck compare: FAIL", output)

    def test_run_refuses_bad_inputs(self):
        with tempfile.TemporaryDirectory() as out:
            cases = ((("--params", case("params_absent.param")), "no such parameter file"),
                     (("--params", case("params.param"), "--corner", "tt_100"), "unknown corner tt_100"),
                     (("--params", case("params_vdd.param")), "parameter vdd = 1.62 differs"))
            for arguments, reason in cases:
                with self.subTest(reason=reason):
                    code, output = command("run", "--out", out, *arguments)
                    self.assertEqual(code, 1, output)
                    self.assertIn(reason, output)
                    self.assertIn("sizing_deck run: FAIL", output)

    def test_run_without_ngspice_fails(self):
        with tempfile.TemporaryDirectory() as out:
            environment = dict(os.environ, PATH=out)
            code, output = command("run", "--out", out, "--params", case("params.param"), "--corner", "tt_27",
                                   environment=environment)
            self.assertEqual(code, 1, output)
            self.assertIn("ngspice is not on PATH", output)

    def test_run_without_kit_fails(self):
        with tempfile.TemporaryDirectory() as out:
            environment = dict(os.environ, PDK_ROOT=os.path.join(out, "absent"))
            code, output = command("run", "--out", out, "--params", case("params.param"), "--corner", "tt_27",
                                   environment=environment)
            self.assertEqual(code, 1, output)
            self.assertIn("no kit library", output)

    def test_run_with_ngspice_error_fails(self):
        with tempfile.TemporaryDirectory() as out:
            code, output = command("run", "--out", out, "--params", case("params_outside_bins.param"),
                                   "--corner", "ss_85")
            self.assertEqual(code, 1, output)
            self.assertIn("ngspice on ss_85 failed (exit 1", output)
            self.assertFalse(os.path.exists(os.path.join(out, "measured.json")))

    def test_run_past_its_time_fails(self):
        with tempfile.TemporaryDirectory() as out:
            stale = os.path.join(out, "measured.json")
            with open(stale, "w", encoding="utf-8") as handle:
                handle.write("{}\n")
            code, output = command("run", "--out", out, "--params", case("params.param"), "--corner", "ss_85",
                                   "--timeout", "0.5")
            self.assertEqual(code, 1, output)
            self.assertIn("ngspice on ss_85 ran past", output)
            self.assertFalse(os.path.exists(stale))


# ----------------------------------------------------------------------------
# The deck itself
# ----------------------------------------------------------------------------

class DeckTest(unittest.TestCase):

    def test_tt_27_without_m7(self):
        # One corner only, for time. It runs the corner deck and the
        # mismatch deck, and the variant without M7.
        with tempfile.TemporaryDirectory() as out:
            code, output = command("run", "--out", out, "--params", case("params_no_m7.param"),
                                   "--corner", "tt_27")
            self.assertEqual(code, 0, output)
            with open(os.path.join(out, "measured.json"), encoding="utf-8") as handle:
                figures = json.load(handle)["tt_27"]
            with open(os.path.join(out, "tt_27", "corner.spice"), encoding="utf-8") as handle:
                self.assertNotIn("m7.spice", handle.read())

        self.assertEqual([figures[name] for name in sizing_deck.M7_FIGURES + ("noise_m7_uvrms",)], [0] * 5)
        self.assertLessEqual(figures["hold_current_a"], 1e-12)
        self.assertTrue(1.4 < figures["fd_reset_v"] < 1.8, figures["fd_reset_v"])
        self.assertTrue(0.5 < figures["pd_barrier_v"] < 1.1, figures["pd_barrier_v"])

        # without M7 the SF carries M6's current alone
        self.assertAlmostEqual(figures["sf_id_a"], figures["m6_id_a"], delta=0.01 * figures["m6_id_a"])
        self.assertAlmostEqual(figures["idd_a"], figures["idd_nominal_a"], delta=1e-3 * figures["idd_a"])
        self.assertTrue(0 < figures["idd_sigma_a"] < 0.1 * figures["idd_a"])
        self.assertTrue(0 < figures["bw_charge_hz"] < figures["bw_hz"])


if __name__ == "__main__":
    unittest.main()
