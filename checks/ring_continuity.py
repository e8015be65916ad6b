#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring_continuity.py : closed, contacted p-tap guard ring
# ----------------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li1":   (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "pin":   (68, 16),
    "label": (68, 5),
    "psdm":  (94, 20),
}

REQUIRED = ("tap", "psdm", "licon", "li1", "mcon", "met1", "label")


class Fatal(Exception):
    pass


def name_of(layer):
    return "%s %d/%d" % ((layer,) + LAYERS[layer])


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def load(path, cell_name):
    if not os.path.isfile(path):
        raise Fatal("no such file: %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Fatal("cannot read %s: %s" % (path, error))
    cell = layout.cell(cell_name)
    if cell is None:
        raise Fatal("no cell %s in %s" % (cell_name, path))
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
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


def ring_of(region, layer, failures):
    polygons = loops(region)
    holes = sum(polygon.holes() for polygon in polygons)
    if len(polygons) != 1 or holes != 1:
        failures.append("%s is not one closed ring (%d polygons, %d holes)"
                        % (name_of(layer), len(polygons), holes))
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

def check(path, cell_name, net):
    layout, cell = load(path, cell_name)
    region = {}
    texts = {}
    for layer in LAYERS:
        region[layer], texts[layer] = shapes(layout, cell, layer)
    missing = [name_of(layer) for layer in REQUIRED
               if region[layer].is_empty() and texts[layer].is_empty()]
    if missing:
        raise Fatal("no shapes on %s" % ", ".join(missing))

    failures = []

    # tap ring
    tap_ring = ring_of(region["tap"], "tap", failures)
    if tap_ring is None:
        return failures, ""
    tap = db.Region(tap_ring)
    opening = hole_of(tap_ring)

    uncovered = tap - region["psdm"]
    if not uncovered.is_empty():
        failures.append("%s leaves the tap uncovered at %s"
                        % (name_of("psdm"), um(layout, uncovered.bbox())))

    # strap rings over the tap
    straps = {}
    for layer in ("li1", "met1"):
        over = db.Region(loops(region[layer])).overlapping(tap)
        strap = ring_of(over, layer, failures)
        if strap is None:
            continue
        if not (opening - hole_of(strap)).is_empty():
            failures.append("%s ring does not enclose the tap opening" % name_of(layer))
        straps[layer] = db.Region(strap)

    # contacts
    licons = region["licon"].overlapping(tap)
    mcons = region["mcon"]
    if "li1" in straps:
        licons = licons.overlapping(straps["li1"])
        if licons.is_empty():
            failures.append("no %s joins the tap to the li1 ring" % name_of("licon"))
    if len(straps) == 2:
        mcons = mcons.overlapping(straps["li1"]).overlapping(straps["met1"])
        if mcons.is_empty():
            failures.append("no %s joins the li1 ring to the met1 ring" % name_of("mcon"))

    # label and pin
    labels = texts["label"].with_text(net, False)
    if labels.is_empty():
        failures.append("no label %s on %s" % (net, name_of("label")))
    if "met1" in straps:
        metal = straps["met1"]
        for label in labels.not_interacting(metal).each():
            failures.append("label %s at %s is off the met1 ring"
                            % (net, at(layout, label.position())))
        pins = region["pin"].overlapping(tap) + region["pin"].interacting(labels)
        for pin in (pins.merged() - metal).each():
            failures.append("%s reaches off the met1 ring at %s"
                            % (name_of("pin"), um(layout, pin.bbox())))

    # devices inside the opening
    for layer in ("diff", "poly"):
        devices = region[layer].merged()
        stray = devices.not_inside(opening) + devices.interacting(tap)
        for shape in stray.merged().each():
            failures.append("%s at %s is not clear inside the ring"
                            % (name_of(layer), um(layout, shape.bbox())))

    summary = "tap ring %s um, %d licons, %d mcons, label %s" % (
        um(layout, tap_ring.bbox()), licons.count(), mcons.count(), net)
    return failures, summary


def main():
    parser = argparse.ArgumentParser(description="Check a p-tap guard ring for continuity.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--net", default="B")
    args = parser.parse_args()

    try:
        failures, summary = check(args.gds, args.cell, args.net)
    except Fatal as error:
        failures, summary = [str(error)], ""

    for failure in failures:
        print("error: %s" % failure)
    if failures:
        print("ring_continuity %s: FAIL" % args.cell)
        return 1
    print(summary)
    print("ring_continuity %s: PASS" % args.cell)
    return 0


if __name__ == "__main__":
    sys.exit(main())
