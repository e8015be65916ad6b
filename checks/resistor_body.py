#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# resistor_body.py : res_high_po bodies drawn as the SPICE sizes them
# ----------------------------------------------------------------------------

import argparse
import decimal
import os
import re
import sys
from decimal import Decimal

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import layout_inputs
from layout_inputs import Fatal, name_of, properties_path, read_gds, view_path

# ----------------------------------------------------------------------------
# Layers, bins and sizes
# ----------------------------------------------------------------------------

ENTRIES = {
    "poly":     "poly.drawing",
    "poly.res": "poly.res",
    "licon":    "licon1.drawing",
    "rpm":      "rpm.drawing",
    "psdm":     "psdm.drawing",
    "npc":      "npc.drawing",
}

MARKERS = ("rpm", "psdm", "npc")

BINS = {
    "sky130_fd_pr__res_high_po_0p35": 350,
    "sky130_fd_pr__res_high_po_0p69": 690,
    "sky130_fd_pr__res_high_po_1p41": 1410,
}

RESISTORS     = "res_hpo_*"
GRID          = 5
SLOT          = (190, 2000)
DEFAULT       = "signoff/readout.toml"

SIDES = {"bottom": "top", "top": "bottom", "left": "right", "right": "left"}


# ----------------------------------------------------------------------------
# Kit layer properties
# ----------------------------------------------------------------------------

def kit_layers(path=None):
    return layout_inputs.kit_layers(ENTRIES, path)


# ----------------------------------------------------------------------------
# Sign-off configuration
# ----------------------------------------------------------------------------

def resistors_of(path):
    return [(cell, views["layout"], views["schematic"])
            for cell, views in layout_inputs.configured_cells(path, RESISTORS, ("layout", "schematic"))]


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

def um_text(nm):
    return format((Decimal(nm) / 1000).normalize(), "f")


def size_text(w, l):
    return "w %s l %s um" % (um_text(w), um_text(l))


def on_grid(nm):
    return nm % GRID == 0


# ----------------------------------------------------------------------------
# SPICE segments
# ----------------------------------------------------------------------------

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class Segment:
    def __init__(self, name, model, w, l):
        self.name = name
        self.model = model
        self.w = w
        self.l = l


def spice_lines(path):
    if not os.path.isfile(path):
        raise Fatal("no such file: %s" % path)
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise Fatal("cannot read %s: %s" % (path, error))

    # Continuation lines join the line they continue, which keeps its number.
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r";|\s\$", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise Fatal("cannot parse line %d of %s: continuation of nothing" % (number, path))
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line))
    return lines


def subcircuit_lines(path, cell):
    body = None
    for number, line in spice_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if body is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                body = []
            continue
        if keyword == ".ends":
            return body
        if keyword == ".subckt":
            raise Fatal("cannot parse line %d of %s: .subckt inside %s" % (number, path, cell))
        body.append((number, line))
    if body is None:
        raise Fatal("no subcircuit %s in %s" % (cell, path))
    raise Fatal("subcircuit %s in %s has no .ends" % (cell, path))


def length_nm(text):
    # A huge exponent overflows the decimal context, and is refused with
    # the other unreadable lengths.
    if NUMBER.fullmatch(text) is None:
        return None
    try:
        return Decimal(text) * 1000
    except decimal.DecimalException:
        return None


def segment_of(number, line, path):
    def refuse(reason):
        return Fatal("cannot parse line %d of %s: %s: %s" % (number, path, reason, line))

    words = re.sub(r"\s*=\s*", "=", line).split()
    name = words[0]
    if name[0].lower() != "x":
        raise refuse("not a subcircuit instance of a res_high_po bin")
    if len(words) < 5 or any("=" in word for word in words[1:5]) \
            or any("=" not in word for word in words[5:]):
        raise refuse("not three nets and a model ahead of the parameters")
    model = words[4].lower()
    if model not in BINS:
        raise refuse("model %s is none of %s" % (words[4], ", ".join(BINS)))

    values = {}
    for key, _, value in (word.partition("=") for word in words[5:]):
        key = key.lower()
        if key in values:
            raise refuse("parameter %s given twice" % key)
        if key not in ("l", "w"):
            raise refuse("parameter %s, which this check does not judge" % key)
        nm = length_nm(value)
        if nm is None or nm <= 0:
            raise refuse("%s=%s is not a positive length in um" % (key, value))
        values[key] = nm
    if "l" not in values:
        raise refuse("no l")
    return Segment(name, model, values.get("w", Decimal(BINS[model])), values["l"])


def segments_of(path, cell):
    segments = []
    names = set()
    for number, line in subcircuit_lines(path, cell):
        segment = segment_of(number, line, path)
        if segment.name.lower() in names:
            raise Fatal("cannot parse line %d of %s: %s is named twice"
                        % (number, path, segment.name))
        names.add(segment.name.lower())
        segments.append(segment)
    return segments


# ----------------------------------------------------------------------------
# Drawn bodies
# ----------------------------------------------------------------------------

class Body:
    def __init__(self, label):
        self.label = label
        self.w = None
        self.l = None


def region_of(layout, cell, numbers):
    index = layout.find_layer(*numbers)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def side_strips(box):
    # One database unit outside each side, short of the corners, so a head
    # that meets the body only at a corner touches no side.
    return {
        "bottom": db.Box(box.left, box.bottom - 1, box.right, box.bottom),
        "top":    db.Box(box.left, box.top, box.right, box.top + 1),
        "left":   db.Box(box.left - 1, box.bottom, box.left, box.top),
        "right":  db.Box(box.right, box.bottom, box.right + 1, box.top),
    }


def sides_touched(head, box):
    return [side for side, strip in side_strips(box).items()
            if not (head & db.Region(strip)).is_empty()]


def drawn_bodies(path, cell_name, layers, failures):
    layout, cell = read_gds(path, cell_name)
    region = {layer: region_of(layout, cell, numbers) for layer, numbers in layers.items()}
    for layer in ENTRIES:
        if region[layer].is_empty():
            failures.append("no shapes on %s" % name_of(layers, layer))

    scale = Decimal(repr(layout.dbu)) * 1000

    def nm(value):
        return Decimal(value) * scale

    def um(box):
        return str(box.to_dtype(layout.dbu))

    # Shapes that meet at a corner are joined, so such a body fails as no
    # rectangle rather than passing as two.
    polygons = sorted((region["poly"] & region["poly.res"]).merged(False, 0).each(),
                      key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    outside = (region["poly"] - region["poly.res"]).merged(False, 0)
    slots = db.Region([polygon for polygon in region["licon"].each()
                       if polygon.is_box()
                       and sorted((nm(polygon.bbox().width()), nm(polygon.bbox().height())))
                       == list(SLOT)])

    # bodies and their heads
    bodies = []
    for polygon in polygons:
        box = polygon.bbox()
        body = Body(um(box))
        bodies.append(body)
        shape = db.Region(polygon)
        problems = []

        if not polygon.is_box():
            problems.append("body at %s is not a rectangle" % body.label)
        elif not all(on_grid(nm(edge)) for edge in (box.left, box.bottom, box.right, box.top)):
            failures.append("body at %s is off the %d nm grid" % (body.label, GRID))

        for marker in MARKERS:
            if not (shape - region[marker]).is_empty():
                problems.append("body at %s is not wholly inside %s"
                                % (body.label, name_of(layers, marker)))

        heads = []
        for piece in outside.interacting(shape).each():
            piece = db.Region(piece)
            if slots.overlapping(piece).is_empty():
                problems.append("poly at %s without a %s x %s um licon slot touches the body at %s"
                                % (um(piece.bbox()), um_text(SLOT[0]), um_text(SLOT[1]),
                                   body.label))
            else:
                heads.append(sides_touched(piece, box))
        if len(heads) != 2:
            counted = {0: "no contact head", 1: "1 contact head"}.get(
                len(heads), "%d contact heads" % len(heads))
            problems.append("body at %s touches %s, not two" % (body.label, counted))
        elif not (len(heads[0]) == len(heads[1]) == 1 and SIDES[heads[0][0]] == heads[1][0]):
            problems.append("contact heads of the body at %s do not touch it on opposite "
                            "sides (%s and %s)"
                            % (body.label, ", ".join(heads[0]) or "no side",
                               ", ".join(heads[1]) or "no side"))

        failures.extend(problems)
        if problems:
            continue
        if heads[0][0] in ("bottom", "top"):
            body.w, body.l = nm(box.width()), nm(box.height())
        else:
            body.w, body.l = nm(box.height()), nm(box.width())
    return bodies


# ----------------------------------------------------------------------------
# Matching
# ----------------------------------------------------------------------------

def match(segments, bodies, failures):
    # Equal sizes pair first, as multisets, and the rest pair by nearest
    # size, so a mismatch names the same segment in any order of listing.
    resistors = [body for body in bodies if body.l is not None]
    if len(segments) != len(bodies):
        failures.append("the SPICE has %d segments, the GDS %d bodies"
                        % (len(segments), len(bodies)))
    if not segments:
        failures.append("no res_high_po segment in the SPICE")

    for segment in segments:
        if not (on_grid(segment.w) and on_grid(segment.l)):
            failures.append("%s (%s) is off the %d nm grid"
                            % (segment.name, size_text(segment.w, segment.l), GRID))
        if segment.w != BINS[segment.model]:
            failures.append("%s has w %s um, but its model %s is %s um wide"
                            % (segment.name, um_text(segment.w), segment.model,
                               um_text(BINS[segment.model])))

    left = list(segments)
    free = list(resistors)
    for segment in segments:
        for body in free:
            if (body.w, body.l) == (segment.w, segment.l):
                left.remove(segment)
                free.remove(body)
                break

    pairs = sorted((abs(body.w - segment.w) + abs(body.l - segment.l), i, j)
                   for i, segment in enumerate(left) for j, body in enumerate(free))
    paired_segments, paired_bodies = set(), set()
    for _, i, j in pairs:
        if i in paired_segments or j in paired_bodies:
            continue
        paired_segments.add(i)
        paired_bodies.add(j)
        segment, body = left[i], free[j]
        failures.append("%s is %s in the SPICE, drawn %s at %s"
                        % (segment.name, size_text(segment.w, segment.l),
                           size_text(body.w, body.l), body.label))
    for i, segment in enumerate(left):
        if i not in paired_segments:
            failures.append("%s (%s) has no drawn body"
                            % (segment.name, size_text(segment.w, segment.l)))
    for j, body in enumerate(free):
        if j not in paired_bodies:
            failures.append("body at %s of %s has no segment in the SPICE"
                            % (body.label, size_text(body.w, body.l)))


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def check(gds, spice, cell, layers):
    segments = segments_of(spice, cell)
    failures = []
    bodies = drawn_bodies(gds, cell, layers, failures)
    match(segments, bodies, failures)

    sizes = {}
    for segment in segments:
        key = size_text(segment.w, segment.l)
        sizes[key] = sizes.get(key, 0) + 1
    summary = "bodies match the SPICE: %s" % ", ".join(
        "%d of %s" % (count, key) for key, count in sizes.items())
    return failures, summary


def report(cell, failures, summary):
    for failure in failures:
        print("error: %s: %s" % (cell, failure))
    if failures:
        print("resistor_body %s: FAIL" % cell)
        return False
    print(summary)
    print("resistor_body %s: PASS" % cell)
    return True


def check_one(gds, spice, cell, layers):
    try:
        failures, summary = check(gds, spice, cell, layers)
    except Fatal as error:
        failures, summary = [str(error)], ""
    return report(cell, failures, summary)


def check_configuration(config):
    resistors = resistors_of(config)
    layers = kit_layers()
    passed = 0
    for cell, layout, schematic in resistors:
        try:
            gds = view_path(layout, "layout", cell)
            spice = view_path(schematic, "schematic", cell)
        except Fatal as error:
            report(cell, [str(error)], "")
            continue
        passed += check_one(gds, spice, cell, layers)
    return passed, len(resistors)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(
        description="Check that the res_high_po bodies drawn in each resistor's GDS have "
                    "the sizes of its SPICE segments, either every res_hpo_ cell of a "
                    "sign-off configuration or one cell.")
    parser.add_argument("--config", help="sign-off configuration, read from the project's "
                                         "root (default %s)" % DEFAULT)
    parser.add_argument("gds", nargs="?")
    parser.add_argument("spice", nargs="?")
    parser.add_argument("cell", nargs="?")
    args = parser.parse_args()
    one = [args.gds, args.spice, args.cell]
    if any(one) and (args.config or not all(one)):
        parser.error("give either --config CONFIG or GDS SPICE CELL")

    # one cell
    if args.gds:
        try:
            layers = kit_layers()
        except Fatal as error:
            report(args.cell, [str(error)], "")
            return 1
        return 0 if check_one(args.gds, args.spice, args.cell, layers) else 1

    # every resistor of the configuration
    config = args.config or DEFAULT
    try:
        passed, total = check_configuration(config)
    except Fatal as error:
        print("error: %s" % error)
        passed, total = 0, None
    if total is not None and passed == total:
        print("resistor_body %s: PASS, %d of %d cells" % (config, passed, total))
        return 0
    if total is None:
        print("resistor_body %s: FAIL" % config)
    else:
        print("resistor_body %s: FAIL, %d of %d cells pass" % (config, passed, total))
    return 1


if __name__ == "__main__":
    sys.exit(main())
