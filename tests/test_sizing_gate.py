# ----------------------------------------------------------------------------
# test_sizing_gate.py : predictions against the committed deck figures
# ----------------------------------------------------------------------------

import importlib.util
import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import built_cells

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(ROOT, "checks", "sizing_deck.py")
CASES = os.path.join(ROOT, "tests", "cases", "sizing")
RECORD = os.path.join(CASES, "record")
MAKEFILE = os.path.join(ROOT, "Makefile")

specification = importlib.util.spec_from_file_location("sizing_deck", CHECK)
sizing_deck = importlib.util.module_from_spec(specification)
specification.loader.exec_module(sizing_deck)

FIGURES = 71
SIGMA_MISS = ("tt_27", "idd_sigma_a")


def case(name):
    return os.path.join(CASES, name)


def failures_of(rows, listed=()):
    return [(row.corner, row.figure) for row in rows
            if sizing_deck.past(row) and (row.corner, row.figure) not in listed]


def command(*arguments):
    result = subprocess.run([sys.executable, CHECK] + list(arguments), cwd=ROOT, capture_output=True,
                            text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


def predict(folder):
    """Predictions of the committed sizing, from ferry size --json."""
    if not os.access(built_cells.FERRY, os.X_OK):
        raise AssertionError("%s is missing, run cargo build in %s first" % (built_cells.FERRY, ROOT))
    path = os.path.join(folder, "predicted.json")
    result = subprocess.run([built_cells.FERRY, "size", "--json", path], cwd=ROOT, capture_output=True,
                            text=True, timeout=600)
    if result.returncode not in (0, 1):
        raise AssertionError("ferry size exited %d:\n%s%s" % (result.returncode, result.stdout, result.stderr))
    return path


# ----------------------------------------------------------------------------
# Gate tolerance
# ----------------------------------------------------------------------------

class ToleranceTest(unittest.TestCase):

    def gated(self, predicted):
        return sizing_deck.gate(sizing_deck.read_measured(case("measured.json")),
                                sizing_deck.read_predicted(case(predicted)), 29, [])

    def test_ten_percent_exactly_passes(self):
        for side in ("high", "low"):
            with self.subTest(side=side):
                rows, _ = self.gated("predicted_gate_exact_%s.json" % side)
                self.assertEqual(failures_of(rows), [])
                self.assertEqual(max(abs(row.error) for row in rows), 0.10)

    def test_just_past_ten_percent_fails(self):
        # The deck compare gives the bandwidth 15 %, which the gate does not.
        for side in ("high", "low"):
            with self.subTest(side=side):
                predicted = case("predicted_gate_past_%s.json" % side)
                rows, _ = sizing_deck.compare(sizing_deck.read_measured(case("measured.json")),
                                              sizing_deck.read_predicted(predicted))
                self.assertEqual(failures_of(rows), [])

                rows, _ = self.gated("predicted_gate_past_%s.json" % side)
                self.assertEqual(failures_of(rows), [("ss_85", "bw_hz")])
                self.assertTrue(all(row.tolerance == 0.10 for row in rows))

    def test_zero_in_both_files_fails(self):
        with self.assertRaises(sizing_deck.Fatal) as caught:
            sizing_deck.gate(sizing_deck.read_measured(case("measured_dead_bw_hz.json")),
                             sizing_deck.read_predicted(case("predicted_dead_bw_hz.json")), 29, [])
        self.assertIn("bw_hz is zero at ss_85 in both files, a dead circuit", str(caught.exception))

    def test_repeated_corner_fails(self):
        code, output = command("gate", "--measured", case("measured_twice_corner.json"),
                               "--predicted", case("predicted_exact.json"))
        self.assertEqual(code, 1, output)
        self.assertIn("tt_27 is given twice", output)
        self.assertIn("sizing_deck gate: FAIL", output)


# ----------------------------------------------------------------------------
# Committed record against the committed sizing
# ----------------------------------------------------------------------------

class RecordTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="sizing_gate_")
        cls.predicted_path = predict(cls.folder)
        cls.measured = sizing_deck.read_measured(os.path.join(RECORD, "measured.json"))
        cls.predicted = sizing_deck.read_predicted(cls.predicted_path)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def assert_fatal(self, reason, function, *arguments):
        with self.assertRaises(sizing_deck.Fatal) as caught:
            function(*arguments)
        self.assertIn(reason, str(caught.exception))

    def gate_command(self, *arguments):
        return command("gate", "--predicted", self.predicted_path, *arguments)

    def test_committed_record(self):
        count, misses = sizing_deck.read_record(os.path.join(RECORD, "record.toml"))
        self.assertEqual(count, FIGURES)
        self.assertEqual([(miss.corner, miss.figure) for miss in misses], [SIGMA_MISS])
        self.assertEqual(len(self.measured), 15)

    def test_every_other_figure_within_ten_percent(self):
        rows, without_m7 = sizing_deck.gate(self.measured, self.predicted, FIGURES, [])
        self.assertEqual(without_m7, [])
        self.assertEqual(failures_of(rows, [SIGMA_MISS]), [])

    # Listed miss: the supply current's sigma at tt_27 is predicted 10.54 %
    # under the deck's sigma over 100 mismatch seeds.
    @unittest.expectedFailure
    def test_supply_sigma_within_ten_percent(self):
        rows, _ = sizing_deck.gate(self.measured, self.predicted, FIGURES, [])
        self.assertEqual(failures_of(rows), [])

    def test_count_one_off_fails(self):
        for count in (FIGURES - 1, FIGURES + 1):
            with self.subTest(count=count):
                self.assert_fatal("71 figures compared, not the %d recorded" % count,
                                  sizing_deck.gate, self.measured, self.predicted, count, [])
                code, output = self.gate_command("--record", case("record_%d.toml" % count))
                self.assertEqual(code, 1, output)
                self.assertIn("sizing_deck gate: FAIL", output)

    def test_one_corner_fails(self):
        trimmed = dict(self.predicted, compare_at=["tt_27"])
        self.assert_fatal("15 figures compared, not the 71 recorded",
                          sizing_deck.gate, self.measured, trimmed, FIGURES, [])

    def test_gate_command_passes(self):
        code, output = self.gate_command()
        self.assertEqual(code, 0, output)
        self.assertRegex(output, r"\ntt_27 +idd_sigma_a .*  past, listed miss\n")
        self.assertIn("sizing_deck gate: PASS, 71 figures at 5 corners, 70 within 10 %, 1 listed miss", output)

    def test_listed_miss_within_fails(self):
        code, output = self.gate_command("--record", case("record_miss_within.toml"))
        self.assertEqual(code, 1, output)
        self.assertIn("sf_id_a at tt_27 is listed as a miss but is within 10 %", output)
        self.assertIn("sizing_deck gate: FAIL, 0 of 71 figures past 10 %, 1 listed miss within it", output)

    def test_unusable_fixture_fails(self):
        cases = ((("--measured", case("record/absent.json")), "no such measured file"),
                 (("--measured", case("measured_garbled.json")), "is garbled"),
                 (("--record", case("record/absent.toml")), "no such record file"),
                 (("--record", case("record_garbled.toml")), "record_garbled.toml is garbled"),
                 (("--record", case("record_text_count.toml")), "figures is not a count of compared figures: '71'"),
                 (("--record", case("record_no_count.toml")), "figures is not a count of compared figures: None"),
                 (("--record", case("record_unknown_key.toml")), "unknown key tolerance"),
                 (("--record", case("record_miss_no_reason.toml")), "miss 1 does not give just a corner"),
                 (("--record", case("record_miss_twice.toml")), "idd_sigma_a at tt_27 is listed twice"),
                 (("--record", case("record_miss_unknown.toml")), "listed miss idd_a at tt_27 is not a compared"))
        for arguments, reason in cases:
            with self.subTest(reason=reason):
                code, output = self.gate_command(*arguments)
                self.assertEqual(code, 1, output)
                self.assertIn(reason, output)
                self.assertIn("sizing_deck gate: FAIL", output)


# ----------------------------------------------------------------------------
# Make targets
# ----------------------------------------------------------------------------

FAKE_FERRY = """#!/bin/sh
echo "ferry $*" >> calls
while [ $# -gt 0 ]; do
    case "$1" in --params|--json) echo new > "$2"; shift ;; esac
    shift
done
exit $FERRY_STATUS
"""

FAKE_PYTHON = """#!/bin/sh
if [ -e build/sizing/measured.json ]; then echo "python $* (old measurement)" >> calls
else echo "python $*" >> calls; fi
"""

OUTPUTS = ("sizing.param", "predicted.json", "measured.json", "measured.txt")


def read_lines(path):
    with open(path, encoding="utf-8") as handle:
        return handle.read().splitlines()


class MakeTargetTest(unittest.TestCase):
    """The targets run in a scratch folder with a stand-in for ferry that
    exits with FERRY_STATUS and a stand-in for Python that logs its call."""

    def make(self, target, status, old_outputs):
        folder = tempfile.mkdtemp(prefix="sizing_make_")
        self.addCleanup(shutil.rmtree, folder)
        for name, text in (("ferry", FAKE_FERRY), ("python", FAKE_PYTHON)):
            path = os.path.join(folder, name)
            with open(path, "w", encoding="utf-8") as handle:
                handle.write(text)
            os.chmod(path, 0o755)

        # old outputs
        os.makedirs(os.path.join(folder, "build", "sizing"))
        for name in old_outputs:
            with open(os.path.join(folder, "build", "sizing", name), "w", encoding="utf-8") as handle:
                handle.write("old\n")

        environment = {name: value for name, value in os.environ.items()
                       if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
        environment["FERRY_STATUS"] = str(status)
        result = subprocess.run(["make", "--no-print-directory", "-f", MAKEFILE, target, "CARGO=true",
                                 "FERRY=./ferry", "PYTHON=./python"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=600)
        calls = read_lines(os.path.join(folder, "calls")) if os.path.exists(os.path.join(folder, "calls")) else []
        outputs = os.path.join(folder, "build", "sizing")
        remaining = {name: " ".join(read_lines(os.path.join(outputs, name))) for name in os.listdir(outputs)}
        return result.returncode, result.stdout + result.stderr, calls, remaining

    def test_sizing_deck_stops_on_a_failed_prediction(self):
        for status in (2, 101):
            with self.subTest(status=status):
                code, output, calls, remaining = self.make("sizing-deck", status, OUTPUTS)
                self.assertNotEqual(code, 0, output)
                self.assertEqual([call.split()[0] for call in calls], ["ferry"])
                self.assertTrue(all(name not in remaining for name in OUTPUTS[2:]), remaining)
                self.assertTrue(all(remaining.get(name) != "old" for name in OUTPUTS), remaining)

    def test_sizing_deck_goes_on_after_a_predicted_miss(self):
        for status in (0, 1):
            with self.subTest(status=status):
                code, output, calls, remaining = self.make("sizing-deck", status, OUTPUTS)
                self.assertEqual(code, 0, output)
                self.assertEqual(calls[1:], [
                    "python checks/sizing_deck.py run --params build/sizing/sizing.param -j 2",
                    "python checks/sizing_deck.py compare --measured build/sizing/measured.json "
                    "--predicted build/sizing/predicted.json"])
                self.assertEqual((remaining["sizing.param"], remaining["predicted.json"]), ("new", "new"))

    def test_check_sizing_stops_on_a_failed_prediction(self):
        for status in (2, 101):
            with self.subTest(status=status):
                code, output, calls, remaining = self.make("check-sizing", status, ["gate.json"])
                self.assertNotEqual(code, 0, output)
                self.assertEqual([call.split()[0] for call in calls], ["ferry"])
                self.assertNotEqual(remaining.get("gate.json"), "old")

    def test_check_sizing_goes_on_after_a_predicted_miss(self):
        for status in (0, 1):
            with self.subTest(status=status):
                code, output, calls, remaining = self.make("check-sizing", status, ["gate.json"])
                self.assertEqual(code, 0, output)
                self.assertEqual(calls, ["ferry size --json build/sizing/gate.json",
                                         "python checks/sizing_deck.py gate --predicted build/sizing/gate.json"])
                self.assertEqual(remaining["gate.json"], "new")


if __name__ == "__main__":
    unittest.main()
