# ----------------------------------------------------------------------------
# test_conversion_gain.py : A q/CFD check on written spec folders
# ----------------------------------------------------------------------------

import contextlib
import importlib.util
import io
import os
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(ROOT, "checks", "conversion_gain.py")
CASES = os.path.join(ROOT, "tests", "cases", "conversion_gain")

specification = importlib.util.spec_from_file_location("conversion_gain", CHECK)
conversion_gain = importlib.util.module_from_spec(specification)
specification.loader.exec_module(conversion_gain)

# A q/CFD of every case folder: 0.625 x 1.602176634e-19 C / 5e-15 F
HAND_UV = 0.625 * 32.04353268


def spec(name):
    return os.path.join(CASES, name)


def run_main(name, corner="tt_27"):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        code = conversion_gain.main(["--spec", spec(name), "--corner", corner])
    return code, output.getvalue()


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

class AgreementTest(unittest.TestCase):

    def test_hand_gain(self):
        self.assertAlmostEqual(conversion_gain.hand_gain(0.625, 5.0), 20.027207925, places=9)
        self.assertAlmostEqual(HAND_UV, 20.027207925, places=9)

    def test_pass(self):
        # 20.0272079 uV/e- against a slope of 19.5 uV/e-: +2.70 %. Taking
        # gain_mid = 0.74 for the gain would give 23.7 uV/e-.
        gain, cfd_ff, hand, slope, error = conversion_gain.compare(spec("pass"), "tt_27")
        self.assertEqual((gain, cfd_ff, slope), (0.625, 5.0, 19.5))
        self.assertAlmostEqual(hand, HAND_UV, places=9)
        self.assertAlmostEqual(error, (HAND_UV - 19.5) / 19.5, places=12)
        self.assertAlmostEqual(error, 0.0270363, places=7)

        code, output = run_main("pass")
        self.assertEqual(code, 0, output)
        self.assertIn("A q/CFD                     20.027 uV/e-", output)
        self.assertIn("difference                  +2.7 %", output)
        self.assertEqual(output.splitlines()[-1], "conversion_gain: pass")

    def test_limit(self):
        # 20.0272079 over 17.4301 is 1.149001, over 17.3998 1.151002, over
        # 23.5337 0.851001 and over 23.5892 0.848999.
        cases = (
            ("inside_above", 17.4301, 0.149001, 0, "+14.9 %"),
            ("past_above", 17.3998, 0.151002, 1, "+15.1 %"),
            ("inside_below", 23.5337, -0.148999, 0, "-14.9 %"),
            ("past_below", 23.5892, -0.151001, 1, "-15.1 %"),
        )
        for name, slope, error, expected_code, printed in cases:
            with self.subTest(case=name):
                _, _, _, read_slope, read_error = conversion_gain.compare(spec(name), "tt_27")
                self.assertEqual(read_slope, slope)
                self.assertAlmostEqual(read_error, error, places=6)
                code, output = run_main(name)
                self.assertEqual(code, expected_code, output)
                self.assertIn("difference                  %s (limit 15 %%)" % printed, output)
                last = output.splitlines()[-1]
                if expected_code:
                    self.assertTrue(last.startswith("conversion_gain: FAIL"), output)
                else:
                    self.assertEqual(last, "conversion_gain: pass")


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

class ErrorTest(unittest.TestCase):

    def assert_error(self, name, reason, corner="tt_27"):
        code, output = run_main(name, corner)
        self.assertEqual(code, 1, output)
        self.assertEqual(len(output.splitlines()), 1, output)
        self.assertTrue(output.startswith("conversion_gain: error: "), output)
        self.assertIn(reason, output)
        with self.assertRaises(conversion_gain.Fatal) as caught:
            conversion_gain.compare(spec(name), corner)
        self.assertIn(reason, str(caught.exception))

    def test_missing_logs(self):
        cases = (
            ("no_ac", os.path.join("ac", "tt_27", "run.log")),
            ("no_post", os.path.join("transfer", "tt_27", "post.log")),
        )
        for name, log in cases:
            with self.subTest(case=name):
                self.assert_error(name, "no log " + os.path.join(spec(name), log))

    def test_other_corner(self):
        self.assert_error("pass", "no log " + os.path.join(spec("pass"), "ac", "ss_100", "run.log"), "ss_100")

    def test_missing_figures(self):
        cases = (
            ("no_gain", "run.log prints no gain"),
            ("no_cfd", "run.log prints no cfd_ff"),
            ("no_slope", "post.log prints no cg_first_uv_per_e"),
        )
        for name, reason in cases:
            with self.subTest(case=name):
                self.assert_error(name, reason)

    def test_bad_numbers(self):
        cases = (
            ("garbled", "gain = '0.6z5' is not a number"),
            ("nan", "cfd_ff = 'nan' is not a positive number"),
            ("gain_zero", "gain = '0' is not a positive number"),
            ("cfd_negative", "cfd_ff = '-5' is not a positive number"),
            ("slope_negative", "cg_first_uv_per_e = '-19.5' is not a positive number"),
        )
        for name, reason in cases:
            with self.subTest(case=name):
                self.assert_error(name, reason)

    def test_printed_twice(self):
        cases = (
            ("gain_twice", "prints gain 2 times with different values"),
            ("slope_twice", "prints cg_first_uv_per_e 2 times with different values"),
        )
        for name, reason in cases:
            with self.subTest(case=name):
                self.assert_error(name, reason)


if __name__ == "__main__":
    unittest.main()
