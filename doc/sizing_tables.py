#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sizing_tables.py : tables of the sizing study from its recorded run
# ----------------------------------------------------------------------------

import json
import os
import re
import sys

from rst_tables import CORNERS, table

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
RUN = "runs/2026-12-24-sizing-428d2c4"
OUT = os.path.join(HERE, "sizing_tables.rst")

Q = 1.602176634e-19


def read(name):
    with open(os.path.join(ROOT, RUN, name), encoding="utf-8") as handle:
        return handle.read()


def headroom(measured):
    rows = []
    for corner in CORNERS:
        m = measured[corner]
        swing = m["col_dark_v"] - m["col_full_v"]
        margin = m["m6_vds_full_v"] - m["m6_vdsat_full_v"]
        rows.append([corner] + ["%.3f" % v for v in (
            m["fd_reset_v"], m["pd_barrier_v"], m["fd_floor_v"], m["fd_full_v"],
            m["col_dark_v"], m["col_full_v"], margin, swing)])
    header = ["Corner", "FD reset (V)", "Barrier (V)", "FD floor (V)", "FD full (V)",
              "Column dark (V)", "Column full (V)", "M6 VDS - VDSAT (V)", "Swing (V)"]
    return table("Headroom of the committed sizing", (10, 10, 10, 10, 10, 10, 10, 11, 9), header, rows)


def figures(measured):
    rows = []
    for corner in CORNERS:
        m = measured[corner]
        gain = m["a_dark"] * Q / m["cfd_dark_f"] * 1e6
        rows.append([corner, "%.2f" % (m["bw_hz"] / 1e6), "%.2f" % (m["bw_charge_hz"] / 1e6),
                     "%.1f" % m["out_uvrms"], "%.2f" % (m["idd_a"] * 1e6), "%.3f" % m["a_dark"],
                     "%.3f" % m["a_full"], "%.2f" % (m["cfd_dark_f"] * 1e15), "%.1f" % gain])
    header = ["Corner", "bw (MHz)", "bw charge (MHz)", "Noise (µVrms)", "IDD (µA)", "A dark", "A full",
              "CFD dark (fF)", "CG dark (µV/e-)"]
    return table("Figures of the committed sizing on the deck", (10, 10, 11, 11, 10, 9, 9, 10, 10), header, rows)


def comparison(text):
    rows = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or words[0] not in CORNERS:
            continue
        unit = words[2] if len(words) == 7 else ""
        values = words[-4:] if len(words) == 7 else words[2:6]
        rows.append([words[0], words[1].replace("_", "\\_"), unit] + values)
    header = ["Corner", "Figure", "Unit", "Predicted", "Deck", "Error (%)", "Limit (%)"]
    return table("Predictions against the deck", (10, 16, 8, 12, 12, 10, 10), header, rows)


def share(text):
    rows = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 10 and re.match(r"^\dx\d", words[0]):
            rows.append(words)
    header = ["M7", "M6 fingers", "Share", "Noise", "Bandwidth", "Conversion gain", "Swing",
              "Nonlinearity", "Supply", "Bandwidth lost without M7"]
    return table("Worst-corner margins (%) against the share of M7", (8, 8, 7, 8, 9, 10, 7, 10, 8, 13),
                 header, rows)


def main():
    measured = json.loads(read("measured.json"))
    missing = [c for c in CORNERS if c not in measured]
    if missing:
        print("error: %s lacks %s" % (RUN, ", ".join(missing)))
        return 1
    parts = [
        "..\n   ----------------------------------------------------------------------------\n"
        "   sizing_tables.rst : tables of the sizing study, generated\n"
        "   ----------------------------------------------------------------------------\n\n"
        ".. Written by doc/sizing_tables.py from %s; do not edit.\n\n" % RUN,
        ".. _headroom:\n\n" + headroom(measured),
        ".. _figures:\n\n" + figures(measured),
        ".. _comparison:\n\n" + comparison(read("compare.txt")),
        ".. _share:\n\n" + share(read("size.txt")),
    ]
    with open(OUT, "w", encoding="utf-8") as handle:
        handle.write("\n".join(parts))
    print("wrote %s" % os.path.relpath(OUT, ROOT))
    return 0


if __name__ == "__main__":
    sys.exit(main())
