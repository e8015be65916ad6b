#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mirror_ratio.py : extracted 1:N mirror ratio at tt_27
# ----------------------------------------------------------------------------

import argparse
import collections
import math
import os
import re
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench_run import Fatal, keep_table, kit_of, near, run_ngspice, write_wrapper
import bench_run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "tb", "mirror")
DECK = os.path.join(BENCH, "mirror_ratio.sp")
KIT = os.path.join(ROOT, "build", "probes", "kit_tt.spice")
OUT = os.path.join(ROOT, "build", "mirror")
WRAPPER = os.path.join(OUT, "cell.spice")
TABLE = os.path.join(OUT, "table.txt")

# ----------------------------------------------------------------------------
# Points and limits
# ----------------------------------------------------------------------------

SWEEP = (0.25e-6, 0.5e-6, 1e-6, 2e-6, 4e-6)
HOLD = (0.3, 0.6, 0.9, 1.2)
GUARD_CURRENT = 1e-6
GUARD_VGS = (0.4, 0.9)
LIMIT = 0.02
VOLTAGE_MATCH = 1e-3
POINT_MATCH = 1e-3
TIMEOUT = 600

PORTS = ("IN", "OUT1", "S", "B")
RATIO = re.compile(r"^nfet_mirror_w\d+_l\d+_r1x(\d+)$")

Point = collections.namedtuple("Point", "iin iout vin vout")


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def ratio_of(cell):
    match = RATIO.match(cell)
    if match is None or int(match.group(1)) == 0:
        raise Fatal("%s names no mirror ratio r1xN" % cell)
    return int(match.group(1))


def netlist_of(folder, cell):
    return bench_run.netlist_of(folder, cell, PORTS)


def point_at(points, current):
    found = [point for point in points if near(point.iin, current, POINT_MATCH)]
    return found[0] if len(found) == 1 else None


def pick(points, targets, key, kind, path):
    picked = []
    for target in targets:
        found = [point for point in points if near(key(point), target, POINT_MATCH)]
        if len(found) != 1:
            raise Fatal("%s: %d %s points at %g, not one" % (path, len(found), kind, target))
        picked.append(found[0])
    if len(picked) != len(points):
        raise Fatal("%s: %d %s points, not %d" % (path, len(points), kind, len(targets)))
    return picked


def read_table(path):
    if not os.path.isfile(path):
        raise Fatal("no such table: %s" % path)
    points = {"sweep": [], "hold": []}
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            try:
                if words[0] not in points or len(words) != 5:
                    raise ValueError
                point = Point(*(float(word) for word in words[1:]))
                if not all(math.isfinite(value) for value in point):
                    raise ValueError
            except ValueError:
                raise Fatal("%s line %d is garbled: %s" % (path, number, line.strip()))
            points[words[0]].append(point)
    if not points["sweep"] and not points["hold"]:
        raise Fatal("%s holds no points" % path)
    sweep = pick(points["sweep"], SWEEP, lambda point: point.iin, "sweep", path)
    hold = pick(points["hold"], HOLD, lambda point: point.vout, "hold", path)
    return sweep, hold


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def errors_of(n, sweep):
    rows = []
    for point in sweep:
        if point.iin <= 0:
            raise Fatal("input current %g A is not positive" % point.iin)
        ratio = point.iout / point.iin
        rows.append((point, ratio, (ratio - n) / n))
    return rows


def worst_of(rows):
    return max(rows, key=lambda row: abs(row[2]))


def judge(cell, n, sweep):
    failures = []
    rows = errors_of(n, sweep)

    # ratio
    for point, ratio, error in rows:
        if abs(error) > LIMIT:
            failures.append("%s at %.2f uA: ratio %.4f, error %+.2f %% is past %g %%"
                            % (cell, point.iin * 1e6, ratio, error * 100, LIMIT * 100))

    # drain voltages matched
    for point in sweep:
        if abs(point.vout - point.vin) > VOLTAGE_MATCH:
            failures.append("%s at %.2f uA: V(OUT1) %.4f V does not follow V(IN) %.4f V"
                            % (cell, point.iin * 1e6, point.vout, point.vin))

    # gate voltage plausible
    guard = point_at(sweep, GUARD_CURRENT)
    low, high = GUARD_VGS
    if guard is None:
        failures.append("%s: no sweep point at %.2f uA" % (cell, GUARD_CURRENT * 1e6))
    elif not low <= guard.vin <= high:
        failures.append("%s at %.2f uA: V(IN) %.3f V lies outside %g to %g V"
                        % (cell, GUARD_CURRENT * 1e6, guard.vin, low, high))
    return failures, rows


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def simulate(cell, netlist, view):
    for path in (TABLE, WRAPPER):
        if os.path.exists(path):
            os.remove(path)
    write_wrapper(WRAPPER, "%s, %s view" % (cell, view), netlist, "mirror", PORTS, cell)
    log = os.path.join(OUT, "%s.%s.log" % (cell, view))
    seconds = run_ngspice(os.path.basename(DECK), BENCH, log, "%s %s" % (cell, view), TIMEOUT)
    return keep_table(TABLE, os.path.join(OUT, "%s.%s.txt" % (cell, view))), seconds


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def print_rows(cell, n, rows):
    print("%-30s %3s %9s %8s %9s" % ("cell", "N", "IIN (uA)", "ratio", "error (%)"))
    for point, ratio, error in rows:
        print("%-30s %3d %9.2f %8.4f %+9.3f" % (cell, n, point.iin * 1e6, ratio, error * 100))
    point, ratio, error = worst_of(rows)
    print("worst error %+.3f %% at %.2f uA, limit %g %%"
          % (error * 100, point.iin * 1e6, LIMIT * 100))


def print_information(extracted, schematic, hold):
    guard = point_at(extracted, GUARD_CURRENT)
    reference = point_at(schematic, GUARD_CURRENT)
    print("V(IN) at 1 uA %.4f V, guard %g to %g V" % ((guard.vin,) + GUARD_VGS))
    print("I(OUT1) at 1 uA: extracted %.4f uA, schematic %.4f uA, difference %+.3f %%"
          % (guard.iout * 1e6, reference.iout * 1e6,
             (guard.iout / reference.iout - 1) * 100))
    print("information, 1 uA in, V(OUT1) held:")
    print("%12s %12s %8s %10s" % ("V(OUT1) (V)", "I(OUT1) (uA)", "ratio", "V(IN) (V)"))
    for point in hold:
        print("%12.2f %12.4f %8.4f %10.4f"
              % (point.vout, point.iout * 1e6, point.iout / point.iin, point.vin))


def check_cell(cell, extracted_folder, schematic_folder):
    n = ratio_of(cell)
    extracted_netlist = netlist_of(extracted_folder, cell)
    schematic_netlist = netlist_of(schematic_folder, cell)

    tables = {}
    for view, netlist in (("extracted", extracted_netlist), ("schematic", schematic_netlist)):
        path, seconds = simulate(cell, netlist, view)
        print("ngspice %s %s: %.1f s, table %s"
              % (cell, view, seconds, os.path.relpath(path, ROOT)))
        tables[view] = read_table(path)

    sweep, hold = tables["extracted"]
    failures, rows = judge(cell, n, sweep)
    print_rows(cell, n, rows)
    print_information(sweep, tables["schematic"][0], hold)
    return failures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(
        description="Simulate extracted 1:N mirrors at tt_27 and check I(OUT1)/I(IN) "
                    "against N within 2 %.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extracted", default=os.path.join(ROOT, "build", "extracted"))
    parser.add_argument("--schematic", default=os.path.join(ROOT, "build", "spice"))
    args = parser.parse_args()

    start = time.monotonic()
    try:
        if not os.path.isfile(DECK):
            raise Fatal("no such deck: %s" % DECK)
        kit_of(KIT)
        os.makedirs(OUT, exist_ok=True)
    except Fatal as error:
        print("error: %s" % error)
        print("mirror_ratio: FAIL")
        return 1

    passed = 0
    for cell in args.cells:
        try:
            failures = check_cell(cell, args.extracted, args.schematic)
        except Fatal as error:
            failures = [str(error)]
        for failure in failures:
            print("error: %s" % failure)
        print("mirror_ratio %s: %s" % (cell, "FAIL" if failures else "PASS"))
        print()
        passed += not failures

    print("run time %.1f s" % (time.monotonic() - start))
    verdict = "PASS" if passed == len(args.cells) else "FAIL"
    print("mirror_ratio: %s, %d of %d cells" % (verdict, passed, len(args.cells)))
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
