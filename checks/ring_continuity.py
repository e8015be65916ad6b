#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring_continuity.py : closed, contacted p-tap guard ring
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import layout_inputs
from layout_inputs import Fatal, name_of, properties_path, read_gds

# ----------------------------------------------------------------------------
# Layers and rings
# ----------------------------------------------------------------------------

ENTRIES = {
    "diff":  "diff.drawing",
    "tap":   "tap.drawing",
    "poly":  "poly.drawing",
    "licon": "licon1.drawing",
    "li1":   "li1.drawing",
    "mcon":  "mcon.drawing",
    "met1":  "met1.drawing",
    "label": "met1.label",
}

REQUIRED = ("tap", "licon", "li1", "mcon", "met1", "label")

RINGS = "ptap_ring_*"


# ----------------------------------------------------------------------------
# Kit layer properties
# ----------------------------------------------------------------------------

def kit_layers(path=None):
    return layout_inputs.kit_layers(ENTRIES, path)


# ----------------------------------------------------------------------------
# Sign-off configuration
# ----------------------------------------------------------------------------

def rings_of(path):
    return [(ring, views["layout"])
            for ring, views in layout_inputs.configured_cells(path, RINGS, ("layout",))]


def layout_path(template, cell):
    return layout_inputs.view_path(template, "layout", cell)


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def shapes(layout, cell, numbers):
    index = layout.find_layer(*numbers)
    if index is None:
        return db.Region(), db.Texts()
    return db.Region(cell.begin_shapes_rec(index)), db.Texts(cell.begin_shapes_rec(index))


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

def loops(region):
    # Split at kissing corners, because a ring closed only by a corner point
    # is an open ring.
    return list(region.merged(True, 0).each())


def ring_of(region, name, failures):
    polygons = loops(region)
    holes = sum(polygon.holes() for polygon in polygons)
    if len(polygons) != 1 or holes != 1:
        failures.append("%s is not one closed ring (%d polygons, %d holes)"
                        % (name, len(polygons), holes))
        return None
    return polygons[0]


def hole_of(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hole(0))))


def at(layout, point):
    return "(%.3f, %.3f)" % (point.x * layout.dbu, point.y * layout.dbu)


def um(layout, box):
    return str(box.to_dtype(layout.dbu))


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def check(path, cell_name, net, layers):
    layout, cell = read_gds(path, cell_name)
    region = {}
    texts = {}
    for layer, numbers in layers.items():
        region[layer], texts[layer] = shapes(layout, cell, numbers)
    missing = [name_of(layers, layer) for layer in REQUIRED
               if region[layer].is_empty() and texts[layer].is_empty()]
    if missing:
        raise Fatal("no shapes on %s" % ", ".join(missing))

    failures = []

    # tap ring
    tap_ring = ring_of(region["tap"], name_of(layers, "tap"), failures)
    if tap_ring is None:
        return failures, ""
    tap = db.Region(tap_ring)
    opening = hole_of(tap_ring)

    # strap rings over the tap
    straps = {}
    for layer in ("li1", "met1"):
        over = db.Region(loops(region[layer])).overlapping(tap)
        strap = ring_of(over, name_of(layers, layer), failures)
        if strap is None:
            continue
        if not (opening - hole_of(strap)).is_empty():
            failures.append("%s ring does not enclose the tap opening" % name_of(layers, layer))
        straps[layer] = db.Region(strap)

    # contacts
    licons = region["licon"].overlapping(tap)
    mcons = region["mcon"]
    if "li1" in straps:
        licons = licons.overlapping(straps["li1"])
        if licons.is_empty():
            failures.append("no %s joins the tap to the li1 ring" % name_of(layers, "licon"))
    if len(straps) == 2:
        mcons = mcons.overlapping(straps["li1"]).overlapping(straps["met1"])
        if mcons.is_empty():
            failures.append("no %s joins the li1 ring to the met1 ring" % name_of(layers, "mcon"))

    # net label
    labels = texts["label"].with_text(net, False)
    if labels.is_empty():
        failures.append("no label %s on %s" % (net, name_of(layers, "label")))
    if "met1" in straps:
        for label in labels.not_interacting(straps["met1"]).each():
            failures.append("label %s at %s is off the met1 ring"
                            % (net, at(layout, label.position())))

    # devices inside the opening
    for layer in ("diff", "poly"):
        devices = region[layer].merged()
        stray = devices.not_inside(opening) + devices.interacting(tap)
        for shape in stray.merged().each():
            failures.append("%s at %s is not clear inside the ring"
                            % (name_of(layers, layer), um(layout, shape.bbox())))

    summary = "tap ring %s um, %d licons, %d mcons, label %s" % (
        um(layout, tap_ring.bbox()), licons.count(), mcons.count(), net)
    return failures, summary


def report(cell, failures, summary):
    for failure in failures:
        print("error: %s" % failure)
    if failures:
        print("ring_continuity %s: FAIL" % cell)
        return False
    print(summary)
    print("ring_continuity %s: PASS" % cell)
    return True


def check_one(path, cell, net, layers):
    try:
        failures, summary = check(path, cell, net, layers)
    except Fatal as error:
        failures, summary = [str(error)], ""
    return report(cell, failures, summary)


def check_configuration(config, net):
    rings = rings_of(config)
    layers = kit_layers()
    passed = 0
    for ring, template in rings:
        try:
            path = layout_path(template, ring)
        except Fatal as error:
            report(ring, [str(error)], "")
            continue
        passed += check_one(path, ring, net, layers)
    return passed, len(rings)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(
        description="Check p-tap guard rings for continuity, either every ring of a "
                    "sign-off configuration or one cell of a GDS file.")
    parser.add_argument("--config", help="sign-off configuration, read from the project's root")
    parser.add_argument("gds", nargs="?")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--net", default="B")
    args = parser.parse_args()
    if bool(args.config) == bool(args.gds) or bool(args.gds) != bool(args.cell):
        parser.error("give either --config CONFIG or GDS CELL")

    # one cell
    if args.gds:
        try:
            layers = kit_layers()
        except Fatal as error:
            report(args.cell, [str(error)], "")
            return 1
        return 0 if check_one(args.gds, args.cell, args.net, layers) else 1

    # every ring of the configuration

    try:
        passed, total = check_configuration(args.config, args.net)
    except Fatal as error:
        print("error: %s" % error)
        passed, total = 0, None
    if total is not None and passed == total:
        print("ring_continuity %s: PASS, %d of %d rings" % (args.config, passed, total))
        return 0
    if total is None:
        print("ring_continuity %s: FAIL" % args.config)
    else:
        print("ring_continuity %s: FAIL, %d of %d rings pass" % (args.config, passed, total))
    return 1


if __name__ == "__main__":
    sys.exit(main())
