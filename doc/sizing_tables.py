#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sizing_tables.py : tables of the sizing study from its recorded runs
# ----------------------------------------------------------------------------

"""Two commands:

    sizing_tables.py collect runs/NAME   keeps the last make sizing-deck run,
                                         ferry size --sweep and the search
                                         in runs/NAME
    sizing_tables.py                     writes doc/sizing_tables.rst from
                                         the records named below

A record holds the deck's figures (measured.json, measured.txt), the
sizing it ran (sizing.param), the predictions (predicted.json), the compare
of the two (compare.txt), ferry size --sweep (size.txt), the search
(search.txt) and run.toml.
"""

import datetime
import json
import os
import re
import subprocess
import sys
import time

from rst_tables import CORNERS, table

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
OUT = os.path.join(HERE, "sizing_tables.rst")

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

ATTEMPT_1 = "runs/2026-12-24-sizing-428d2c4"
ATTEMPT_2 = "runs/2026-12-24-sizing-19bdad6"
COLUMN_2  = "runs/2026-12-24-column-af08b9d"

DECK      = "build/sizing"
FERRY     = os.path.join("target", "release", "ferry")

Q = 1.602176634e-19

# row, figure's unit, bound, limit
ROWS = (("integrated_noise", "µVrms", "max", 60.0),
        ("bandwidth", "MHz", "min", 4.0),
        ("conversion_gain", "µV/e-", "min", 20.0),
        ("output_swing", "V", "min", 0.5),
        ("nonlinearity", "%", "max", 2.0),
        ("supply_current", "µA", "max", 12.0))

DIGITS = {"integrated_noise": "%.1f", "bandwidth": "%.2f", "conversion_gain": "%.1f",
          "output_swing": "%.3f", "nonlinearity": "%.2f", "supply_current": "%.2f"}

# row, bench and figure of the column's sign-off record
SIGNED = {"integrated_noise": ("noise", "out_uvrms"),
          "bandwidth": ("ac", "bw_mhz"),
          "conversion_gain": ("transfer", "cg_uv_per_e"),
          "output_swing": ("transfer", "swing_v"),
          "nonlinearity": ("transfer", "nonlin_pct"),
          "supply_current": ("ac", "idd_ua")}


class Fatal(Exception):
    pass


def read(run, name):
    path = os.path.join(ROOT, run, name)
    if not os.path.isfile(path):
        raise Fatal("%s lacks %s" % (run, name))
    with open(path, encoding="utf-8") as handle:
        return handle.read()


def corners_of(run, measured):
    missing = [c for c in CORNERS if c not in measured]
    if missing:
        raise Fatal("%s lacks %s" % (run, ", ".join(missing)))
    return measured


# ----------------------------------------------------------------------------
# Collecting
# ----------------------------------------------------------------------------

def banner(name, text):
    rule = "# " + "-" * 76
    return "%s\n# %s : %s\n%s\n\n" % (rule, name, text, rule)


def run_command(args, allowed):
    done = subprocess.run(args, cwd=ROOT, capture_output=True, text=True)
    if done.returncode not in allowed:
        raise Fatal("%s exited %d: %s" % (" ".join(args), done.returncode, done.stderr.strip()))
    return done.stdout


def collect(target):
    target = os.path.normpath(target)
    folder = os.path.join(ROOT, target)
    if os.path.exists(folder):
        raise Fatal("%s exists already" % target)
    deck = os.path.join(ROOT, DECK)
    for name in ("measured.json", "measured.txt", "predicted.json", "sizing.param"):
        if not os.path.isfile(os.path.join(deck, name)):
            raise Fatal("%s/%s is missing: run make sizing-deck first" % (DECK, name))
    corners_of(DECK, json.loads(open(os.path.join(deck, "measured.json"), encoding="utf-8").read()))
    commit = run_command(["git", "rev-parse", "HEAD"], (0,)).strip()
    if run_command(["git", "status", "--porcelain", "--untracked-files=no"], (0,)).strip():
        raise Fatal("the working tree differs from its commit")

    files = {}
    started = time.monotonic()
    # compare exits 1 when a figure is past its tolerance, which the record keeps
    files["compare.txt"] = ("the sizing's predictions against the deck", run_command(
        [sys.executable, "checks/sizing_deck.py", "compare", "--measured", DECK + "/measured.json",
         "--predicted", DECK + "/predicted.json"], (0, 1)))
    # ferry size exits 1 when a row is predicted to miss, and 2 when it cannot predict
    files["size.txt"] = ("ferry size --sweep on the recorded commit", run_command([FERRY, "size", "--sweep"], (0, 1)))
    files["search.txt"] = ("the sizing's grid search on the recorded commit", run_command(
        ["cargo", "run", "--locked", "--quiet", "--release", "--example", "size_search"], (0,)))
    seconds = time.monotonic() - started
    files["measured.txt"] = ("schematic-level deck of the sizing at 15 corners",
                             open(os.path.join(deck, "measured.txt"), encoding="utf-8").read())

    os.makedirs(folder)
    for name, (text, body) in files.items():
        with open(os.path.join(folder, name), "w", encoding="utf-8") as handle:
            handle.write(banner(name, text) + body)
    for name in ("measured.json", "predicted.json", "sizing.param"):
        with open(os.path.join(deck, name), encoding="utf-8") as source:
            body = source.read()
        with open(os.path.join(folder, name), "w", encoding="utf-8") as handle:
            handle.write(body)
    with open(os.path.join(folder, "run.toml"), "w", encoding="utf-8") as handle:
        handle.write(banner("run.toml", "recorded sizing runs behind the sizing study"))
        handle.write('commit   = "%s"\n' % commit)
        handle.write('date     = "%s"\n' % datetime.date.today().isoformat())
        handle.write('commands = ["make sizing-deck", "%s size --sweep", '
                     '"cargo run --release --example size_search"]\n' % FERRY)
        handle.write('where    = "the project\'s working tree at the commit, with nothing changed"\n')
        handle.write("cores    = %d\n" % len(os.sched_getaffinity(0)))
        handle.write("seconds  = %d\n" % round(seconds))
    print("wrote %s" % target)


# ----------------------------------------------------------------------------
# Deck tables, both attempts
# ----------------------------------------------------------------------------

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
    if not rows:
        raise Fatal("the compare holds no figures")
    header = ["Corner", "Figure", "Unit", "Predicted", "Deck", "Error (%)", "Limit (%)"]
    return table("Predictions against the deck", (10, 16, 8, 12, 12, 10, 10), header, rows)


# ----------------------------------------------------------------------------
# Share curves
# ----------------------------------------------------------------------------

def share_margins(text):
    """Attempt 1: margins (%) at each share."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 10 and re.match(r"^\dx\d", words[0]):
            rows.append(words)
    if not rows:
        raise Fatal("the sweep holds no share")
    header = ["M7", "M6 fingers", "Share", "Noise", "Bandwidth", "Conversion gain", "Swing",
              "Nonlinearity", "Supply", "Bandwidth lost without M7"]
    return table("Worst-corner margins (%) against the share of M7", (8, 8, 7, 8, 9, 10, 7, 10, 8, 13),
                 header, rows)


SHARE_LINE = re.compile(r"^(none|reg \S+|lvt \S+)\s+(\d+)\s+(.*)$")


def share_figures(text):
    """Attempt 2: worst-corner figures at each share, and the choice."""
    rows = []
    for line in text.splitlines():
        found = SHARE_LINE.match(line)
        if not found:
            continue
        m7, units, rest = found.groups()
        words = rest.split()
        if len(words) == 10 and words[-1] in ("yes", "no"):
            rows.append([m7, units] + words)
        elif rest.startswith("no prediction"):
            rows.append([m7, units, "not predicted: %s" % rest.split(": ", 1)[1]] + [""] * 9)
        else:
            raise Fatal("unread line of the share sweep: %s" % line)
    chosen = [line for line in text.splitlines() if line.startswith("largest share holding")]
    if not rows or len(chosen) != 1:
        raise Fatal("the sweep holds no share or no choice")
    header = ["M7", "M6 units", "Share", "Noise (µVrms)", "Bandwidth (MHz)", "CG (µV/e-)", "Swing (V)",
              "Nonlinearity (%)", "Supply with 3 sigma (µA)", "Bandwidth without M7 (MHz)", "Bandwidth lost (%)",
              "Holds"]
    return table("Worst-corner figures against the share of M7", (9, 6, 6, 8, 9, 8, 7, 10, 9, 10, 8, 6),
                 header, rows)


# ----------------------------------------------------------------------------
# Attempt 2, side by side
# ----------------------------------------------------------------------------

def worst(values, bound):
    """The corner and value of the worst figure; a non-finite value fails."""
    pick = None
    for corner, value in values:
        if not isinstance(value, (int, float)) or value != value or value in (float("inf"), float("-inf")):
            raise Fatal("figure at %s is not a number: %r" % (corner, value))
        if pick is None or (value > pick[1] if bound == "max" else value < pick[1]):
            pick = (corner, value)
    if pick is None:
        raise Fatal("no figures")
    return pick


def predicted_rows(text):
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] in dict((r[0], 0) for r in ROWS) and words[1] in CORNERS:
            rows[words[0]] = (words[1], float(words[2]))
    missing = [r[0] for r in ROWS if r[0] not in rows]
    if missing:
        raise Fatal("ferry size prints no worst corner for %s" % ", ".join(missing))
    return rows


def deck_rows(measured):
    sigma = measured["tt_27"]["idd_sigma_a"]
    figures = {
        "integrated_noise": ("max", lambda m: m["out_uvrms"]),
        "bandwidth": ("min", lambda m: m["bw_hz"] / 1e6),
        "conversion_gain": ("min", lambda m: m["a_dark"] * Q / m["cfd_dark_f"] * 1e6),
        "output_swing": ("min", lambda m: m["col_dark_v"] - m["col_full_v"]),
        "supply_current": ("max", lambda m: (m["idd_a"] + 3.0 * sigma) * 1e6),
    }
    rows = {}
    for row, (bound, figure) in figures.items():
        rows[row] = worst([(c, figure(measured[c])) for c in CORNERS], bound)
    return rows


def signed_rows(column):
    signoff = column["signoff"]
    rows = {}
    for row, unit, bound, limit in ROWS:
        bench, name = SIGNED[row]
        rows[row] = worst([(c, signoff[bench][c][name]) for c in CORNERS], bound)
    return rows


def side_by_side(size_text, measured, column):
    predicted = predicted_rows(size_text)
    deck = deck_rows(measured)
    signed = signed_rows(column)
    rows = []
    for row, unit, bound, limit in ROWS:
        cells = [row.replace("_", "\\_"), "%s %g %s" % ("≤" if bound == "max" else "≥", limit, unit)]
        for source in (predicted, deck, signed):
            if row in source:
                corner, value = source[row]
                cells.append("%s at %s" % (DIGITS[row] % value, corner))
            else:
                cells.append("not measured")
        rows.append(cells)
    header = ["Row", "Limit", "Predicted (ferry size)", "Deck", "Column schematic (signoff)"]
    return table("Each row at its worst corner, predicted, on the deck and signed off",
                 (18, 16, 22, 22, 22), header, rows)


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def write():
    measured_1 = corners_of(ATTEMPT_1, json.loads(read(ATTEMPT_1, "measured.json")))
    measured_2 = corners_of(ATTEMPT_2, json.loads(read(ATTEMPT_2, "measured.json")))
    column_2 = json.loads(read(COLUMN_2, "figures.json"))
    size_2 = read(ATTEMPT_2, "size.txt")
    parts = [
        "..\n   ----------------------------------------------------------------------------\n"
        "   sizing_tables.rst : tables of the sizing study, generated\n"
        "   ----------------------------------------------------------------------------\n\n"
        ".. Written by doc/sizing_tables.py from %s, %s and %s; do not edit.\n\n"
        % (ATTEMPT_1, ATTEMPT_2, COLUMN_2),
        ".. _headroom:\n\n" + headroom(measured_1),
        ".. _figures:\n\n" + figures(measured_1),
        ".. _comparison:\n\n" + comparison(read(ATTEMPT_1, "compare.txt")),
        ".. _share:\n\n" + share_margins(read(ATTEMPT_1, "size.txt")),
        ".. _share_2:\n\n" + share_figures(size_2),
        ".. _figures_2:\n\n" + figures(measured_2),
        ".. _headroom_2:\n\n" + headroom(measured_2),
        ".. _comparison_2:\n\n" + comparison(read(ATTEMPT_2, "compare.txt")),
        ".. _side_2:\n\n" + side_by_side(size_2, measured_2, column_2),
        ".. _end:\n",
    ]
    with open(OUT, "w", encoding="utf-8") as handle:
        handle.write("\n".join(parts))
    print("wrote %s" % os.path.relpath(OUT, ROOT))


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "collect":
            collect(argv[2])
        elif len(argv) == 1:
            write()
        else:
            print(__doc__)
            return 2
    except (Fatal, OSError, KeyError, ValueError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
