#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# column_tables.py : column datasheet tables from a recorded run
# ----------------------------------------------------------------------------

"""Two commands:

    column_tables.py collect runs/NAME   copies the last sign-off run and the
                                         characterisation into runs/NAME
    column_tables.py [runs/NAME]         writes doc/column_tables.rst from a
                                         record, RUN below unless named

A record holds the sign-off's report.json, values.csv and table.md, the
figures that every bench printed at every corner (figures.json), the
sizing's predictions (size.txt, from ferry size) and the conversion-gain
check's output (conversion_gain.txt).
"""

import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys

from rst_tables import CORNERS, table

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
RUN = "runs/2026-12-24-column-af08b9d"
OUT = os.path.join(HERE, "column_tables.rst")

SIGNOFF = "build/signoff/readout"
SIGNED = ("ac", "noise", "transfer", "cds")
SIMULATED = ("ac_nom7", "noise_nom7", "ac", "noise", "transfer", "cds")
FIGURE = re.compile(r"^([a-z_0-9]+)\s*=\s*(\S+)\s*$")

# row, figure, unit, bound, limit
BINDING = (("integrated_noise", "noise.out_uvrms", "µVrms", "max", 60.0),
           ("bandwidth", "ac.bw_mhz", "MHz", "min", 4.0),
           ("conversion_gain", "transfer.cg_uv_per_e", "µV/e-", "min", 20.0),
           ("output_swing", "transfer.swing_v", "V", "min", 0.5),
           ("nonlinearity", "transfer.nonlin_pct", "%", "max", 2.0),
           ("supply_current", "ac.idd_ua", "µA", "max", 12.0))


class Fatal(Exception):
    pass


# ----------------------------------------------------------------------------
# Collecting
# ----------------------------------------------------------------------------

def log_figures(path):
    """Every `name = number` line of a log, the last value of a name."""
    figures = {}
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return figures


def bench_figures(folder):
    """{run: {name: value}} for every run folder of one bench. A long
    form's folder, CORNER_long_1.0, is recorded under CORNER."""
    runs = {}
    for run in sorted(os.listdir(folder)):
        key = run.split("_long_")[0]
        figures = {}
        for log in ("run.log", "post.log"):
            path = os.path.join(folder, run, log)
            if os.path.isfile(path):
                figures.update(log_figures(path))
        if figures:
            runs[key] = figures
    return runs


def collect(target):
    spec = os.path.join(ROOT, SIGNOFF, "spec")
    if not os.path.isdir(spec):
        raise Fatal("no sign-off run in %s" % spec)
    os.makedirs(target, exist_ok=True)
    for name in ("report.json",):
        shutil.copy(os.path.join(ROOT, SIGNOFF, name), target)
    for name in ("values.csv", "table.md"):
        shutil.copy(os.path.join(spec, name), target)

    figures = {"signoff": {}, "characterise": {}}
    for bench in SIGNED:
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            raise Fatal("the sign-off run has no bench %s" % bench)
        figures["signoff"][bench] = bench_figures(folder)
    for bench in SIMULATED:
        folder = os.path.join(ROOT, SIGNOFF + ".sim." + bench, "spec", bench)
        if not os.path.isdir(folder):
            raise Fatal("no characterisation of %s; run make characterise" % bench)
        figures["characterise"][bench] = bench_figures(folder)
    with open(os.path.join(target, "figures.json"), "w", encoding="utf-8") as handle:
        json.dump(figures, handle, indent=1, sort_keys=True)
        handle.write("\n")

    ferry = os.path.join(ROOT, "target", "release", "ferry")
    # ferry size exits 1 when a row is predicted to miss, which the record
    # keeps, and 2 when it cannot predict; the table is checked when read
    size = subprocess.run([ferry, "size"], cwd=ROOT, capture_output=True, text=True)
    if size.returncode not in (0, 1):
        raise Fatal("ferry size failed: %s" % size.stderr.strip())
    with open(os.path.join(target, "size.txt"), "w", encoding="utf-8") as handle:
        handle.write(size.stdout)
    check = subprocess.run([sys.executable, os.path.join(ROOT, "checks", "conversion_gain.py"), "--spec", spec],
                           cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(target, "conversion_gain.txt"), "w", encoding="utf-8") as handle:
        handle.write(check.stdout)
    print("recorded in %s" % target)


# ----------------------------------------------------------------------------
# Reading a record
# ----------------------------------------------------------------------------

def read_values(run):
    values = {}
    with open(os.path.join(ROOT, run, "values.csv"), encoding="utf-8") as handle:
        for row in csv.DictReader(handle):
            values[(row["row"], row["where"])] = float(row["value"])
    return values


def read_predictions(run):
    """Per corner: bw_MHz, bw_noM7, noise, cg, nl_%, swing, idd_uA."""
    predictions = {}
    header = None
    with open(os.path.join(ROOT, run, "size.txt"), encoding="utf-8") as handle:
        for line in handle:
            words = line.split()
            if words[:1] == ["corner"]:
                header = words
            elif header and words and words[0] in CORNERS and len(words) == len(header):
                predictions[words[0]] = dict(zip(header[1:], words[1:]))
    if set(predictions) != set(CORNERS):
        raise Fatal("%s/size.txt lacks the table of every corner" % run)
    return predictions


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def fmt(value, digits):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "n/a"
    return "%.*f" % (digits, value)


def margin(value, bound, limit):
    if bound == "max":
        return 100.0 * (limit - value) / limit
    return 100.0 * (value - limit) / limit


def write(run):
    values = read_values(run)
    with open(os.path.join(ROOT, run, "figures.json"), encoding="utf-8") as handle:
        figures = json.load(handle)
    predictions = read_predictions(run)
    signed = figures["signoff"]
    simulated = figures["characterise"]
    name = os.path.basename(run)
    parts = [".. generated by doc/column_tables.py from %s; do not edit\n" % run]

    # binding rows at every corner
    rows = []
    digits = (1, 2, 2, 3, 2, 2)
    for corner in CORNERS:
        cells = [corner]
        for (row, _, _, bound, limit), digit in zip(BINDING, digits):
            value = values.get((row, corner))
            text = fmt(value, digit)
            if value is not None and margin(value, bound, limit) < 0:
                text += " (miss)"
            cells.append(text)
        rows.append(cells)
    header = ["Corner"] + ["%s (%s)" % (row, unit) for row, _, unit, _, _ in BINDING]
    parts.append(table("Binding rows on the schematic of column, run %s" % name, [10] + [15] * 6, header, rows))

    # worst corner of each row
    rows = []
    for row, figure, unit, bound, limit in BINDING:
        found = [(values[(row, c)], c) for c in CORNERS if (row, c) in values]
        value, corner = (max if bound == "max" else min)(found)
        rows.append([row, figure, "%s %g %s" % ("at most" if bound == "max" else "at least", limit, unit),
                     "%.4g" % value, corner, "%+.1f" % margin(value, bound, limit),
                     "%d of 15" % sum(1 for v, _ in found if margin(v, bound, limit) < 0)])
    parts.append(table("Worst corner of each binding row, run %s" % name, [18, 20, 16, 10, 10, 10, 10],
                       ["Row", "Figure", "Limit", "Worst", "Corner", "Margin %", "Corners missed"], rows))

    # stretch rows
    rows = []
    for row, unit, digit in (("dynamic_range", "dB", 1), ("output_noise", "µVrms", 1)):
        found = [(values[(row, c)], c) for c in CORNERS if (row, c) in values]
        low, high = min(found), max(found)
        rows.append([row, unit, "%.*f at %s" % (digit, low[0], low[1]), "%.*f at %s" % (digit, high[0], high[1])])
    parts.append(table("Stretch rows on the schematic, run %s" % name, [18, 8, 30, 40],
                       ["Row", "Unit", "Least", "Greatest"], rows))

    # column offset
    rows = []
    for title, runs in (("sign-off", signed["cds"]), ("make characterise", simulated["cds"])):
        offsets = [figures_of_run["offset_mv"] for figures_of_run in runs.values()]
        if len(offsets) < 2:
            raise Fatal("the cds runs of %s hold %d samples" % (title, len(offsets)))
        mean = sum(offsets) / len(offsets)
        sigma = math.sqrt(sum((o - mean) ** 2 for o in offsets) / (len(offsets) - 1))
        rows.append([title, "%d" % len(offsets), "%.3f" % mean, "%.3f" % sigma, "%.3f" % min(offsets),
                     "%.3f" % max(offsets)])
    parts.append(table("CDS difference in the dark at tt_27 with mismatch, run %s" % name, [24, 12, 16, 16, 16, 16],
                       ["Runs", "Samples", "Mean (mV)", "Sigma (mV)", "Least (mV)", "Greatest (mV)"], rows))

    # column against column_nom7
    rows = []
    for corner in CORNERS:
        ac = signed["ac"][corner]
        nom7 = simulated["ac_nom7"][corner]
        noise = signed["noise"][corner]["out_uvrms"]
        noise_nom7 = simulated["noise_nom7"][corner]["out_uvrms"]
        rows.append([corner, fmt(ac["bw_mhz"], 2), fmt(nom7["bw_mhz"], 2), fmt(noise, 1), fmt(noise_nom7, 1),
                     fmt(ac["idd_ua"], 2), fmt(nom7["idd_ua"], 2)])
    parts.append(table("Column and column_nom7 on their schematics, run %s" % name, [10, 12, 12, 12, 12, 12, 12],
                       ["Corner", "bw_mhz", "bw_mhz, no M7", "out_uvrms", "out_uvrms, no M7", "idd_ua",
                        "idd_ua, no M7"], rows))

    # bench figures beside the rows
    rows = []
    for corner in CORNERS:
        ac = signed["ac"][corner]
        transfer = signed["transfer"][corner]
        rows.append([corner, fmt(ac["gain"], 3), fmt(ac["cfd_ff"], 2), fmt(ac["bw_charge_mhz"], 2),
                     fmt(ac["bw_mid_mhz"], 2), fmt(ac["bw_full_mhz"], 2), fmt(ac["fd_dark_v"], 3),
                     fmt(transfer["pd_barrier_v"], 3), "%d" % transfer["swing_electrons"],
                     fmt(transfer["settle_mv"], 3)])
    parts.append(table("Figures printed beside the rows, run %s" % name, [9, 8, 8, 10, 9, 9, 9, 10, 10, 9],
                       ["Corner", "gain", "cfd_ff", "bw_charge_mhz", "bw_mid_mhz", "bw_full_mhz", "fd_dark_v",
                        "pd_barrier_v", "swing_electrons", "settle_mv"], rows))

    # schematic against the sizing's predictions
    rows = []
    for corner in CORNERS:
        p = predictions[corner]
        rows.append([corner, p["bw_MHz"], fmt(values[("bandwidth", corner)], 2), p["noise"],
                     fmt(values[("integrated_noise", corner)], 1), p["cg"],
                     fmt(values[("conversion_gain", corner)], 1), p["nl_%"],
                     fmt(values[("nonlinearity", corner)], 2), p["swing"],
                     fmt(values[("output_swing", corner)], 3), p["idd_uA"],
                     fmt(values[("supply_current", corner)], 2)])
    parts.append(table("Predicted by the sizing and measured on the schematic, run %s" % name,
                       [8] + [7] * 12,
                       ["Corner", "bw pred.", "bw", "noise pred.", "noise", "cg pred.", "cg", "nl pred.", "nl",
                        "swing pred.", "swing", "idd pred.", "idd"], rows))

    # long forms
    rows = []
    for corner in CORNERS:
        ac = simulated["ac"][corner]
        noise = simulated["noise"][corner]
        transfer = simulated["transfer"][corner]
        rows.append([corner, fmt(ac["bw_mhz"], 3), fmt(noise["out_uvrms"], 2), fmt(transfer["cg_uv_per_e"], 2),
                     fmt(transfer["swing_v"], 3), fmt(transfer["nonlin_pct"], 2), "%d" % transfer["swing_electrons"]])
    parts.append(table("Long forms of the benches on the schematic, run %s" % name, [10, 12, 12, 12, 12, 12, 14],
                       ["Corner", "bw_mhz", "out_uvrms", "cg_uv_per_e", "swing_v", "nonlin_pct", "swing_electrons"],
                       rows))

    with open(OUT, "w", encoding="utf-8") as handle:
        handle.write("\n".join(parts))
    print("wrote %s from %s" % (os.path.relpath(OUT, ROOT), run))


def main(argv):
    try:
        if argv[1:2] == ["collect"]:
            if len(argv) != 3:
                raise Fatal("collect takes the record's folder")
            collect(os.path.join(ROOT, argv[2]))
        else:
            write(argv[1] if len(argv) > 1 else RUN)
    except (Fatal, OSError, KeyError, ValueError) as err:
        print("error: %s" % err)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
