# ----------------------------------------------------------------------------
# test_resistor_body.py : body check on built and altered resistors
# ----------------------------------------------------------------------------

import importlib.util
import os
import random
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

import built_cells

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(ROOT, "checks", "resistor_body.py")
CONFIG = "signoff/readout.toml"

NARROW = "res_hpo_w690_l2000_s1"
WIDE = "res_hpo_w1410_l5000_s1"
SERIES = "res_hpo_w350_l10000_s4"
MATRIX = (NARROW, WIDE, SERIES)
NFET = "nfet_w1000_l500_nf2"

SIZES = {
    NARROW: "w 0.69 l 2 um",
    WIDE:   "w 1.41 l 5 um",
    SERIES: "w 0.35 l 10 um",
}

specification = importlib.util.spec_from_file_location("resistor_body", CHECK)
resistor_body = importlib.util.module_from_spec(specification)
specification.loader.exec_module(resistor_body)
PROPERTIES = resistor_body.properties_path()
LAYERS = resistor_body.kit_layers(PROPERTIES)


# ----------------------------------------------------------------------------
# Layout edits
# ----------------------------------------------------------------------------

def index_of(layout, layer):
    return layout.layer(*LAYERS[layer])


def region_of(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(index_of(layout, layer)))


def replace(layout, cell, layer, region):
    shapes = cell.shapes(index_of(layout, layer))
    shapes.clear()
    shapes.insert(region)


def bodies(layout, cell):
    body = region_of(layout, cell, "poly") & region_of(layout, cell, "poly.res")
    return sorted(body.merged().each(), key=lambda polygon: polygon.bbox().left)


def stretch(axis, step):
    # Every box that reaches past a cut just inside the first body grows by
    # the step and every one beyond it moves, so only that body's size
    # changes along the axis and the rest of the cell follows.
    def edit(layout, cell):
        first = bodies(layout, cell)[0].bbox()
        cut = (first.left if axis == "x" else first.bottom) + 1
        for index in layout.layer_indexes():
            for shape in list(cell.shapes(index).each()):
                if shape.is_text():
                    position = shape.text_pos
                    if (position.x if axis == "x" else position.y) > cut:
                        shape.text_pos = position + (db.Vector(step, 0) if axis == "x"
                                                     else db.Vector(0, step))
                    continue
                if not shape.is_box():
                    raise AssertionError("stretch expects boxes, found %s" % shape)
                box = shape.box
                if axis == "x":
                    low, high = box.left, box.right
                else:
                    low, high = box.bottom, box.top
                high += step if high > cut else 0
                low += step if low > cut else 0
                shape.box = (db.Box(low, box.bottom, high, box.top) if axis == "x"
                             else db.Box(box.left, low, box.right, high))
    return edit


def shorten(position, step):
    # The poly.res of one segment loses the step at its lower end, which
    # the lower head's poly takes up.
    def edit(layout, cell):
        shapes = cell.shapes(index_of(layout, "poly.res"))
        marked = sorted(shapes.each(), key=lambda shape: shape.box.left)[position]
        box = marked.box
        marked.box = db.Box(box.left, box.bottom + step, box.right, box.top)
    return edit


def clear_layer(layer):
    def edit(layout, cell):
        cell.shapes(index_of(layout, layer)).clear()
    return edit


def uncover(marker, position):
    def edit(layout, cell):
        body = bodies(layout, cell)[position].bbox()
        hole = db.Region(body.enlarged(0, 10))
        replace(layout, cell, marker, region_of(layout, cell, marker) - hole)
    return edit


def rotate(layout, cell):
    cell.transform(db.Trans(db.Trans.R90))


def remove_upper_slots(layout, cell):
    middle = bodies(layout, cell)[0].bbox().center().y
    shapes = cell.shapes(index_of(layout, "licon"))
    for shape in list(shapes.each()):
        box = shape.box
        if box.bottom > middle and sorted((box.width(), box.height())) == [190, 2000]:
            shape.delete()


def head_on_long_side(layout, cell):
    # The upper head's poly goes, and a head with a slot across it meets
    # the body's right side instead. The head runs over the guard ring, so
    # the ring's licons go first, lest they join the new slot.
    licons = cell.shapes(index_of(layout, "licon"))
    for shape in list(licons.each()):
        if sorted((shape.box.width(), shape.box.height())) != [190, 2000]:
            shape.delete()
    body = bodies(layout, cell)[0].bbox()
    poly = region_of(layout, cell, "poly") - db.Region(db.Box(body.left, body.top, body.right,
                                                              body.top + 10000))
    bottom = body.bottom + 500
    head = db.Box(body.right, bottom, body.right + 2160, bottom + 350)
    replace(layout, cell, "poly", poly + db.Region(head))
    slot = db.Box(head.left + 80, bottom + 80, head.left + 2080, bottom + 270)
    cell.shapes(index_of(layout, "licon")).insert(slot)


def notch_corner(layout, cell):
    body = bodies(layout, cell)[0].bbox()
    notch = db.Region(db.Box(body.left, body.top - 5, body.left + 5, body.top))
    replace(layout, cell, "poly.res", region_of(layout, cell, "poly.res") - notch)


def rename(layout, cell):
    cell.name = "other"


def in_order(*edits):
    def edit(layout, cell):
        for step in edits:
            step(layout, cell)
    return edit


# ----------------------------------------------------------------------------
# SPICE edits
# ----------------------------------------------------------------------------

def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("XR")]


def set_length(segment, length):
    def edit(text):
        pattern = re.compile(r"^(%s .* l=)\S+$" % segment, re.MULTILINE)
        patched, count = pattern.subn(r"\g<1>" + length, text)
        if count != 1:
            raise AssertionError("no line of %s to change" % segment)
        return patched
    return edit


def drop(segment):
    def edit(text):
        lines = text.splitlines(True)
        kept = [line for line in lines if not line.startswith(segment + " ")]
        if len(kept) != len(lines) - 1:
            raise AssertionError("no line of %s to drop" % segment)
        return "".join(kept)
    return edit


def before_ends(line):
    def edit(text):
        return text.replace(".ends", line + "\n.ends", 1)
    return edit


def substitute(old, new):
    def edit(text):
        if old not in text:
            raise AssertionError("%r is not in the SPICE" % old)
        return text.replace(old, new)
    return edit


def reverse_devices(text):
    devices = device_lines(text)
    lines = iter(reversed(devices))
    return "\n".join(next(lines) if line in devices else line
                     for line in text.splitlines()) + "\n"


def spice_in_order(*edits):
    def edit(text):
        for step in edits:
            text = step(text)
        return text
    return edit


# ----------------------------------------------------------------------------
# Layer property edits
# ----------------------------------------------------------------------------

def replace_once(text, old, new):
    if text.count(old) != 1:
        raise AssertionError("%r is not in the layer properties exactly once" % old)
    return text.replace(old, new)


def without_entry(entry):
    def patch(text):
        block = re.compile(r"\s*<properties>(?:(?!</?properties>).)*?<name>%s - [^<]*</name>"
                           r"(?:(?!</?properties>).)*</properties>" % re.escape(entry), re.DOTALL)
        patched, count = block.subn("", text)
        if count != 1:
            raise AssertionError("%s is not in the layer properties exactly once" % entry)
        return patched
    return patch


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

class ResistorBodyTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.built = built_cells.build("resistor_body_", MATRIX + (NFET,))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.built)

    def setUp(self):
        self.work = tempfile.mkdtemp(prefix="resistor_body_case_")
        self.addCleanup(shutil.rmtree, self.work)

    # helpers

    def gds(self, cell):
        return os.path.join(self.built, "gds", cell + ".gds")

    def spice(self, cell):
        return os.path.join(self.built, "spice", cell + ".spice")

    def copy(self, cell, layout_edit=None, spice_edit=None, name="copy"):
        gds = os.path.join(self.work, "%s_%s.gds" % (cell, name))
        spice = os.path.join(self.work, "%s_%s.spice" % (cell, name))
        layout = db.Layout()
        layout.read(self.gds(cell))
        if layout_edit is not None:
            layout_edit(layout, layout.cell(cell))
        layout.write(gds)
        with open(self.spice(cell)) as stream:
            text = stream.read()
        if spice_edit is not None:
            text = spice_edit(text)
        with open(spice, "w") as stream:
            stream.write(text)
        return gds, spice

    def garbled(self, cell, content, name):
        gds = os.path.join(self.work, "%s_%s.gds" % (cell, name))
        with open(gds, "wb") as stream:
            stream.write(content)
        return gds

    def run_check(self, *arguments, environment=None):
        return subprocess.run([sys.executable, CHECK] + list(arguments),
                              cwd=ROOT, capture_output=True, text=True, env=environment)

    def errors(self, result, cell):
        prefix = "error: %s: " % cell
        return [line[len(prefix):] for line in result.stdout.splitlines()
                if line.startswith(prefix)]

    def assert_pass(self, gds, spice, cell, environment=None):
        result = self.run_check(gds, spice, cell, environment=environment)
        output = result.stdout + result.stderr
        self.assertEqual(result.returncode, 0, output)
        self.assertEqual(result.stdout.splitlines()[-1], "resistor_body %s: PASS" % cell, output)

    def assert_fail(self, gds, spice, cell, *reasons, environment=None):
        result = self.run_check(gds, spice, cell, environment=environment)
        output = result.stdout + result.stderr
        self.assertEqual(result.returncode, 1, output)
        self.assertEqual(result.stdout.splitlines()[-1], "resistor_body %s: FAIL" % cell, output)
        for reason in reasons:
            self.assertIn(reason, result.stdout, output)
        return result

    def assert_mismatches(self, gds, spice, cell, expected):
        result = self.assert_fail(gds, spice, cell)
        found = [re.sub(r" at \(.*", "", error) for error in self.errors(result, cell)]
        self.assertEqual(found, expected, result.stdout)

    def configuration(self, text, name="readout.toml"):
        path = os.path.join(self.work, name)
        with open(path, "w") as stream:
            stream.write(text)
        return path

    def library(self, cells, schematic=True):
        listed = ", ".join('"%s"' % cell for cell in cells)
        text = ('[library]\ncells      = [%s]\nlayout     = "%s/gds/{cell}.gds"\n'
                % (listed, self.built))
        if schematic:
            text += 'schematic  = "%s/spice/{cell}.spice"\n' % self.built
        return text

    def run_configuration(self, config, environment=None):
        arguments = [] if config is None else ["--config", config]
        result = self.run_check(*arguments, environment=environment)
        return result, result.stdout + result.stderr

    def assert_configuration_fails(self, config, counts, reasons, environment=None):
        result, output = self.run_configuration(config, environment)
        self.assertEqual(result.returncode, 1, output)
        self.assertEqual(result.stdout.splitlines()[-1],
                         "resistor_body %s: FAIL%s" % (config, counts), output)
        for reason in reasons:
            self.assertIn(reason, result.stdout, output)

    def kit_copy(self, patch=None, name="copy"):
        # The kit's layer properties, copied under the made-up kit nokit and
        # patched there.
        root = os.path.join(self.work, name)
        folder = os.path.join(root, "nokit", "libs.tech", "klayout", "tech")
        os.makedirs(folder)
        with open(PROPERTIES) as stream:
            text = stream.read()
        if patch is not None:
            text = patch(text)
        with open(os.path.join(folder, "nokit.lyp"), "w") as stream:
            stream.write(text)
        environment = dict(os.environ)
        environment.update(PDK_ROOT=root, PDK="nokit")
        return environment

    # built cells

    def test_matrix_cells_pass(self):
        for cell in MATRIX:
            with self.subTest(cell=cell):
                self.assert_pass(self.gds(cell), self.spice(cell), cell)

    def test_untouched_copies_pass(self):
        for cell in MATRIX:
            with self.subTest(cell=cell):
                self.assert_pass(*self.copy(cell), cell)

    def test_rotated_cell_passes(self):
        # Turned a quarter, the length runs across the page, and only the
        # heads tell it from the width.
        for cell in MATRIX:
            with self.subTest(cell=cell):
                self.assert_pass(*self.copy(cell, rotate), cell)

    # drawn sizes

    def test_longer_body_fails(self):
        for cell, spice, drawn in ((NARROW, "w 0.69 l 2 um", "w 0.69 l 2.005 um"),
                                   (WIDE, "w 1.41 l 5 um", "w 1.41 l 5.005 um")):
            with self.subTest(cell=cell):
                gds, schematic = self.copy(cell, stretch("y", 5))
                self.assert_mismatches(gds, schematic, cell,
                                       ["XR0 is %s in the SPICE, drawn %s" % (spice, drawn)])

    def test_longer_series_bodies_fail(self):
        gds, spice = self.copy(SERIES, stretch("y", 5))
        self.assert_mismatches(gds, spice, SERIES, [
            "XR%d is w 0.35 l 10 um in the SPICE, drawn w 0.35 l 10.005 um" % segment
            for segment in range(4)])

    def test_shorter_body_fails(self):
        for cell, spice, drawn in ((NARROW, "w 0.69 l 2 um", "w 0.69 l 1.995 um"),
                                   (WIDE, "w 1.41 l 5 um", "w 1.41 l 4.995 um")):
            with self.subTest(cell=cell):
                gds, schematic = self.copy(cell, stretch("y", -5))
                self.assert_mismatches(gds, schematic, cell,
                                       ["XR0 is %s in the SPICE, drawn %s" % (spice, drawn)])

    def test_one_series_body_shorter_fails(self):
        for position in (0, 3):
            with self.subTest(position=position):
                gds, spice = self.copy(SERIES, shorten(position, 5), name=str(position))
                result = self.assert_fail(gds, spice, SERIES,
                                          "is w 0.35 l 10 um in the SPICE, drawn w 0.35 l 9.995 um")
                self.assertEqual(len(self.errors(result, SERIES)), 1, result.stdout)

    def test_wider_body_fails(self):
        for cell, spice, drawn in ((NARROW, "w 0.69 l 2 um", "w 0.695 l 2 um"),
                                   (WIDE, "w 1.41 l 5 um", "w 1.415 l 5 um")):
            with self.subTest(cell=cell):
                gds, schematic = self.copy(cell, stretch("x", 5))
                self.assert_mismatches(gds, schematic, cell,
                                       ["XR0 is %s in the SPICE, drawn %s" % (spice, drawn)])

    def test_one_series_body_wider_fails(self):
        gds, spice = self.copy(SERIES, stretch("x", 5))
        result = self.assert_fail(gds, spice, SERIES,
                                  "is w 0.35 l 10 um in the SPICE, drawn w 0.355 l 10 um")
        self.assertEqual(len(self.errors(result, SERIES)), 1, result.stdout)

    def test_off_grid_body_fails(self):
        gds, spice = self.copy(NARROW, stretch("y", 2))
        self.assert_fail(gds, spice, NARROW, "is off the 5 nm grid",
                         "XR0 is w 0.69 l 2 um in the SPICE, drawn w 0.69 l 2.002 um")

    # markers, shape and heads

    def test_missing_marker_fails(self):
        for marker in ("rpm", "poly.res", "psdm", "npc"):
            for cell in (NARROW, SERIES):
                with self.subTest(marker=marker, cell=cell):
                    gds, spice = self.copy(cell, clear_layer(marker), name=marker)
                    name = resistor_body.name_of(LAYERS, marker)
                    if marker == "poly.res":
                        segments = 4 if cell == SERIES else 1
                        consequence = "the SPICE has %d segments, the GDS 0 bodies" % segments
                    else:
                        consequence = "is not wholly inside %s" % name
                    self.assert_fail(gds, spice, cell, "no shapes on %s" % name, consequence,
                                     "XR0 (%s) has no drawn body" % SIZES[cell])

    def test_marker_off_one_body_fails(self):
        for marker in ("rpm", "psdm", "npc"):
            with self.subTest(marker=marker):
                gds, spice = self.copy(SERIES, uncover(marker, 2), name=marker)
                result = self.assert_fail(gds, spice, SERIES,
                                          "is not wholly inside %s"
                                          % resistor_body.name_of(LAYERS, marker),
                                          "has no drawn body")
                self.assertNotIn("no shapes on", result.stdout)

    def test_body_not_rectangle_fails(self):
        gds, spice = self.copy(NARROW, notch_corner)
        self.assert_fail(gds, spice, NARROW, "is not a rectangle",
                         "XR0 (w 0.69 l 2 um) has no drawn body")

    def test_head_without_slots_fails(self):
        gds, spice = self.copy(NARROW, remove_upper_slots)
        self.assert_fail(gds, spice, NARROW, "without a 0.19 x 2 um licon slot touches",
                         "touches 1 contact head, not two")

    def test_heads_not_opposite_fail(self):
        gds, spice = self.copy(NARROW, head_on_long_side)
        self.assert_fail(gds, spice, NARROW, "do not touch it on opposite sides (bottom and right)",
                         "XR0 (w 0.69 l 2 um) has no drawn body")

    # SPICE sizes

    def test_spice_length_changed_fails(self):
        for length, text in (("2.005", "l 2.005"), ("1.995", "l 1.995")):
            with self.subTest(length=length):
                gds, spice = self.copy(NARROW, spice_edit=set_length("XR0", length), name=length)
                self.assert_mismatches(gds, spice, NARROW, [
                    "XR0 is w 0.69 %s um in the SPICE, drawn w 0.69 l 2 um" % text])

    def test_spice_length_off_grid_fails(self):
        gds, spice = self.copy(NARROW, spice_edit=set_length("XR0", "2.0001"))
        self.assert_fail(gds, spice, NARROW, "XR0 (w 0.69 l 2.0001 um) is off the 5 nm grid")

    def test_spice_width_other_than_bin_fails(self):
        gds, spice = self.copy(NARROW, spice_edit=substitute("l=2", "l=2 w=0.7"))
        self.assert_fail(gds, spice, NARROW, "XR0 has w 0.7 um, but its model")

    def test_segment_missing_fails(self):
        gds, spice = self.copy(SERIES, spice_edit=drop("XR2"))
        result = self.assert_fail(gds, spice, SERIES, "the SPICE has 3 segments, the GDS 4 bodies")
        self.assertEqual(sum("has no segment in the SPICE" in error
                             for error in self.errors(result, SERIES)), 1, result.stdout)

    def test_extra_segment_fails(self):
        extra = "XR4 N n4 B sky130_fd_pr__res_high_po_0p35 l=10"
        for cell, line in ((SERIES, extra),
                           (NARROW, extra.replace("0p35 l=10", "0p69 l=2"))):
            with self.subTest(cell=cell):
                gds, spice = self.copy(cell, spice_edit=before_ends(line))
                segments = 5 if cell == SERIES else 2
                bodies = 4 if cell == SERIES else 1
                self.assert_fail(gds, spice, cell,
                                 "the SPICE has %d segments, the GDS %d bodies"
                                 % (segments, bodies),
                                 "XR4 (%s) has no drawn body" % SIZES[cell])

    def test_no_segment_fails(self):
        edit = spice_in_order(*(drop("XR%d" % segment) for segment in range(4)))
        gds, spice = self.copy(SERIES, spice_edit=edit)
        self.assert_fail(gds, spice, SERIES, "no res_high_po segment in the SPICE")

    # unequal bodies

    def unequal(self, lengths, order, name):
        # Segment 1 drawn 9 um long and segment 3 8 um, against SPICE
        # lengths for them in the given order of listing.
        edits = [set_length("XR1", lengths[0]), set_length("XR3", lengths[1])]
        if order == "reversed":
            edits.append(reverse_devices)
        return self.copy(SERIES, in_order(shorten(1, 1000), shorten(3, 2000)),
                         spice_in_order(*edits), name)

    def test_unequal_bodies_pass_in_either_order(self):
        for order in ("listed", "reversed"):
            with self.subTest(order=order):
                gds, spice = self.unequal(("9", "8"), order, order)
                self.assert_pass(gds, spice, SERIES)

    def test_unequal_bodies_swapped_fail(self):
        for order in ("listed", "reversed"):
            with self.subTest(order=order):
                gds, spice = self.unequal(("8", "9.005"), order, order)
                self.assert_mismatches(gds, spice, SERIES, [
                    "XR3 is w 0.35 l 9.005 um in the SPICE, drawn w 0.35 l 9 um"])

    def test_unequal_body_mismatch_names_its_segment(self):
        cases = {
            ("9.005", "8"): ["XR1 is w 0.35 l 9.005 um in the SPICE, drawn w 0.35 l 9 um"],
            ("9", "8.005"): ["XR3 is w 0.35 l 8.005 um in the SPICE, drawn w 0.35 l 8 um"],
            ("9.005", "7.995"): ["XR1 is w 0.35 l 9.005 um in the SPICE, drawn w 0.35 l 9 um",
                                 "XR3 is w 0.35 l 7.995 um in the SPICE, drawn w 0.35 l 8 um"],
        }
        for lengths, expected in cases.items():
            for order in ("listed", "reversed"):
                with self.subTest(lengths=lengths, order=order):
                    gds, spice = self.unequal(lengths, order, order)
                    result = self.assert_fail(gds, spice, SERIES)
                    found = sorted(re.sub(r" at \(.*", "", error)
                                   for error in self.errors(result, SERIES))
                    self.assertEqual(found, expected, result.stdout)

    # unusable input

    def test_missing_file_fails(self):
        absent_gds = os.path.join(self.work, "absent.gds")
        absent_spice = os.path.join(self.work, "absent.spice")
        self.assert_fail(absent_gds, self.spice(NARROW), NARROW, "no such file: %s" % absent_gds)
        self.assert_fail(self.gds(NARROW), absent_spice, NARROW, "no such file: %s" % absent_spice)

    def test_garbled_gds_fails(self):
        with open(self.gds(SERIES), "rb") as stream:
            content = stream.read()
        noise = random.Random(130)
        random_bytes = bytes(noise.randrange(256) for _ in range(len(content)))
        cases = {
            "half": (content[:len(content) // 2], "cannot read"),
            "last_record_cut": (content[:-4], "cannot read"),
            "random": (random_bytes, "is not a GDSII stream"),
            "header_then_random": (content[:4] + random_bytes[4:], "cannot read"),
            "empty": (b"", "is not a GDSII stream"),
            "text": (b"res_hpo_w350_l10000_s4\n" * 40, "is not a GDSII stream"),
        }
        for name, (data, reason) in cases.items():
            with self.subTest(case=name):
                gds = self.garbled(SERIES, data, name)
                self.assert_fail(gds, self.spice(SERIES), SERIES, reason)

    def test_missing_top_cell_fails(self):
        gds, spice = self.copy(WIDE, rename)
        self.assert_fail(gds, spice, WIDE, "no cell %s in" % WIDE)

    def test_unparsable_spice_fails(self):
        line = "XR0 P N B sky130_fd_pr__res_high_po_0p69 l=2"
        cases = {
            "no length": (substitute(line, line[:-4]), "no l: "),
            "length not a number": (substitute("l=2", "l=2u"), "l=2u is not a positive length"),
            "zero length": (substitute("l=2", "l=0"), "l=0 is not a positive length"),
            "length overflows": (substitute("l=2", "l=1e999999999"), "is not a positive length"),
            "length twice": (substitute("l=2", "l=2 l=2"), "parameter l given twice"),
            "other parameter": (substitute("l=2", "l=2 m=2"), "parameter m, which this check"),
            "two nets": (substitute("P N B", "P N"), "not three nets and a model"),
            "parameter first": (substitute("B sky130", "l=2 B sky130"),
                                "not three nets and a model"),
            "resistor element": (before_ends("R1 P N 1k"), "not a subcircuit instance"),
            "param card": (before_ends(".param l=2"), "not a subcircuit instance"),
            "no subcircuit": (substitute(".subckt %s" % NARROW, ".subckt other"),
                              "no subcircuit %s in" % NARROW),
            "no ends": (substitute(".ends", ""), "has no .ends"),
            "stray continuation": (lambda text: "+ l=2\n" + text, "continuation of nothing"),
        }
        for name, (edit, reason) in cases.items():
            with self.subTest(case=name):
                gds, spice = self.copy(NARROW, spice_edit=edit, name=name.replace(" ", "_"))
                self.assert_fail(gds, spice, NARROW, reason)

    def test_binary_spice_fails(self):
        _, spice = self.copy(NARROW)
        with open(spice, "wb") as stream:
            stream.write(bytes(random.Random(131).randrange(128, 256) for _ in range(400)))
        self.assert_fail(self.gds(NARROW), spice, NARROW, "cannot read %s" % spice)

    def test_model_outside_bins_fails(self):
        for model in ("sky130_fd_pr__res_high_po_5p73", "sky130_fd_pr__res_high_po",
                      "sky130_fd_pr__res_xhigh_po_0p69"):
            with self.subTest(model=model):
                gds, spice = self.copy(NARROW, spice_edit=substitute(
                    "sky130_fd_pr__res_high_po_0p69 ", model + " "), name=model)
                self.assert_fail(gds, spice, NARROW, "model %s is none of" % model)

    def test_spice_written_loosely_passes(self):
        # Case, spacing around the equals sign, a continuation line and an
        # inline comment are all plain SPICE.
        edit = substitute("XR0 P N B sky130_fd_pr__res_high_po_0p69 l=2",
                          "xr0 P N B SKY130_FD_PR__RES_HIGH_PO_0P69 ; body\n+ L = 2.000 w=0.69")
        self.assert_pass(*self.copy(NARROW, spice_edit=edit), NARROW)

    # kit layer properties

    def test_kit_copy_passes(self):
        self.assert_pass(self.gds(NARROW), self.spice(NARROW), NARROW, self.kit_copy())

    def test_kit_entry_missing_fails(self):
        for entry in ("poly.res", "rpm.drawing", "npc.drawing"):
            with self.subTest(entry=entry):
                environment = self.kit_copy(without_entry(entry), entry)
                self.assert_fail(self.gds(NARROW), self.spice(NARROW), NARROW,
                                 "no entry %s in" % entry, environment=environment)

    def test_kit_entry_garbled_fails(self):
        environment = self.kit_copy(
            lambda text: replace_once(text, "psdm.drawing - 94/20", "psdm.drawing - 94/2O"))
        self.assert_fail(self.gds(NARROW), self.spice(NARROW), NARROW,
                         "garbled entry psdm.drawing in", environment=environment)

    def test_kit_properties_truncated_fails(self):
        environment = self.kit_copy(lambda text: text[:len(text) // 2])
        self.assert_fail(self.gds(NARROW), self.spice(NARROW), NARROW, "cannot read",
                         environment=environment)

    def test_kit_unset_fails(self):
        environment = dict(os.environ)
        environment.pop("PDK_ROOT", None)
        self.assert_fail(self.gds(NARROW), self.spice(NARROW), NARROW, "PDK_ROOT is not set",
                         environment=environment)
        self.assert_configuration_fails(CONFIG, "", ["PDK_ROOT is not set"],
                                        environment=environment)

    def test_kit_empty_fails(self):
        for variable in ("PDK_ROOT", "PDK"):
            with self.subTest(variable=variable):
                environment = dict(os.environ)
                environment[variable] = ""
                self.assert_fail(self.gds(NARROW), self.spice(NARROW), NARROW, "%s is empty" % variable,
                                 environment=environment)

    # sign-off configuration, read against build/ of make cells

    def test_configuration_resistors_pass(self):
        for config in (CONFIG, None):
            with self.subTest(config=config):
                result, output = self.run_configuration(config)
                self.assertEqual(result.returncode, 0, output)
                self.assertEqual(result.stdout.splitlines()[-1],
                                 "resistor_body %s: PASS, 3 of 3 cells" % CONFIG, output)
                for cell in MATRIX:
                    self.assertIn("resistor_body %s: PASS" % cell, result.stdout, output)

    def test_configuration_damaged_cell_fails(self):
        gds, _ = self.copy(SERIES, stretch("y", 5))
        _, spice = self.copy(NARROW, spice_edit=set_length("XR0", "2.005"))
        config = self.configuration(
            self.library(MATRIX + (NFET,))
            + '\n[[cell]]\nname       = "%s"\nlayout     = "%s"\n' % (SERIES, gds)
            + '\n[[cell]]\nname       = "%s"\nschematic  = "%s"\n' % (NARROW, spice))
        self.assert_configuration_fails(config, ", 1 of 3 cells pass", [
            "resistor_body %s: PASS" % WIDE,
            "resistor_body %s: FAIL" % SERIES,
            "resistor_body %s: FAIL" % NARROW,
            "error: %s: XR0 is w 0.69 l 2.005 um in the SPICE, drawn w 0.69 l 2 um" % NARROW,
        ])

    def test_configuration_included_cells_checked(self):
        listed = self.configuration(self.library((WIDE, "res_hpo_w690_l3000_s2")), "listed.toml")
        config = self.configuration('include = "%s"\n' % listed)
        self.assert_configuration_fails(config, ", 1 of 2 cells pass", [
            "resistor_body %s: PASS" % WIDE,
            "no such file: %s/spice/res_hpo_w690_l3000_s2.spice" % self.built,
        ])

    def test_configuration_without_resistor_fails(self):
        config = self.configuration(self.library((NFET,)))
        self.assert_configuration_fails(config, "", ["no cell of %s matches res_hpo_*" % config])

    def test_configuration_without_schematic_fails(self):
        config = self.configuration(self.library(MATRIX, schematic=False))
        self.assert_configuration_fails(config, ", 0 of 3 cells pass",
                                        ["no schematic is configured for %s" % NARROW])

    def test_configuration_garbled_fails(self):
        config = self.configuration(self.library(MATRIX)[:40])
        self.assert_configuration_fails(config, "", ["cannot read %s" % config])

    def test_configuration_missing_fails(self):
        config = os.path.join(self.work, "absent.toml")
        self.assert_configuration_fails(config, "", ["no such configuration: %s" % config])


if __name__ == "__main__":
    unittest.main()
