#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_cases.py : writes the mirror ratio tables of this folder
# ----------------------------------------------------------------------------

import os

os.chdir(os.path.dirname(os.path.abspath(__file__)))

RULE = "# " + "-" * 76
SWEEP = [(0.25e-6, 0.554), (0.5e-6, 0.587), (1e-6, 0.623), (2e-6, 0.664), (4e-6, 0.712)]
HOLD = [(0.3, 0.94), (0.6, 0.9966), (0.9, 1.0434), (1.2, 1.087)]
HEAD = "# point  iin_a  iout1_a  vin_v  vout1_v\n"

def banner(name, title):
    return "%s\n# %s : %s\n%s\n\n# written by make_cases.py\n\n" % (RULE, name, title, RULE)

def table(name, title, n=2, ratios=None, vin=None, lines=None, drop=None):
    ratios = ratios or {}
    vin = vin or {}
    rows = []
    for current, volts in SWEEP:
        if current == drop:
            continue
        ratio = ratios.get(current, n)
        v = vin.get(current, volts)
        rows.append("sweep %.5E %.5E %.6g %.6g" % (current, current * ratio, v, v))
    for level, ratio in HOLD:
        rows.append("hold %.5E %.5E %.6g %.6g" % (1e-6, 1e-6 * ratio * n, 0.623, level))
    if lines is not None:
        rows = lines(rows)
    open(name, "w").write(banner(name, title) + HEAD + "".join(row + "\n" for row in rows))

table("exact.txt", "1:2 table at the exact ratio")
table("inside_high.txt", "1:2 table 1.99 % high at 1 uA", ratios={1e-6: 2.0398})
table("past_high.txt", "1:2 table 2.01 % high at 1 uA", ratios={1e-6: 2.0402})
table("inside_low.txt", "1:2 table 1.99 % low at 2 uA", ratios={2e-6: 1.9602})
table("past_low.txt", "1:2 table 2.01 % low at 2 uA", ratios={2e-6: 1.9598})
table("inside_high_r1x4.txt", "1:4 table 1.99 % high at 4 uA", n=4, ratios={4e-6: 4.0796})
table("past_low_r1x4.txt", "1:4 table 2.01 % low at 0.25 uA", n=4, ratios={0.25e-6: 3.9196})
table("worst_first.txt", "1:2 table, larger error at the first point",
      ratios={0.25e-6: 1.97, 4e-6: 2.01})
table("worst_last.txt", "1:2 table, larger error at the last point",
      ratios={0.25e-6: 2.01, 4e-6: 1.97})
table("gate_high.txt", "1:2 table with V(IN) 0.95 V at 1 uA", vin={1e-6: 0.95})
table("point_missing.txt", "1:2 table without the 4 uA point", drop=4e-6)
table("garbled.txt", "1:2 table with a garbled number",
      lines=lambda rows: [row.replace("0.623 0.623", "0.623 O.623") if row.startswith("sweep 1.0") else row for row in rows])
table("unknown_point.txt", "1:2 table with a line of an unknown kind",
      lines=lambda rows: rows[:2] + ["swept 1.00000E-06 2.00000E-06 0.623 0.623"] + rows[2:])
table("short_line.txt", "1:2 table with a line of four columns",
      lines=lambda rows: [" ".join(row.split()[:4]) if row.startswith("sweep 2.0") else row for row in rows])
table("not_a_number.txt", "1:2 table with an output current of nan",
      lines=lambda rows: [row.replace("4.00000E-06 0.664", "nan 0.664") if row.startswith("sweep 2.0") else row for row in rows])
open("empty.txt", "w").write(banner("empty.txt", "table without points") + HEAD)
