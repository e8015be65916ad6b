# ----------------------------------------------------------------------------
# test_passives.py : passive figures, inputs and kit constants
# ----------------------------------------------------------------------------

import contextlib
import importlib.util
import io
import os
import re
import shutil
import stat
import tempfile
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(ROOT, "checks", "passives.py")
CASES = os.path.join(ROOT, "tests", "cases", "passives")
CONFIG = os.path.join(ROOT, "signoff", "readout.toml")
LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                       "libs.tech", "combined")

MIM = "mim_u2000_r2_c2_d1"
RESISTOR = "res_hpo_w350_l10000_s4"
PHOTODIODE = "photodiode_w2000_h2000"
WIRING = 0.58e-15

specification = importlib.util.spec_from_file_location("passives", CHECK)
passives = importlib.util.module_from_spec(specification)
specification.loader.exec_module(passives)

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def case(name):
    return os.path.join(CASES, name)


def kind(cell):
    return passives.kind_of(cell)[0]


def kit_text(name, block=None):
    path = os.path.join(LIBRARY, name)
    if not os.path.isfile(path):
        raise AssertionError("no kit file %s, PDK_ROOT and PDK name the kit" % path)
    with open(path, encoding="utf-8") as handle:
        text = " ".join(handle.read().split())
    if block is None:
        return text
    start = text.find(".subckt %s " % block)
    end = text.find(".ends %s" % block, start)
    if start < 0 or end < 0:
        raise AssertionError("%s holds no subcircuit %s" % (path, block))
    return text[start:end]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

class FigureTest(unittest.TestCase):

    def rows(self, cell, name, view="extracted", wiring="photodiode_wiring.txt"):
        names = {"cell": name, "wiring": wiring}
        runs = kind(cell).runs
        tables = {run: passives.read_table(case(names[run]), kind(cell)) for run in runs}
        paths = {run: case(names[run]) for run in runs}
        return passives.figures_of(cell, view, tables, paths)

    def assert_pass(self, cell, name, view="extracted"):
        self.assertEqual(passives.judge(self.rows(cell, name, view)), [])

    def assert_fail(self, cell, name, reason, view="extracted"):
        failures = passives.judge(self.rows(cell, name, view))
        self.assertEqual(len(failures), 1, failures)
        self.assertIn(reason, failures[0])

    def assert_fatal(self, reason, function, *arguments):
        with self.assertRaises(passives.Fatal) as caught:
            function(*arguments)
        self.assertIn(reason, str(caught.exception))

    # limit, each kind

    def test_exact_figures_pass(self):
        for cell, prefix in ((MIM, "mim"), (RESISTOR, "resistor"), (PHOTODIODE, "photodiode")):
            with self.subTest(cell=cell):
                judged = self.rows(cell, prefix + "_exact.txt")[0]
                self.assertAlmostEqual(passives.error_of(judged), 0, delta=1e-5)
                self.assertEqual(passives.judge([judged]), [])

    def test_just_inside_limit_passes(self):
        for cell, prefix in ((MIM, "mim"), (RESISTOR, "resistor"), (PHOTODIODE, "photodiode")):
            for side in ("high", "low"):
                with self.subTest(cell=cell, side=side):
                    self.assert_pass(cell, "%s_inside_%s.txt" % (prefix, side))

    def test_just_past_limit_fails(self):
        cases = ((MIM, "mim", "C(TOP,BOT) extracted"), (RESISTOR, "resistor", "R(P,N) extracted"),
                 (PHOTODIODE, "photodiode", "Cj(K,A) extracted"))
        for cell, prefix, figure in cases:
            for side, error in (("high", "+10.10"), ("low", "-10.10")):
                with self.subTest(cell=cell, side=side):
                    self.assert_fail(cell, "%s_past_%s.txt" % (prefix, side),
                                     "%s %s" % (cell, figure))
                    self.assert_fail(cell, "%s_past_%s.txt" % (prefix, side),
                                     "error %s %% is past 10 %%" % error)

    def test_schematic_held_to_one_percent(self):
        self.assert_pass(RESISTOR, "resistor_schematic_inside.txt", "schematic")
        self.assert_fail(RESISTOR, "resistor_schematic_past.txt", "error -1.01 % is past 1 %",
                         "schematic")
        self.assert_fail(RESISTOR, "resistor_inside_high.txt", "error +9.90 % is past 1 %",
                         "schematic")

    def test_photodiode_wiring_subtracted(self):
        junction, whole, wiring = self.rows(PHOTODIODE, "photodiode_exact.txt")
        hand = passives.hand_of(PHOTODIODE).value
        self.assertAlmostEqual(junction.simulated / hand, 1, places=5)
        self.assertAlmostEqual(whole.simulated / (hand + WIRING), 1, places=5)
        self.assertAlmostEqual(wiring.simulated / WIRING, 1, places=5)
        self.assertEqual((whole.limit, wiring.limit), (None, None))

    def test_schematic_rows_carry_no_wiring(self):
        rows = self.rows(PHOTODIODE, "photodiode_exact.txt", "schematic")
        self.assertEqual([(row.figure, row.view) for row in rows], [("Cj(K,A)", "schematic")])

    # worst figure

    def test_worst_figure_picked(self):
        small = self.rows(MIM, "mim_small.txt")
        large = self.rows(RESISTOR, "resistor_large.txt")
        for order in (small + large, large + small):
            with self.subTest(first=order[0].cell):
                worst = passives.worst_of(order)
                self.assertEqual(worst.cell, RESISTOR)
                self.assertAlmostEqual(passives.error_of(worst), -0.06, places=5)

    def test_worst_figure_is_extracted(self):
        extracted = self.rows(MIM, "mim_small.txt")
        schematic = self.rows(RESISTOR, "resistor_inside_low.txt", "schematic")
        for order in (extracted + schematic, schematic + extracted):
            with self.subTest(first=order[0].view):
                self.assertEqual(passives.worst_of(order).cell, MIM)

    # unusable tables

    def test_missing_table_fails(self):
        self.assert_fatal("no such table", passives.read_table, case("absent.txt"), kind(MIM))

    def test_garbled_lines_fail(self):
        cases = ((MIM, "mim_garbled.txt", 8),
                 (RESISTOR, "resistor_not_a_number.txt", 8),
                 (PHOTODIODE, "photodiode_short_line.txt", 10),
                 (PHOTODIODE, "photodiode_unknown_point.txt", 11))
        for cell, name, line in cases:
            with self.subTest(case=name):
                self.assert_fatal("%s line %d is garbled" % (case(name), line),
                                  passives.read_table, case(name), kind(cell))

    def test_missing_or_repeated_line_fails(self):
        cases = ((MIM, "mim_no_line.txt", "holds 0 ac lines, not one"),
                 (PHOTODIODE, "photodiode_no_bias.txt", "holds 0 bias lines, not one"),
                 (RESISTOR, "resistor_twice.txt", "holds 2 dc lines, not one"))
        for cell, name, reason in cases:
            with self.subTest(case=name):
                self.assert_fatal(reason, passives.read_table, case(name), kind(cell))

    def test_point_off_its_setting_fails(self):
        cases = ((MIM, "mim_frequency.txt", "ac point at 1000 Hz, not 1e+06 Hz"),
                 (RESISTOR, "resistor_drive.txt", "V(P) 0.2 V, not 0.1 V"),
                 (RESISTOR, "resistor_reversed.txt", "out of N is not positive"),
                 (PHOTODIODE, "photodiode_bias.txt",
                  "bias V(K) 0.5 V and V(A) 0 V, not 1 V and 0 V"))
        for cell, name, reason in cases:
            with self.subTest(case=name):
                self.assert_fatal(reason, self.rows, cell, name)


# ----------------------------------------------------------------------------
# Cells, netlists and kit file
# ----------------------------------------------------------------------------

class InputTest(unittest.TestCase):

    def assert_fatal(self, reason, function, *arguments):
        with self.assertRaises(passives.Fatal) as caught:
            function(*arguments)
        self.assertIn(reason, str(caught.exception))

    # cell names

    def test_sizes_read(self):
        cases = (("mim_u2000_r2_c2_d1", "mim", (2000, 2, 2, 1)),
                 ("res_hpo_w1410_l5000_s1", "resistor", (1410, 5000, 1)),
                 ("photodiode_w3000_h2000", "photodiode", (3000, 2000)))
        for cell, name, sizes in cases:
            with self.subTest(cell=cell):
                found, read = passives.kind_of(cell)
                self.assertEqual((found.name, read), (name, sizes))

    def test_unreadable_names_fail(self):
        for cell in ("mim_u2000_r2_c2", "mim_u2000_r0_c2_d0", "mim_u2000_r2_c2_d2",
                     "res_hpo_w690_l2000", "res_hpo_w690_l2000_s0", "photodiode_w1000",
                     "photodiode_w0_h1000", "photodiode_w1000_h1000_x", "nfet_w1000_l500_nf2"):
            with self.subTest(cell=cell):
                self.assert_fatal("%s names no sizes" % cell, passives.kind_of, cell)

    def test_matrix_cells_listed(self):
        self.assertEqual(passives.cells_of(CONFIG), [
            "mim_u2000_r1_c1_d0", "mim_u2000_r2_c2_d1", "mim_u2000_r4_c4_d0",
            "res_hpo_w690_l2000_s1", "res_hpo_w1410_l5000_s1", "res_hpo_w350_l10000_s4",
            "photodiode_w1000_h1000", "photodiode_w2000_h2000", "photodiode_w3000_h3000"])

    def test_configuration_without_passives_fails(self):
        path = os.path.join(ROOT, "tests", "cases", "rings_none.toml")
        self.assert_fatal("lists no unit-cap array, resistor or photodiode",
                          passives.cells_of, path)
        self.assert_fatal("no such configuration", passives.cells_of, case("absent.toml"))

    # hand figures

    def test_mim_counts_active_units_only(self):
        unit = passives.hand_of("mim_u2000_r1_c1_d0").value
        self.assertAlmostEqual(unit, 2e-15 * 2.15 * 2.15, delta=1e-24)
        for cell in ("mim_u2000_r2_c2_d0", "mim_u2000_r2_c2_d1"):
            with self.subTest(cell=cell):
                self.assertAlmostEqual(passives.hand_of(cell).value / unit, 4, places=12)

    def test_resistor_segments_in_series(self):
        one = passives.hand_of("res_hpo_w350_l10000_s1").value
        self.assertAlmostEqual(passives.hand_of(RESISTOR).value / one, 4, places=12)

    # netlists

    def test_missing_netlist_fails(self):
        self.assert_fatal("no such netlist", passives.netlist_of, CASES, MIM, ("TOP", "BOT"))

    def test_swapped_ports_fail(self):
        self.assert_fatal("ports of %s are A K, not K A" % PHOTODIODE,
                          passives.netlist_of, case("swapped"), PHOTODIODE, ("K", "A"))

    def test_wiring_summed_both_ways_round(self):
        path = passives.netlist_of(case("netlists"), MIM, ("TOP", "BOT"))
        self.assertAlmostEqual(passives.wiring_between(path, "TOP", "BOT") / 2.59798e-15, 1,
                               places=12)

    def test_unreadable_capacitor_fails(self):
        self.assert_fatal("capacitor value 2.O9e-15 is unreadable", passives.wiring_between,
                          case("garbled/%s.spice" % MIM), "TOP", "BOT")

    def test_spice_numbers_read(self):
        for word, value in (("1m", 1e-3), ("1MEG", 1e6), ("0.5f", 5e-16),
                            ("2.09798e-15", 2.09798e-15),
                            ("10pF", 1e-11), ("1e15", 1e15)):
            with self.subTest(word=word):
                self.assertAlmostEqual(passives.spice_number(word) / value, 1, places=12)
        for word in ("2.O9e-15", "f", "nan", "1e999"):
            with self.subTest(word=word):
                with self.assertRaises(ValueError):
                    passives.spice_number(word)

    def test_diode_line_removed(self):
        folder = tempfile.mkdtemp(prefix="passives_netlist_")
        self.addCleanup(shutil.rmtree, folder)
        for name in ("netlists", "continued"):
            with self.subTest(case=name):
                out = os.path.join(folder, name + ".spice")
                passives.without_diode(case("%s/%s.spice" % (name, PHOTODIODE)), out)
                with open(out, encoding="utf-8") as handle:
                    lines = [line.strip() for line in handle if not line.startswith("*")]
                self.assertEqual([line for line in lines if line],
                                 [".subckt %s K A" % PHOTODIODE, "Cw0 A K 5.8e-16",
                                  ".ends %s" % PHOTODIODE])

    def test_diode_line_not_once_fails(self):
        folder = tempfile.mkdtemp(prefix="passives_netlist_")
        self.addCleanup(shutil.rmtree, folder)
        out = os.path.join(folder, "wiring.spice")
        for name, count in (("no_diode", 0), ("two_diodes", 2)):
            with self.subTest(case=name):
                self.assert_fatal("holds %d lines of sky130_fd_pr__diode_pw2nd_05v5, not one"
                                  % count, passives.without_diode,
                                  case("%s/%s.spice" % (name, PHOTODIODE)), out)

    # kit file

    def test_kit_file_fails(self):
        self.assert_fatal("no such kit file", passives.kit_of, case("absent.spice"))
        self.assert_fatal("names no kit library that exists",
                          passives.kit_of, case("kit_absent.spice"))

    # decks

    def test_decks_write_the_lines_read(self):
        for found in passives.KINDS:
            with self.subTest(deck=found.deck):
                with open(os.path.join(passives.BENCH, found.deck), encoding="utf-8") as handle:
                    echoes = re.findall(r'^echo "(\w+) ([^"]*)" >> \$table$', handle.read(),
                                        re.MULTILINE)
                self.assertEqual({name: len(values.split()) for name, values in echoes},
                                 found.points)


# ----------------------------------------------------------------------------
# Simulation, with a stand-in for ngspice
# ----------------------------------------------------------------------------

REPLAY = """\
if grep -q "view, wiring" ../../build/passives/cell.spice; then
    cp "$WIRING_TABLE" ../../build/passives/run.txt
else
    cp "$CELL_TABLE" ../../build/passives/run.txt
fi
: > "$4"
"""


class SimulationTest(unittest.TestCase):

    def setUp(self):
        work = tempfile.mkdtemp(prefix="passives_run_")
        self.addCleanup(shutil.rmtree, work)
        self.bench = os.path.join(work, "tb", "passives")
        self.out = os.path.join(work, "build", "passives")
        self.tools = os.path.join(work, "tools")
        for folder in (self.bench, self.out, self.tools):
            os.makedirs(folder)
        for name, value in (("BENCH", self.bench), ("OUT", self.out)):
            patcher = mock.patch.object(passives, name, value)
            patcher.start()
            self.addCleanup(patcher.stop)

    def stand_in(self, script, **environment):
        path = os.path.join(self.tools, "ngspice")
        with open(path, "w", encoding="utf-8") as handle:
            handle.write("#!/bin/sh\n" + script)
        os.chmod(path, stat.S_IRWXU)
        environment["PATH"] = self.tools + os.pathsep + os.environ.get("PATH", "")
        patcher = mock.patch.dict(os.environ, environment)
        patcher.start()
        self.addCleanup(patcher.stop)

    def check_cell(self, cell):
        with contextlib.redirect_stdout(io.StringIO()):
            return passives.check_cell(cell, case("netlists"), case("netlists"))

    def simulate(self):
        netlist = case("netlists/%s.spice" % PHOTODIODE)
        return passives.simulate(PHOTODIODE, "extracted", "cell", kind(PHOTODIODE), netlist)

    def assert_fatal(self, reason, function, *arguments):
        with self.assertRaises(passives.Fatal) as caught:
            function(*arguments)
        self.assertIn(reason, str(caught.exception))

    def test_cell_checked_through_its_runs(self):
        self.stand_in(REPLAY, CELL_TABLE=case("photodiode_exact.txt"),
                      WIRING_TABLE=case("photodiode_wiring.txt"))
        rows = self.check_cell(PHOTODIODE)
        self.assertEqual(passives.judge(rows), [])
        self.assertEqual([(row.figure, row.view) for row in rows],
                         [("Cj(K,A)", "extracted"), ("C(K,A)", "extracted cell"),
                          ("C(K,A)", "extracted wiring"), ("Cj(K,A)", "schematic")])
        with open(os.path.join(self.out, "%s.extracted.wiring.spice" % PHOTODIODE),
                  encoding="utf-8") as handle:
            self.assertNotIn("sky130_fd_pr__diode_pw2nd_05v5", handle.read())

    def test_mim_wiring_reported(self):
        self.stand_in(REPLAY, CELL_TABLE=case("mim_exact.txt"), WIRING_TABLE=case("absent.txt"))
        rows = self.check_cell(MIM)
        wiring = [row for row in rows if row.view == "extracted wiring"]
        self.assertEqual(len(wiring), 1)
        self.assertAlmostEqual(wiring[0].simulated / 2.59798e-15, 1, places=12)

    def test_missing_netlist_fails(self):
        self.stand_in(REPLAY, CELL_TABLE=case("resistor_exact.txt"),
                      WIRING_TABLE=case("absent.txt"))
        self.assert_fatal("no such netlist", self.check_cell, RESISTOR)

    def test_ngspice_exit_fails(self):
        self.stand_in('echo "fake run" > "$4"\nexit 3\n')
        self.assert_fatal("failed (exit 3", self.simulate)

    def test_ngspice_logged_error_fails(self):
        self.stand_in('echo "Error: unknown subckt: passive" > "$4"\n')
        self.assert_fatal("failed (exit 0", self.simulate)
        self.assert_fatal("Error: unknown subckt: passive", self.simulate)

    def test_ngspice_time_out_fails(self):
        self.stand_in("exec sleep 10\n")
        with mock.patch.object(passives, "TIMEOUT", 1):
            self.assert_fatal("ran past 1 s", self.simulate)

    def test_ngspice_without_table_fails(self):
        self.stand_in(': > "$4"\n')
        path, _ = self.simulate()
        self.assert_fatal("no such table", passives.read_table, path, kind(PHOTODIODE))

    def test_ngspice_absent_fails(self):
        with mock.patch.dict(os.environ, {"PATH": self.tools}):
            self.assert_fatal("ngspice is not on PATH", self.simulate)


# ----------------------------------------------------------------------------
# Kit constants
# ----------------------------------------------------------------------------

# Kit lines that the hand calculations follow, beside the typed values.
FORMULAS = (
    ("sky130.lib.spice", None, ".lib tt .param MC_MM_SWITCH=0 .param MC_PR_SWITCH=0"),
    ("sky130.lib.spice", None, ".include continuous/parameters_fet_tt.spice "
                               ".include continuous/parameters_res_nom.spice "
                               ".include continuous/parameters_cap_nom.spice"),
    (passives.CAPACITORS, passives.MIM_MODEL, "+ lc = {l+sw_cap_mim_dw*1e6}"),
    (passives.CAPACITORS, passives.MIM_MODEL, "+ carea = {sw_cap_mim_ca*wc*lc*(1+"),
    (passives.CAPACITORS, passives.MIM_MODEL, "c1 c0 c1 c = {carea}"),
    (passives.RESISTORS, passives.RESISTOR_MODEL, "rbody rb r1 rbody_model w = {weff} l = {leff}"),
    (passives.RESISTORS, passives.RESISTOR_MODEL,
     ".model rhead_model r + rsh = {rhead_ps*sw_poly_head_res*(1+"),
    (passives.RESISTORS, passives.RESISTOR_MODEL,
     ".model rbody_model r + rsh = {sw_sky130_fd_pr__res_high_po_rs*(1+"),
    (passives.RESISTORS, passives.RESISTOR_MODEL,
     "+ tc1 = {tc1sky130_fd_pr__res_generic_pobody} tc2 = {tc2sky130_fd_pr__res_generic_pobody}"),
    (passives.DIODES, passives.DIODE_MODEL,
     "Dsky130_fd_pr__diode_pw2nd_05v5 a c ndiode area = {area} pj = {perim}"),
    (passives.DIODES, passives.DIODE_MODEL, "+ tlevc = 1"),
)


class KitTest(unittest.TestCase):

    def parameters(self):
        found = {name: value for name, value in vars(passives).items()
                 if isinstance(value, passives.Parameter)}
        self.assertGreater(len(found), 20)
        return found

    def test_typed_values_match_kit(self):
        for name, parameter in sorted(self.parameters().items()):
            with self.subTest(parameter=name):
                text = kit_text(parameter.file, parameter.block)
                before, after = parameter.text.split("#")
                numbers = re.findall(re.escape(before) + NUMBER + re.escape(after), text)
                self.assertEqual(len(numbers), 1, "%r in %s" % (parameter.text, parameter.file))
                self.assertEqual(float(numbers[0]), parameter.value)

    def test_formulas_match_kit(self):
        for name, block, line in FORMULAS:
            with self.subTest(line=line):
                self.assertIn(line, kit_text(name, block))

    def test_head_has_no_temperature_terms(self):
        text = kit_text(passives.RESISTORS, passives.RESISTOR_MODEL)
        head = text[text.index(".model rhead_model"):text.index(".model rbody_model")]
        self.assertNotIn("tc1", head)
        self.assertNotIn("tc2", head)

    def test_tt_section_includes_each_file(self):
        text = kit_text("sky130.lib.spice")
        section = text[text.index(".lib tt "):text.index(".endl tt")]
        for name in sorted({parameter.file for parameter in self.parameters().values()}):
            with self.subTest(file=name):
                self.assertIn(".include %s" % name, section)


if __name__ == "__main__":
    unittest.main()
