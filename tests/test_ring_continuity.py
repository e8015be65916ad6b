# ----------------------------------------------------------------------------
# test_ring_continuity.py : ring check on built and damaged cells
# ----------------------------------------------------------------------------

import fnmatch
import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
import unittest

import klayout.db as db

import built_cells

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(ROOT, "checks", "ring_continuity.py")
CONFIG = "signoff/readout.toml"

SMALL_RING = "ptap_ring_w1000_h1000_r290"
LARGE_RING = "ptap_ring_w10000_h4000_r410"
NFET = "nfet_w1000_l500_nf2"
CELLS = (SMALL_RING, LARGE_RING, NFET)

specification = importlib.util.spec_from_file_location("ring_continuity", CHECK)
ring_continuity = importlib.util.module_from_spec(specification)
specification.loader.exec_module(ring_continuity)
PROPERTIES = ring_continuity.properties_path()
LAYERS = ring_continuity.kit_layers(PROPERTIES)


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


def opening(layout, cell):
    ring = next(region_of(layout, cell, "tap").merged().each())
    return db.Polygon(list(ring.each_point_hole(0))).bbox()


def cut_slot(layer, width=5):
    # Slot across the left side at mid height, clear of the label on the
    # lower side.
    def edit(layout, cell):
        band = region_of(layout, cell, layer)
        outline = band.bbox()
        middle = outline.center().y
        slot = db.Box(outline.left - 10, middle, outline.center().x, middle + width)
        replace(layout, cell, layer, band - db.Region(slot))
    return edit


def net_labels(layout, cell, net="B"):
    shapes = cell.shapes(index_of(layout, "label"))
    return [shape for shape in shapes.each() if shape.is_text() and shape.text_string == net]


def place_label(layout, cell, point, net="B"):
    cell.shapes(index_of(layout, "label")).insert(db.Text(net, db.Trans(point)))


def remove_labels(layout, cell):
    for shape in net_labels(layout, cell):
        shape.delete()


def move_label(point):
    def edit(layout, cell):
        remove_labels(layout, cell)
        place_label(layout, cell, point)
    return edit


def move_label_to_opening(layout, cell):
    move_label(opening(layout, cell).center())(layout, cell)


def add_box(layer, place):
    def edit(layout, cell):
        cell.shapes(index_of(layout, layer)).insert(place(layout, cell))
    return edit


def outside_ring(layout, cell):
    outline = region_of(layout, cell, "tap").bbox()
    middle = outline.center().y
    return db.Box(outline.right + 100, middle, outline.right + 250, middle + 150)


def inside_clear(layout, cell):
    hole = opening(layout, cell)
    return db.Box(hole.left + 5, hole.top - 155, hole.left + 155, hole.top - 5)


def inside_touching(layout, cell):
    hole = opening(layout, cell)
    return db.Box(hole.left, hole.top - 155, hole.left + 150, hole.top - 5)


def across_tap(layout, cell):
    hole = opening(layout, cell)
    return db.Box(hole.left - 100, hole.top - 155, hole.left + 50, hole.top - 5)


def clear_layer(layer):
    def edit(layout, cell):
        cell.shapes(index_of(layout, layer)).clear()
    return edit


def keep_one(layer, position):
    def edit(layout, cell):
        shapes = cell.shapes(index_of(layout, layer))
        kept = sorted(shape.bbox() for shape in shapes.each())[position]
        shapes.clear()
        shapes.insert(kept)
    return edit


def notch_corner(overlap):
    # The lower left corner square goes, so the left and lower sides meet at
    # one point, or overlap by a square of the given side.
    def edit(layout, cell):
        tap = region_of(layout, cell, "tap")
        outline = tap.bbox()
        hole = opening(layout, cell)
        corner = db.Region(db.Box(outline.left, outline.bottom, hole.left, hole.bottom))
        if overlap:
            corner -= db.Region(db.Box(hole.left - overlap, hole.bottom - overlap,
                                       hole.left, hole.bottom))
        replace(layout, cell, "tap", tap - corner)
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


def with_second_entry(entry, numbers, first):
    # Another entry of the same name, ahead of every other entry or after
    # the last.
    def patch(text):
        second = "<properties><name>%s - %s</name></properties>" % (entry, numbers)
        if first:
            return replace_once(text, "<layer-properties>", "<layer-properties>" + second)
        return replace_once(text, "</layer-properties>", second + "</layer-properties>")
    return patch


def in_order(*edits):
    def edit(layout, cell):
        for step in edits:
            step(layout, cell)
    return edit


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

class RingContinuityTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.built = built_cells.build("ring_continuity_", CELLS)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.built)

    def setUp(self):
        self.work = tempfile.mkdtemp(prefix="ring_continuity_case_")
        self.addCleanup(shutil.rmtree, self.work)

    # helpers

    def gds(self, cell):
        return os.path.join(self.built, "gds", cell + ".gds")

    def damaged(self, cell, edit, name="damaged"):
        layout = db.Layout()
        layout.read(self.gds(cell))
        edit(layout, layout.cell(cell))
        path = os.path.join(self.work, "%s_%s.gds" % (cell, name))
        layout.write(path)
        return path

    def run_check(self, *arguments, environment=None):
        return subprocess.run([sys.executable, CHECK] + list(arguments),
                              cwd=ROOT, capture_output=True, text=True, env=environment)

    def assert_pass(self, path, cell, environment=None):
        result = self.run_check(path, cell, environment=environment)
        output = result.stdout + result.stderr
        self.assertEqual(result.returncode, 0, output)
        self.assertEqual(result.stdout.splitlines()[-1], "ring_continuity %s: PASS" % cell, output)

    def assert_fail(self, path, cell, reason, *options, environment=None):
        result = self.run_check(path, cell, *options, environment=environment)
        output = result.stdout + result.stderr
        self.assertEqual(result.returncode, 1, output)
        self.assertEqual(result.stdout.splitlines()[-1], "ring_continuity %s: FAIL" % cell, output)
        self.assertIn(reason, result.stdout, output)

    def run_configuration(self, config, environment=None):
        result = self.run_check("--config", config, environment=environment)
        return result, result.stdout + result.stderr

    def assert_configuration_fails(self, config, counts, reasons, environment=None):
        result, output = self.run_configuration(config, environment)
        self.assertEqual(result.returncode, 1, output)
        self.assertEqual(result.stdout.splitlines()[-1],
                         "ring_continuity %s: FAIL%s" % (config, counts), output)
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
        return self.kit_environment(root)

    def kit_environment(self, root):
        environment = dict(os.environ)
        environment.update(PDK_ROOT=root, PDK="nokit")
        return environment

    # built cells

    def test_built_cells_pass(self):
        for cell in CELLS:
            with self.subTest(cell=cell):
                self.assert_pass(self.gds(cell), cell)

    def test_other_net_name_fails(self):
        self.assert_fail(self.gds(SMALL_RING), SMALL_RING, "no label VSS", "--net", "VSS")

    # Deliberate test bug: the slots below are cut into copies of a good ring
    # to prove that the check sees an open band.

    def test_tap_slot_fails(self):
        for cell in (SMALL_RING, LARGE_RING):
            with self.subTest(cell=cell):
                path = self.damaged(cell, cut_slot("tap"))
                self.assert_fail(path, cell, "tap 65/44 is not one closed ring")

    def test_met1_slot_fails(self):
        for cell in (SMALL_RING, LARGE_RING):
            with self.subTest(cell=cell):
                path = self.damaged(cell, cut_slot("met1"))
                self.assert_fail(path, cell, "met1 68/20 is not one closed ring")

    def test_li1_slot_fails(self):
        path = self.damaged(SMALL_RING, cut_slot("li1"))
        self.assert_fail(path, SMALL_RING, "li1 67/20 is not one closed ring")

    def test_tap_closed_at_corner_only_fails(self):
        path = self.damaged(SMALL_RING, notch_corner(0))
        self.assert_fail(path, SMALL_RING, "tap 65/44 is not one closed ring")

    def test_tap_closed_by_one_grid_step_passes(self):
        # A bridge of one grid step (5 nm) counts as closed, because the
        # check judges connection and leaves width to drc.
        path = self.damaged(SMALL_RING, notch_corner(5))
        self.assert_pass(path, SMALL_RING)

    # contacts

    def test_no_licon_fails(self):
        for cell in (SMALL_RING, NFET):
            with self.subTest(cell=cell):
                path = self.damaged(cell, clear_layer("licon"))
                self.assert_fail(path, cell, "licon 66/44")

    def test_ring_licons_removed_fails(self):
        # The transistor keeps its own licons, which must not count for the
        # ring.
        def strip(layout, cell):
            licons = region_of(layout, cell, "licon")
            replace(layout, cell, "licon", licons.not_overlapping(region_of(layout, cell, "tap")))
        path = self.damaged(NFET, strip)
        self.assert_fail(path, NFET, "no licon 66/44 joins the tap to the li1 ring")

    def test_no_mcon_fails(self):
        path = self.damaged(SMALL_RING, clear_layer("mcon"))
        self.assert_fail(path, SMALL_RING, "mcon 67/44")

    def test_one_contact_passes(self):
        for layer in ("licon", "mcon"):
            for position in (0, -1):
                with self.subTest(layer=layer, position=position):
                    path = self.damaged(SMALL_RING, keep_one(layer, position))
                    self.assert_pass(path, SMALL_RING)

    def test_licons_off_tap_fail(self):
        def shift(layout, cell):
            licons = region_of(layout, cell, "licon")
            replace(layout, cell, "licon", licons.moved(0, 5000))
        path = self.damaged(SMALL_RING, shift)
        self.assert_fail(path, SMALL_RING, "no licon 66/44 joins the tap to the li1 ring")

    # label

    def test_label_removed_fails(self):
        for cell in (SMALL_RING, NFET):
            with self.subTest(cell=cell):
                path = self.damaged(cell, remove_labels)
                self.assert_fail(path, cell, "68/5")

    def test_label_off_metal_fails(self):
        for cell in (SMALL_RING, LARGE_RING):
            with self.subTest(cell=cell):
                path = self.damaged(cell, move_label_to_opening)
                self.assert_fail(path, cell, "is off the met1 ring")

    def test_label_on_device_metal_fails(self):
        # The source strap of the transistor is met1 of another net.
        path = self.damaged(NFET, move_label(db.Point(2080, 860)))
        self.assert_fail(path, NFET, "is off the met1 ring")

    def test_stray_second_label_fails(self):
        def stray(layout, cell):
            place_label(layout, cell, opening(layout, cell).center())

        def stray_first(layout, cell):
            kept = [shape.text for shape in net_labels(layout, cell)]
            remove_labels(layout, cell)
            stray(layout, cell)
            for text in kept:
                cell.shapes(index_of(layout, "label")).insert(text)

        for order, edit in (("good first", stray), ("stray first", stray_first)):
            with self.subTest(order=order):
                path = self.damaged(SMALL_RING, edit, order.replace(" ", "_"))
                self.assert_fail(path, SMALL_RING, "is off the met1 ring")

    # devices

    def test_poly_outside_fails(self):
        path = self.damaged(NFET, add_box("poly", outside_ring))
        self.assert_fail(path, NFET, "poly 66/20")

    def test_poly_inside_clear_passes(self):
        for cell in (NFET, SMALL_RING):
            with self.subTest(cell=cell):
                path = self.damaged(cell, add_box("poly", inside_clear))
                self.assert_pass(path, cell)

    def test_poly_touching_tap_fails(self):
        for place in (inside_touching, across_tap):
            with self.subTest(place=place.__name__):
                path = self.damaged(NFET, add_box("poly", place), place.__name__)
                self.assert_fail(path, NFET, "poly 66/20")

    def test_poly_inside_and_outside_fails(self):
        orders = {
            "inside first": in_order(add_box("poly", inside_clear), add_box("poly", outside_ring)),
            "outside first": in_order(add_box("poly", outside_ring), add_box("poly", inside_clear)),
        }
        for order, edit in orders.items():
            with self.subTest(order=order):
                path = self.damaged(NFET, edit, order.replace(" ", "_"))
                self.assert_fail(path, NFET, "poly 66/20")

    def test_diff_outside_fails(self):
        path = self.damaged(NFET, add_box("diff", outside_ring))
        self.assert_fail(path, NFET, "diff 65/20")

    # unusable input

    def test_missing_file_fails(self):
        path = os.path.join(self.work, "absent.gds")
        self.assert_fail(path, SMALL_RING, "no such file")

    def test_truncated_gds_fails(self):
        path = os.path.join(self.work, "truncated.gds")
        with open(self.gds(SMALL_RING), "rb") as source, open(path, "wb") as target:
            target.write(source.read(100))
        self.assert_fail(path, SMALL_RING, "cannot read")

    def test_wrong_cell_fails(self):
        self.assert_fail(self.gds(SMALL_RING), LARGE_RING, "no cell %s" % LARGE_RING)

    def test_missing_layer_fails(self):
        path = self.damaged(SMALL_RING, clear_layer("tap"))
        self.assert_fail(path, SMALL_RING, "no shapes on tap 65/44")

    # kit layer properties

    def test_kit_copy_passes(self):
        self.assert_pass(self.gds(SMALL_RING), SMALL_RING, self.kit_copy())

    def test_kit_entry_missing_fails(self):
        for entry in ("licon1.drawing", "met1.label"):
            with self.subTest(entry=entry):
                environment = self.kit_copy(without_entry(entry), entry)
                self.assert_fail(self.gds(SMALL_RING), SMALL_RING, "no entry %s in" % entry,
                                 environment=environment)

    def test_kit_entry_garbled_fails(self):
        environment = self.kit_copy(
            lambda text: replace_once(text, "mcon.drawing - 67/44", "mcon.drawing - 67/4x"))
        self.assert_fail(self.gds(SMALL_RING), SMALL_RING,
                         "garbled entry mcon.drawing in", environment=environment)

    def test_kit_entries_disagree_fails(self):
        for order in ("kit first", "other first"):
            with self.subTest(order=order):
                environment = self.kit_copy(with_second_entry("tap.drawing", "65/45",
                                                              order == "other first"),
                                            order.replace(" ", "_"))
                self.assert_fail(self.gds(SMALL_RING), SMALL_RING,
                                 "entries tap.drawing disagree", environment=environment)

    def test_kit_properties_truncated_fails(self):
        environment = self.kit_copy(lambda text: text[:len(text) // 2])
        self.assert_fail(self.gds(SMALL_RING), SMALL_RING, "cannot read", environment=environment)

    def test_kit_properties_missing_fails(self):
        environment = self.kit_environment(self.work)
        self.assert_fail(self.gds(SMALL_RING), SMALL_RING, "no such layer properties file",
                         environment=environment)
        self.assert_configuration_fails(CONFIG, "", ["no such layer properties file"],
                                        environment=environment)

    def test_kit_unset_fails(self):
        environment = dict(os.environ)
        environment.pop("PDK", None)
        self.assert_fail(self.gds(SMALL_RING), SMALL_RING, "PDK is not set",
                         environment=environment)

    def test_kit_empty_fails(self):
        for variable in ("PDK_ROOT", "PDK"):
            with self.subTest(variable=variable):
                environment = dict(os.environ)
                environment[variable] = ""
                self.assert_fail(self.gds(SMALL_RING), SMALL_RING, "%s is empty" % variable,
                                 environment=environment)

    def test_kit_root_that_is_a_file_fails(self):
        root = os.path.join(self.work, "pdk")
        with open(root, "w"):
            pass
        self.assert_fail(self.gds(SMALL_RING), SMALL_RING, "PDK_ROOT %s is a file, not a folder" % root,
                         environment=self.kit_environment(root))

    # sign-off configuration, read against build/gds of make cells

    def test_configuration_rings_pass(self):
        with open(os.path.join(ROOT, CONFIG), "rb") as stream:
            cells = tomllib.load(stream)["library"]["cells"]
        rings = fnmatch.filter(cells, "ptap_ring_*")
        result, output = self.run_configuration(CONFIG)
        self.assertEqual(result.returncode, 0, output)
        self.assertEqual(result.stdout.splitlines()[-1],
                         "ring_continuity %s: PASS, %d of %d rings" % (CONFIG, len(rings), len(rings)),
                         output)
        for ring in rings:
            self.assertIn("ring_continuity %s: PASS" % ring, result.stdout, output)

    def test_configuration_unbuilt_ring_fails(self):
        for config in ("tests/cases/rings_unbuilt.toml", "tests/cases/rings_included.toml"):
            with self.subTest(config=config):
                self.assert_configuration_fails(config, ", 1 of 3 rings pass", [
                    "ring_continuity %s: PASS" % SMALL_RING,
                    "no such file: build/gds/ptap_ring_w2000_h2000_r290.gds",
                    "no such file: build/gds/ptap_ring_w3000_h3000_r290.gds",
                ])

    def test_configuration_without_ring_fails(self):
        config = "tests/cases/rings_none.toml"
        self.assert_configuration_fails(config, "", ["no cell of %s matches ptap_ring_*" % config])

    def test_configuration_layout_unusable_fails(self):
        self.assert_configuration_fails("tests/cases/rings_layout.toml", ", 0 of 2 rings pass", [
            "no layout is configured for %s" % SMALL_RING,
            "holds a variable or a wildcard",
        ])

    def test_configuration_garbled_fails(self):
        config = "tests/cases/rings_garbled.toml"
        self.assert_configuration_fails(config, "", ["cannot read %s" % config])

    def test_configuration_cells_not_list_fails(self):
        config = "tests/cases/rings_not_list.toml"
        self.assert_configuration_fails(config, "", ["[library] cells of %s is not a list" % config])

    def test_configuration_missing_fails(self):
        config = "tests/cases/absent.toml"
        self.assert_configuration_fails(config, "", ["no such configuration: %s" % config])


if __name__ == "__main__":
    unittest.main()
