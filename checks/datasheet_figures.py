#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_figures.py : size matrix figures against the recorded run
# ----------------------------------------------------------------------------

import argparse
import collections
import json
import os
import re
import sys

SECTION = "Size matrix and sign-off"
CELL_CHECKS = ("drc", "lvs", "pex", "lef")
CELL_FIGURES = ("area_um2", "wiring_fF")

# outlines to 1 nm, areas to 0.001 um2, wiring to 1 aF
DECIMALS = 3

RUN = re.compile(r"runs/([A-Za-z0-9_-]+)")
NUMBER = re.compile(r"^-?\d+(\.\d+)?$")
OUTLINE = re.compile(r"^(\d+\.\d+) x (\d+\.\d+)$")
LEF_SIZE = re.compile(r"^\s*SIZE\s+(\d+\.?\d*)\s+BY\s+(\d+\.?\d*)\s*;", re.MULTILINE)
STATUS = re.compile(r"^(\w+) (pass|open|fail)$")


class Fatal(Exception):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read(path):
    if not os.path.isfile(path):
        raise Fatal("no such file: %s" % path)
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise Fatal("cannot read %s: %s" % (path, error))


def section_of(text):
    lines = text.splitlines()
    start = None
    for index in range(len(lines) - 1):
        heading = re.match(r"^\d+\. (.+)$", lines[index])
        ruled = re.match(r"^=+$", lines[index + 1])
        if not (heading and ruled):
            continue
        if start is not None:
            return lines[start:index]
        if heading.group(1) == SECTION:
            start = index + 2
    if start is None:
        raise Fatal("no section %s" % SECTION)
    return lines[start:]


def table_rows(lines):
    rows = []
    for line in lines:
        if line.startswith("   * - "):
            rows.append([line[7:].strip()])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:].strip())
        elif line.startswith("       ") and rows and line.strip():
            rows[-1][-1] += " " + line.strip()
    if len(rows) < 2:
        raise Fatal("no table in section %s" % SECTION)
    return rows[1:]


def load_report(root, name):
    folder = os.path.join(root, "runs", name)
    if not os.path.isdir(folder):
        raise Fatal("no run folder runs/%s" % name)
    path = os.path.join(folder, "report.json")
    try:
        report = json.loads(read(path))
        figures = {name: float(value) for name, value in report["figures"].items()}
        checks = {name: [(item["name"], item["status"], item.get("pending"))
                         for item in check["items"]]
                  for name, check in report["checks"].items()}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise Fatal("cannot read %s: %s" % (path, error))
    return figures, checks


def run_cells(figures, checks):
    cells = {name.rsplit(".", 1)[0] for name in figures
             if name.rsplit(".", 1)[-1] in CELL_FIGURES}
    for check in CELL_CHECKS:
        cells.update(str(item[0]).split("/")[0] for item in checks.get(check, []))
    return cells


def lef_outline(lef_dir, cell):
    sizes = LEF_SIZE.findall(read(os.path.join(lef_dir, cell + ".lef")))
    if len(sizes) != 1:
        raise Fatal("%s.lef holds %d SIZE lines" % (cell, len(sizes)))
    return tuple(float(value) for value in sizes[0])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def decimals_of(text):
    return len(text.split(".")[1]) if "." in text else 0


def printed_as(text, value):
    return "%.*f" % (decimals_of(text), value)


def precision_failure(what, text, value):
    if decimals_of(text) == DECIMALS:
        return []
    return ["%s printed as %s, where figures are given to %d decimals (%.*f)"
            % (what, text, DECIMALS, DECIMALS, value)]


def parse_statuses(text):
    statuses = {}
    waiting = []
    for item in text.split(", "):
        status = STATUS.match(item)
        if status:
            for check in waiting + [status.group(1)]:
                statuses[check] = status.group(2)
            waiting = []
        elif re.match(r"^\w+$", item):
            waiting.append(item)
        else:
            return None
    return None if waiting else statuses


def recorded_statuses(checks, cell):
    statuses = {}
    for check in CELL_CHECKS:
        items = [item for item in checks.get(check, [])
                 if item[0] == cell or str(item[0]).startswith(cell + "/")]
        if not items:
            continue
        failed = [item for item in items if item[1] != "pass"]
        if not failed:
            statuses[check] = "pass"
        elif all(status == "fail" and pending for _, status, pending in failed):
            statuses[check] = "open"
        else:
            statuses[check] = "fail"
    return statuses


def check_row(row, figures, checks, lef_dir):
    if len(row) != 5:
        return ["unparsed row: %s" % " | ".join(row)]
    cell, outline, area, wiring, signoff = row
    outline_match = OUTLINE.match(outline)
    statuses = parse_statuses(signoff)
    if not (outline_match and NUMBER.match(area) and NUMBER.match(wiring) and statuses):
        return ["unparsed row: %s" % " | ".join(row)]

    failures = []

    # outline from the LEF
    try:
        width, height = lef_outline(lef_dir, cell)
    except Fatal as error:
        failures.append(str(error))
    else:
        lef_text = "%s x %s" % (printed_as(outline_match.group(1), width),
                                printed_as(outline_match.group(2), height))
        if outline != lef_text:
            failures.append("%s outline %s, LEF %s" % (cell, outline, lef_text))
        for text, value, side in ((outline_match.group(1), width, "width"),
                                  (outline_match.group(2), height, "height")):
            failures += precision_failure("%s outline %s" % (cell, side), text, value)

    # sign-off figures
    for text, key in zip((area, wiring), CELL_FIGURES):
        name = "%s.%s" % (cell, key)
        if name not in figures:
            failures.append("%s is not in the run" % name)
            continue
        failures += precision_failure(name, text, figures[name])
        if printed_as(text, figures[name]) != text:
            failures.append("%s %s, run %s" % (name, text, printed_as(text, figures[name])))

    # sign-off column
    recorded = recorded_statuses(checks, cell)
    if not recorded:
        failures.append("%s has no sign-off items in the run" % cell)
    elif statuses != recorded:
        failures.append("%s sign-off %s, run %s" % (cell, signoff, ", ".join(
            "%s %s" % item for item in sorted(recorded.items()))))
    return failures


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def check(doc, root, lef_dir):
    lines = section_of(read(doc))
    names = sorted(set(RUN.findall("\n".join(lines))))
    if len(names) != 1:
        raise Fatal("section %s names %d runs (runs/NAME), not one" % (SECTION, len(names)))
    figures, checks = load_report(root, names[0])
    cells = run_cells(figures, checks)
    if not cells:
        raise Fatal("runs/%s holds no cell" % names[0])

    failures = []
    rows = table_rows(lines)
    for row in rows:
        failures += check_row(row, figures, checks, lef_dir)

    # every cell of the run exactly once
    counts = collections.Counter(row[0] for row in rows)
    for cell in sorted(cells - set(counts)):
        failures.append("%s of runs/%s is not in the table" % (cell, names[0]))
    for cell, count in sorted(counts.items()):
        if count > 1:
            failures.append("%s is in the table %d times" % (cell, count))
    return failures, "%d cells against runs/%s" % (len(rows), names[0])


def main():
    parser = argparse.ArgumentParser(description="Check the size matrix figures against the recorded run.")
    parser.add_argument("doc")
    parser.add_argument("--root", default=".")
    parser.add_argument("--lef", default="build/lef")
    args = parser.parse_args()

    try:
        failures, summary = check(args.doc, args.root, args.lef)
    except Fatal as error:
        failures, summary = [str(error)], ""

    for failure in failures:
        print("error: %s" % failure)
    if failures:
        print("datasheet_figures: FAIL")
        return 1
    print(summary)
    print("datasheet_figures: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
