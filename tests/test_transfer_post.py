# ----------------------------------------------------------------------------
# test_transfer_post.py : transfer figures from written frames files
# ----------------------------------------------------------------------------

import contextlib
import importlib.util
import io
import math
import os
import shutil
import tempfile
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tb", "column", "transfer_post.py")
CASES = os.path.join(ROOT, "tests", "cases", "transfer")
PROGRAM = "transfer_post.py"

specification = importlib.util.spec_from_file_location("transfer_post", SCRIPT)
transfer_post = importlib.util.module_from_spec(specification)
specification.loader.exec_module(transfer_post)

NAMES = ["cg_uv_per_e", "swing_v", "nonlin_pct", "dr_db", "settle_mv", "cg_first_uv_per_e",
         "swing_frame", "swing_electrons", "reached_last_frame"]


def folder(name):
    return os.path.join(CASES, name)


def frames_path(name):
    return os.path.join(folder(name), transfer_post.FRAMES_FILE)


def figures_of(name):
    return transfer_post.figures(*transfer_post.read_frames(frames_path(name)))


def run_main(argv):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        code = transfer_post.main(argv)
    return code, output.getvalue()


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

class FiguresTest(unittest.TestCase):

    def assert_figures(self, result, expected):
        for name, value in expected.items():
            with self.subTest(figure=name):
                self.assertAlmostEqual(result[name], value, delta=1e-9 * max(1.0, abs(value)))

    # clean swing

    def test_clean_swing(self):
        # Frames of 1000 e- on 5 mV + 20 uV/e-, frames 1 to 3 off by +0.5,
        # -1.0 and +0.5 mV. Those deviations sum to zero and balance about
        # frame 2, so the line through frames 0 to 4 stays at 20 uV/e-.
        # Frame 5 rises 5 mV, below half of 20 mV, so the swing ends at 4.
        swing = 0.005 + 4 * 0.020
        self.assert_figures(figures_of("clean"), {
            "cg_uv_per_e": 20.0,
            "swing_v": 0.085,
            "nonlin_pct": 100 * 0.001 / swing,
            "dr_db": 20 * math.log10(swing / 50e-6),
            "settle_mv": 0.9,
            "cg_first_uv_per_e": (0.044 - 0.0255) / 1000 * 1e6,
            "swing_frame": 4,
            "swing_electrons": 4000,
            "reached_last_frame": 0,
        })

    def test_clean_swing_figure_values(self):
        # Spelled out, so that a factor of 2, a lost abs() or a neighbouring
        # frame cannot pass: settle_mv is |col - before| of sub-frame 8,
        # 0.9 mV, where sub-frames 7 and 10 give 0.8 and 1.1 mV.
        result = figures_of("clean")
        self.assertAlmostEqual(result["nonlin_pct"], 1.1764706, places=6)
        self.assertAlmostEqual(result["dr_db"], 64.6089784, places=6)
        self.assertAlmostEqual(result["settle_mv"], 0.9, places=9)
        self.assertAlmostEqual(result["cg_first_uv_per_e"], 18.5, places=9)

    def test_clean_swing_printed(self):
        code, output = run_main([PROGRAM, folder("clean")])
        self.assertEqual(code, 0, output)
        printed = {}
        for line in output.splitlines():
            name, _, value = line.partition("=")
            printed[name.strip()] = float(value)
        self.assertEqual(list(printed), NAMES)
        self.assertEqual(printed["cg_uv_per_e"], 20.0)
        self.assertEqual(printed["swing_v"], 0.085)
        self.assertEqual(printed["nonlin_pct"], 1.17647)
        self.assertEqual(printed["dr_db"], 64.609)
        self.assertEqual(printed["settle_mv"], 0.9)
        self.assertEqual(printed["cg_first_uv_per_e"], 18.5)
        self.assertEqual(printed["swing_frame"], 4)

    def test_folder_from_environment(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder("clean")}):
            code, output = run_main([PROGRAM])
        self.assertEqual(code, 0, output)
        self.assertIn("swing_frame         = 4", output)

    # swing's end

    def test_step_below_half_ends_swing(self):
        # Frames 0 to 4 on 5 mV + 30 uV/e-, frame 5 rising 14.7 mV, which is
        # 0.49 of 30 mV. The swing ends at frame 4 on an exact line.
        result = figures_of("end_below_half")
        self.assertAlmostEqual((0.1397 - 0.125) / 1000 / (result["cg_uv_per_e"] * 1e-6), 0.49, places=9)
        self.assert_figures(result, {
            "cg_uv_per_e": 30.0,
            "swing_v": 0.125,
            "nonlin_pct": 0.0,
            "settle_mv": 0.9,
            "swing_frame": 4,
            "swing_electrons": 4000,
            "reached_last_frame": 0,
        })

    def test_step_above_half_extends_swing(self):
        # Frames 3, 4 and 5 sit -4.9, +9.8 and -4.9 mV off 5 mV + 30 uV/e-,
        # which leaves the line through frames 0 to 5 on 30 uV/e-. Frame 5
        # rises 15.3 mV, 0.51 of 30 mV, so the swing takes in frame 5.
        result = figures_of("end_above_half")
        self.assertAlmostEqual((0.1501 - 0.1348) / 1000 / (result["cg_uv_per_e"] * 1e-6), 0.51, places=9)
        self.assert_figures(result, {
            "cg_uv_per_e": 30.0,
            "swing_v": 0.1501,
            "nonlin_pct": 100 * 0.0098 / 0.1501,
            "settle_mv": 1.1,
            "swing_frame": 5,
            "swing_electrons": 5000,
            "reached_last_frame": 0,
        })

    def test_dead_first_frame(self):
        # Above the 5 mV dark level the points are 0, 5, 40, 70 and 100 mV at
        # frames 0 to 4. Least squares: mean 43 mV, sum of (k - 2)(y - 43) =
        # 265 mV over 10, so 26.5 uV/e- and an intercept of 5 + 43 - 53 =
        # -5 mV. Frame 1 rises 5 mV, below half of 26.5 mV, and still does not
        # end the swing. Its deviation, 10 - 21.5 = -11.5 mV, beats the 10 mV
        # of frame 0.
        self.assert_figures(figures_of("dead_first_frame"), {
            "cg_uv_per_e": 26.5,
            "swing_v": 0.105,
            "nonlin_pct": 100 * 0.0115 / 0.105,
            "cg_first_uv_per_e": 35.0,
            "swing_frame": 4,
            "reached_last_frame": 0,
        })

    def test_dead_first_frame_search(self):
        points = [(0.0, 0.0), (1000.0, 0.005), (2000.0, 0.040), (3000.0, 0.070), (4000.0, 0.100),
                  (5000.0, 0.105)]
        self.assertEqual(transfer_post.swing_end(points, 26.5e-6), 4)

    def test_unsaturated(self):
        # Points 5, 25, 45, 65 and 77 mV at frames 0 to 4: mean 43.4 mV, sum of
        # (k - 2)(y - 43.4) = 184 mV over 10, so 18.4 uV/e- from 6.6 mV.
        # Frame 4 rises 12 mV, above half of 18.4 mV, and is the last frame.
        # Its deviation is 77 - 80.2 = -3.2 mV, as large as frame 3's.
        self.assert_figures(figures_of("unsaturated"), {
            "cg_uv_per_e": 18.4,
            "swing_v": 0.077,
            "nonlin_pct": 100 * 0.0032 / 0.077,
            "dr_db": 20 * math.log10(0.077 / 50e-6),
            "settle_mv": 0.9,
            "cg_first_uv_per_e": 20.0,
            "swing_frame": 4,
            "swing_electrons": 4000,
            "reached_last_frame": 1,
        })


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

class ErrorTest(unittest.TestCase):

    def assert_error(self, path_folder, reason):
        code, output = run_main([PROGRAM, path_folder])
        lines = output.splitlines()
        self.assertEqual(code, 1, output)
        self.assertEqual(len(lines), 1, output)
        self.assertTrue(lines[0].startswith("error:"), output)
        self.assertIn(reason, lines[0])
        with self.assertRaises(transfer_post.Fatal) as caught:
            transfer_post.figures(*transfer_post.read_frames(os.path.join(path_folder, transfer_post.FRAMES_FILE)))
        self.assertIn(reason, str(caught.exception))

    def test_missing_file(self):
        empty = tempfile.mkdtemp(prefix="transfer_post_")
        self.addCleanup(shutil.rmtree, empty)
        self.assert_error(empty, "no frames file")

    def test_no_folder(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        with mock.patch.dict(os.environ, environment, clear=True):
            code, output = run_main([PROGRAM])
        self.assertEqual(code, 1, output)
        self.assertTrue(output.startswith("error:"), output)

    def test_reading_errors(self):
        cases = (
            ("no_end", "has no end line"),
            ("no_noise", "lacks noise_uvrms"),
            ("no_step", "lacks electrons_step"),
            ("no_frames", "lacks frames"),
            ("garbled", "line 9 is garbled"),
            ("unknown_key", "line 4 is garbled"),
            ("not_a_number", "'O.8960000' is not a number"),
            ("nan_sample", "'nan' is not finite"),
            ("out_of_order", "sub-frame 4 out of order"),
            ("sub_missing", "holds 12 sub-frames where frames = 6 needs 13"),
            ("sub_extra", "holds 14 sub-frames where frames = 6 needs 13"),
            ("after_end", "text after end"),
            ("frames_twice", "frames given twice"),
            ("too_few_frames", "frames = 2, and at least 3 are needed"),
            ("frames_fraction", "frames = 6.5 is not a whole number"),
            ("noise_zero", "noise_uvrms = 0 is not positive"),
        )
        for name, reason in cases:
            with self.subTest(case=name):
                self.assert_error(folder(name), reason)

    def test_curve_not_rising(self):
        # A flat second lit frame ends the swing at the first, too short for
        # a line; swapped samples make every step fall.
        cases = (("flat_first", "the swing ends at lit frame 1, too few frames"),
                 ("swapped_reads", "does not rise (steepest step -1e-06 V/e-)"))
        for name, reason in cases:
            with self.subTest(case=name):
                self.assert_error(folder(name), reason)


if __name__ == "__main__":
    unittest.main()
