# ----------------------------------------------------------------------------
# test_cell_bench.py : make bench's devices, timing and refusals
# ----------------------------------------------------------------------------

import importlib.util
import os
import shutil
import stat
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "bench", "cell_bench.py")
CASES = os.path.join(ROOT, "tests", "cases", "bench")
BENCH_CELLS = os.path.join(ROOT, "target", "release", "examples", "bench_cells")

specification = importlib.util.spec_from_file_location("cell_bench", BENCH)
cell_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(cell_bench)


def case(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as handle:
        return handle.read()


# ----------------------------------------------------------------------------
# Devices and results
# ----------------------------------------------------------------------------

class ReadingTest(unittest.TestCase):

    def assert_failure(self, reason, function, *arguments):
        with self.assertRaises(cell_bench.Failure) as caught:
            function(*arguments)
        self.assertIn(reason, str(caught.exception))

    def test_finger_devices_of_the_matrix(self):
        devices = cell_bench.finger_devices(case("listing.txt"))
        self.assertEqual(devices, [
            ("nfet_w420_l150_nf1", "sky130_fd_pr__nfet_01v8", 0.42, 0.15, 1),
            ("nfet_lvt_w2000_l500_nf8", "sky130_fd_pr__nfet_01v8_lvt", 2.0, 0.5, 8),
            ("nfet_nvt_w1000_l900_nf2", "sky130_fd_pr__nfet_03v3_nvt", 1.0, 0.9, 2)])

    def test_devices_in_tcl(self):
        devices = cell_bench.finger_devices(case("listing.txt"))[:1]
        self.assertEqual(cell_bench.tcl_devices(devices),
                         "{nfet_w420_l150_nf1 sky130_fd_pr__nfet_01v8 0.420 0.150 1}")

    def test_listing_without_matrix_fails(self):
        self.assert_failure("no matrix", cell_bench.finger_devices, case("listing_no_matrix.txt"))

    def test_matrix_without_finger_device_fails(self):
        self.assert_failure("no finger device", cell_bench.finger_devices, case("listing_no_device.txt"))

    def test_garbled_matrix_fails(self):
        self.assert_failure("unexpected line", cell_bench.finger_devices, case("listing_garbled.txt"))

    def test_result_line_is_read(self):
        self.assertEqual(cell_bench.reported_ticks(case("magic_result.txt"), "magic_pcells"), 1273)

    def test_error_line_fails(self):
        self.assert_failure("nfet_nokit", cell_bench.reported_ticks, case("magic_error.txt"), "magic_pcells")

    def test_missing_result_fails(self):
        self.assert_failure("0 result lines", cell_bench.reported_ticks,
                            case("magic_no_result.txt"), "magic_pcells")

    def test_second_result_fails(self):
        self.assert_failure("2 result lines", cell_bench.reported_ticks,
                            case("magic_two_results.txt"), "magic_pcells")

    def test_unreadable_results_fail(self):
        for name in ("magic_unreadable.txt", "magic_negative.txt"):
            with self.subTest(case=name):
                self.assert_failure("unreadable", cell_bench.reported_ticks, case(name), "magic_pcells")

    def test_result_of_the_other_program_is_not_taken(self):
        self.assert_failure("0 result lines", cell_bench.reported_ticks,
                            case("magic_result.txt"), "bench_cells")


# ----------------------------------------------------------------------------
# Limits and report
# ----------------------------------------------------------------------------

class LimitTest(unittest.TestCase):

    def test_one_repetition_is_accepted(self):
        self.assertEqual(cell_bench.repetition_count("1"), 1)

    def test_fewer_repetitions_are_refused(self):
        for text in ("0", "-1", "two", ""):
            with self.subTest(text=text):
                with self.assertRaises(cell_bench.argparse.ArgumentTypeError):
                    cell_bench.repetition_count(text)

    def test_ratio_is_magic_over_ferry(self):
        self.assertAlmostEqual(cell_bench.ratio(0.5, 2.0), 4.0)
        self.assertAlmostEqual(cell_bench.ratio(2.0, 0.5), 0.25)

    def test_zero_seconds_are_refused(self):
        for ferry_seconds, magic_seconds in ((0.0, 2.0), (2.0, 0.0)):
            with self.subTest(ferry=ferry_seconds, magic=magic_seconds):
                with self.assertRaises(cell_bench.Failure) as caught:
                    cell_bench.ratio(ferry_seconds, magic_seconds)
                self.assertIn("too short", str(caught.exception))

    def test_report_lines(self):
        devices = cell_bench.finger_devices(case("listing.txt"))
        lines = cell_bench.report(6, devices, 100, 0.4, 30.0).splitlines()
        self.assertEqual(lines[-5:], ["devices          3",
                                      "repetitions      100",
                                      "ferry seconds    0.400",
                                      "Magic seconds    30.000",
                                      "ratio            75.0"])


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

class ToolTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="cell_bench_")
        self.devices = cell_bench.finger_devices(case("listing.txt"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def assert_failure(self, reason, function, *arguments):
        with self.assertRaises(cell_bench.Failure) as caught:
            function(*arguments)
        self.assertIn(reason, str(caught.exception))

    def stand_in(self, body):
        path = os.path.join(self.folder, "stand_in")
        with open(path, "w", encoding="utf-8") as handle:
            handle.write("#!/bin/sh\n" + body + "\n")
        os.chmod(path, os.stat(path).st_mode | stat.S_IXUSR)
        return path

    def test_bench_cells_writes_every_device(self):
        seconds = cell_bench.time_ferry(BENCH_CELLS, self.devices, 1, self.folder)
        self.assertGreaterEqual(seconds, 0.0)
        for view in ("spice", "gds", "lef"):
            self.assertEqual(sorted(os.listdir(os.path.join(self.folder, view))),
                             sorted("%s.%s" % (device[0], view) for device in self.devices))

    def test_bench_cells_refuses_zero_repetitions(self):
        self.assert_failure("from 1", cell_bench.time_ferry, BENCH_CELLS, self.devices, 0, self.folder)

    def test_bench_cells_refuses_a_cell_off_the_grid(self):
        device = ("nfet_w421_l150_nf1", "sky130_fd_pr__nfet_01v8", 0.421, 0.15, 1)
        self.assert_failure("nfet_w421_l150_nf1", cell_bench.time_ferry, BENCH_CELLS, [device], 1,
                            self.folder)

    def test_bench_cells_without_kit_fails(self):
        with mock.patch.dict(os.environ, {"PDK": "nokit"}):
            self.assert_failure("nokit", cell_bench.time_ferry, BENCH_CELLS, self.devices, 1, self.folder)

    def test_missing_program_fails(self):
        missing = os.path.join(self.folder, "bench_cells")
        self.assert_failure("missing", cell_bench.time_ferry, missing, self.devices, 1, self.folder)

    def test_result_without_views_fails(self):
        program = self.stand_in("echo 'bench_cells: cpu_ticks 5'")
        self.assert_failure("no GDS written", cell_bench.time_ferry, program, self.devices, 1, self.folder)

    def test_crash_fails(self):
        program = self.stand_in("echo 'bench_cells: cpu_ticks 5'; exit 101")
        self.assert_failure("exited 101", cell_bench.time_ferry, program, self.devices, 1, self.folder)

    def test_magic_draws_every_device(self):
        seconds = cell_bench.time_magic(self.devices, 1, self.folder)
        self.assertGreater(seconds, 0.0)

    def test_magic_unknown_generator_fails(self):
        device = ("nfet_w420_l150_nf1", "sky130_fd_pr__nfet_nokit", 0.42, 0.15, 1)
        self.assert_failure("magic_pcells: error", cell_bench.time_magic, [device], 1, self.folder)

    def test_magic_off_path_fails(self):
        with mock.patch.object(cell_bench.shutil, "which", return_value=None):
            self.assert_failure("not on PATH", cell_bench.time_magic, self.devices, 1, self.folder)

    def test_magic_without_kit_fails(self):
        cases = (({"PDK": "nokit"}, "no magicrc"), ({"PDK": ""}, "PDK is empty"),
                 ({"PDK_ROOT": ""}, "PDK_ROOT is empty"))
        for environment, reason in cases:
            with self.subTest(environment=environment):
                with mock.patch.dict(os.environ, environment):
                    self.assert_failure(reason, cell_bench.time_magic, self.devices, 1, self.folder)

    def test_unset_kit_root_fails(self):
        with mock.patch.dict(os.environ):
            os.environ.pop("PDK_ROOT", None)
            self.assert_failure("PDK_ROOT is not set", cell_bench.magic_rcfile)

    def test_command_fails_on_a_missing_ferry(self):
        result = subprocess.run([sys.executable, BENCH, "--ferry", os.path.join(self.folder, "ferry"),
                                 "--out", self.folder], capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertIn("run make ferry", result.stderr)


if __name__ == "__main__":
    unittest.main()
