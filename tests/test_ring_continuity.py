# ----------------------------------------------------------------------------
# test_ring_continuity.py : ring check on built and damaged cells
# ----------------------------------------------------------------------------

import importlib.util
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FERRY = os.path.join(ROOT, "target", "debug", "ferry")
CHECK = os.path.join(ROOT, "checks", "ring_continuity.py")

SMALL_RING = "ptap_ring_w1000_h1000_r290"
LARGE_RING = "ptap_ring_w10000_h4000_r410"
NFET = "nfet_w1000_l500_nf2"
CELLS = (SMALL_RING, LARGE_RING, NFET)

specification = importlib.util.spec_from_file_location("ring_continuity", CHECK)
ring_continuity = importlib.util.module_from_spec(specification)
specification.loader.exec_module(ring_continuity)
LAYERS = ring_continuity.LAYERS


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


def drop_lower_side(layer):
    def edit(layout, cell):
        band = region_of(layout, cell, layer)
        outline = band.bbox()
        lower = db.Box(outline.left, outline.bottom, outline.right, opening(layout, cell).bottom)
        replace(layout, cell, layer, band - db.Region(lower))
    return edit


def grow_pin(layout, cell):
    pins = region_of(layout, cell, "pin")
    replace(layout, cell, "pin", pins.sized(100))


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
        if not os.access(FERRY, os.X_OK):
            raise AssertionError("%s is missing, run cargo build in %s first" % (FERRY, ROOT))
        cls.built = tempfile.mkdtemp(prefix="ring_continuity_")
        result = subprocess.run([FERRY, "build", "--out", cls.built] + list(CELLS),
                                cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            shutil.rmtree(cls.built)
            raise AssertionError("ferry build failed:\n%s%s" % (result.stdout, result.stderr))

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

    def run_check(self, path, cell, *options):
        return subprocess.run([sys.executable, CHECK, path, cell] + list(options),
                              cwd=ROOT, capture_output=True, text=True)

    def assert_pass(self, path, cell):
        result = self.run_check(path, cell)
        output = result.stdout + result.stderr
        self.assertEqual(result.returncode, 0, output)
        self.assertEqual(result.stdout.splitlines()[-1], "ring_continuity %s: PASS" % cell, output)

    def assert_fail(self, path, cell, reason, *options):
        result = self.run_check(path, cell, *options)
        output = result.stdout + result.stderr
        self.assertEqual(result.returncode, 1, output)
        self.assertEqual(result.stdout.splitlines()[-1], "ring_continuity %s: FAIL" % cell, output)
        self.assertIn(reason, result.stdout, output)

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
        # The lower left corner square goes, so the left and lower sides meet
        # at one point.
        def notch(layout, cell):
            tap = region_of(layout, cell, "tap")
            outline = tap.bbox()
            hole = opening(layout, cell)
            corner = db.Box(outline.left, outline.bottom, hole.left, hole.bottom)
            replace(layout, cell, "tap", tap - db.Region(corner))
        path = self.damaged(SMALL_RING, notch)
        self.assert_fail(path, SMALL_RING, "tap 65/44 is not one closed ring")

    def test_psdm_short_fails(self):
        path = self.damaged(SMALL_RING, drop_lower_side("psdm"))
        self.assert_fail(path, SMALL_RING, "psdm 94/20 leaves the tap uncovered")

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

    # label and pin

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

    def test_pin_off_metal_fails(self):
        path = self.damaged(SMALL_RING, grow_pin)
        self.assert_fail(path, SMALL_RING, "pin 68/16 reaches off the met1 ring")

    def test_pin_removed_passes(self):
        path = self.damaged(SMALL_RING, clear_layer("pin"))
        self.assert_pass(path, SMALL_RING)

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
        path = self.damaged(SMALL_RING, clear_layer("psdm"))
        self.assert_fail(path, SMALL_RING, "no shapes on psdm 94/20")


if __name__ == "__main__":
    unittest.main()
