#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# passives.py : extracted MIM, resistor and photodiode at tt_27
# ----------------------------------------------------------------------------

import argparse
import collections
import math
import os
import re
import sys
import time
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench_run import Fatal, keep_table, kit_of, near, netlist_of, run_ngspice, write_wrapper

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH  = os.path.join(ROOT, "tb", "passives")
KIT    = os.path.join(ROOT, "build", "probes", "kit_tt.spice")
CONFIG = os.path.join(ROOT, "signoff", "readout.toml")
OUT    = os.path.join(ROOT, "build", "passives")
TABLE  = os.path.join(OUT, "table.txt")

# ----------------------------------------------------------------------------
# Points and limits
# ----------------------------------------------------------------------------

TEMPERATURE     = 27.0
FREQUENCY       = 1e6
DRIVE           = 0.1
REVERSE         = 1.0
LIMIT           = 0.10
SCHEMATIC_LIMIT = 0.01
POINT_MATCH     = 1e-3
GROUND_MATCH    = 1e-6
TIMEOUT         = 600

SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$",
                          re.IGNORECASE)
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
               "meg": 1e6, "g": 1e9, "t": 1e12}


# ----------------------------------------------------------------------------
# Kit parameters
#
# Each value is typed from a file of the kit's combined library, inside the
# named subcircuit where there is one. The text is the kit's line around the
# value, with # in its place, so that the literals of the formula around it
# are held as well. tests/test_passives.py holds every one to the kit.
# ----------------------------------------------------------------------------

Parameter = collections.namedtuple("Parameter", "value file block text")

CAP_NOM        = "continuous/parameters_cap_nom.spice"
CAPACITORS     = "continuous/models_capacitors.spice"
RES_NOM        = "continuous/parameters_res_nom.spice"
RESISTORS      = "continuous/models_resistors.spice"
FET_TT         = "continuous/parameters_fet_tt.spice"
GLOBAL         = "continuous/models_global.spice"
DIODES         = "continuous/models_diodes.spice"

MIM_MODEL      = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR_MODEL = "sky130_fd_pr__res_high_po"
DIODE_MODEL    = "sky130_fd_pr__diode_pw2nd_05v5"

# unit-cap array
MIM_CA         = Parameter(2e-15,      CAP_NOM,    None,           ".param sw_cap_mim_ca = {#+corner_factor*0.0}")
MIM_DW         = Parameter(1.5e-07,    CAP_NOM,    None,           ".param sw_cap_mim_dw = {#+corner_factor*0.0}")
MIM_DW_SCALE   = Parameter(1e6,        CAPACITORS, MIM_MODEL,      ".param wc = {w+sw_cap_mim_dw*#}")

# res_high_po, head and body
POLYCD         = Parameter(0.0,        FET_TT,     None,           ".param sw_polycd = {#+corner_factor*0.0}")
BODY_DW        = Parameter(-0.001,     RESISTORS,  RESISTOR_MODEL, ".param rbody_dw = {#+sw_polycd*2e6}")
CROWDING       = Parameter(0.0672,     RESISTORS,  RESISTOR_MODEL, "+ weff = {w+rbody_dw-#*max(0.69-w,0)+2*sw_polycd}")
CROWDING_WIDTH = Parameter(0.69,       RESISTORS,  RESISTOR_MODEL, "+ weff = {w+rbody_dw-0.0672*max(#-w,0)+2*sw_polycd}")
BODY_DL        = Parameter(0.247,      RESISTORS,  RESISTOR_MODEL, "+ leff = {l+#}")
HEAD_SHEET     = Parameter(345.8312,   RESISTORS,  RESISTOR_MODEL, "+ rhead_ps = #")
HEAD_DW        = Parameter(0.1558,     RESISTORS,  RESISTOR_MODEL, "rhead r0 rb rhead_model w = {weff+#} l = 1")
HEAD_FACTOR    = Parameter(1.0,        RES_NOM,    None,           ".param sw_poly_head_res = {#+corner_factor*0.0}")
BODY_SHEET     = Parameter(325.0,      RES_NOM,    None,           ".param sw_sky130_fd_pr__res_high_po_rs = {#+corner_factor*0.0}")
BODY_TC1       = Parameter(0.514e-3,   RESISTORS,  None,           ".param tc1sky130_fd_pr__res_generic_pobody= #")
BODY_TC2       = Parameter(0.122e-5,   RESISTORS,  None,           ".param tc2sky130_fd_pr__res_generic_pobody= #")
BODY_TNOM      = Parameter(30.0,       RESISTORS,  RESISTOR_MODEL, "tc2 = {tc2sky130_fd_pr__res_generic_pobody} tnom = #")

# n+ to p-well junction, model ndiode
NSD_PW_CJ      = Parameter(0.00135,    FET_TT,     None,           ".param sw_nsd_pw_cj = {#+corner_factor*0.0}")
NSD_PW_CJ_BASE = Parameter(1.35e-03,   GLOBAL,     None,           "+ sw_func_nsd_pw_cj = {sw_nsd_pw_cj/#}")
DIODE_CJ_SCALE = Parameter(1e-12,      DIODES,     DIODE_MODEL,    "+ cj = {sw_nsd_pw_cj*#}")
DIODE_MJ       = Parameter(0.44,       DIODES,     DIODE_MODEL,    "+ mj = #")
DIODE_PB       = Parameter(0.729,      DIODES,     DIODE_MODEL,    "+ pb = #")
DIODE_CJSW     = Parameter(3.6001e-11, DIODES,     DIODE_MODEL,    "+ cjsw = {#*1e-6*sw_func_nsd_pw_cj}")
DIODE_MJSW     = Parameter(0.0009,     DIODES,     DIODE_MODEL,    "+ mjsw = #")
DIODE_PHP      = Parameter(0.2,        DIODES,     DIODE_MODEL,    "+ php = #")
DIODE_CTA      = Parameter(0.000792,   DIODES,     DIODE_MODEL,    "+ cta = #")
DIODE_CTP      = Parameter(1e-005,     DIODES,     DIODE_MODEL,    "+ ctp = #")
DIODE_TPB      = Parameter(0.0012287,  DIODES,     DIODE_MODEL,    "+ tpb = #")
DIODE_TPHP     = Parameter(0,          DIODES,     DIODE_MODEL,    "+ tphp = #")
DIODE_TREF     = Parameter(30,         DIODES,     DIODE_MODEL,    "+ tref = #")


# ----------------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------------

Hand = collections.namedtuple("Hand", "value note")


def hand_mim(unit, rows, columns, dummies):
    side = unit / 1000 + MIM_DW.value * MIM_DW_SCALE.value
    units = rows * columns
    value = units * MIM_CA.value * side * side
    return Hand(value, "%d active units of %.3f x %.3f um drawn, %.3f um with dw, %.4f fF each"
                % (units, unit / 1000, unit / 1000, side, MIM_CA.value * side * side * 1e15))


def hand_resistor(width, length, segments, temperature=TEMPERATURE):
    w, l = width / 1000, length / 1000
    dw = BODY_DW.value + POLYCD.value * 2e6
    weff = w + dw - CROWDING.value * max(CROWDING_WIDTH.value - w, 0) + 2 * POLYCD.value
    head = HEAD_SHEET.value * HEAD_FACTOR.value / (weff + HEAD_DW.value)
    step = temperature - BODY_TNOM.value
    drift = 1 + BODY_TC1.value * step + BODY_TC2.value * step * step
    body = BODY_SHEET.value * (l + BODY_DL.value) / weff * drift
    return Hand(segments * (head + body),
                "weff %.4f um, head %.2f Ohm and body %.2f Ohm per segment, %d in series"
                % (weff, head, body, segments))


def hand_photodiode(width, height, temperature=TEMPERATURE, reverse=REVERSE):
    # The temperature terms are taken about the model's tref of 30 C, as the
    # kit writes them. ngspice 45 takes tlevc = 1 terms about 27 C whatever
    # tref says, so its figure at 27 C is 0.1 % above this one.
    w, h = width / 1000, height / 1000
    area, perimeter = w * h, 2 * (w + h)
    step = temperature - DIODE_TREF.value
    scale = NSD_PW_CJ.value / NSD_PW_CJ_BASE.value
    cj = NSD_PW_CJ.value * DIODE_CJ_SCALE.value * (1 + DIODE_CTA.value * step)
    pb = DIODE_PB.value - DIODE_TPB.value * step
    cjsw = DIODE_CJSW.value * 1e-6 * scale * (1 + DIODE_CTP.value * step)
    php = DIODE_PHP.value - DIODE_TPHP.value * step
    bottom = cj * area / (1 + reverse / pb) ** DIODE_MJ.value
    side = cjsw * perimeter / (1 + reverse / php) ** DIODE_MJSW.value
    return Hand(bottom + side,
                "A %.3f um^2, P %.3f um, area part %.4f fF, perimeter part %.4f fF"
                % (area, perimeter, bottom * 1e15, side * 1e15))


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

Kind = collections.namedtuple("Kind", "name pattern sizes ports deck runs points hand")

KINDS = (
    Kind("mim", re.compile(r"^mim_u(\d+)_r(\d+)_c(\d+)_d([01])$"), 3, ("TOP", "BOT"),
         "mim.sp", ("cell",), {"ac": 3}, hand_mim),
    Kind("resistor", re.compile(r"^res_hpo_w(\d+)_l(\d+)_s(\d+)$"), 3, ("P", "N", "B"),
         "resistor.sp", ("cell",), {"dc": 2}, hand_resistor),
    Kind("photodiode", re.compile(r"^photodiode_w(\d+)_h(\d+)$"), 2, ("K", "A"),
         "photodiode.sp", ("cell", "wiring"), {"bias": 2, "ac": 3}, hand_photodiode),
)
PREFIXES = ("mim_", "res_hpo_", "photodiode_")


def kind_of(cell):
    for kind in KINDS:
        match = kind.pattern.match(cell)
        if match is None:
            continue
        sizes = tuple(int(group) for group in match.groups())
        if 0 in sizes[:kind.sizes]:
            break
        return kind, sizes
    raise Fatal("%s names no sizes of a unit-cap array, resistor or photodiode" % cell)


def hand_of(cell):
    kind, sizes = kind_of(cell)
    return kind.hand(*sizes)


def cells_of(config):
    if not os.path.isfile(config):
        raise Fatal("no such configuration: %s" % config)
    try:
        with open(config, "rb") as handle:
            cells = tomllib.load(handle)["library"]["cells"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError):
        raise Fatal("%s lists no [library] cells" % config)
    cells = [cell for cell in cells if isinstance(cell, str) and cell.startswith(PREFIXES)]
    if not cells:
        raise Fatal("%s lists no unit-cap array, resistor or photodiode" % config)
    return cells


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def spice_number(word):
    match = SPICE_NUMBER.match(word)
    if match is None:
        raise ValueError(word)
    value = float(match.group(1)) * SPICE_SCALE.get((match.group(2) or "").lower(), 1)
    if not math.isfinite(value):
        raise ValueError(word)
    return value


def statements_of(path):
    """Lines of the netlist with continuations joined, each with its first line's number."""
    statements = []
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, 1):
            if line.startswith("+") and statements:
                statements[-1][1].append(line)
            else:
                statements.append((number, [line]))
    return statements


def wiring_between(path, first, second):
    total = 0.0
    for number, lines in statements_of(path):
        words = " ".join(line.strip().lstrip("+") for line in lines).split()
        if not words or words[0][0] not in "Cc" or len(words) < 4:
            continue
        if {words[1], words[2]} != {first, second}:
            continue
        try:
            total += spice_number(words[3])
        except ValueError:
            raise Fatal("%s line %d: capacitor value %s is unreadable" % (path, number, words[3]))
    return total


def without_diode(path, out):
    statements = statements_of(path)
    diodes = [index for index, (_, lines) in enumerate(statements)
              if lines[0][:1] in "Xx" and DIODE_MODEL in " ".join(lines).split()]
    if len(diodes) != 1:
        raise Fatal("%s holds %d lines of %s, not one" % (path, len(diodes), DIODE_MODEL))
    kept = [line for index, (_, lines) in enumerate(statements) if index != diodes[0]
            for line in lines]
    with open(out, "w", encoding="utf-8") as handle:
        handle.write("".join(kept))
    return out


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def read_table(path, kind):
    if not os.path.isfile(path):
        raise Fatal("no such table: %s" % path)
    points = {name: [] for name in kind.points}
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            try:
                if words[0] not in points or len(words) != kind.points[words[0]] + 1:
                    raise ValueError
                values = tuple(float(word) for word in words[1:])
                if not all(math.isfinite(value) for value in values):
                    raise ValueError
            except ValueError:
                raise Fatal("%s line %d is garbled: %s" % (path, number, line.strip()))
            points[words[0]].append(values)
    for name, found in points.items():
        if len(found) != 1:
            raise Fatal("%s holds %d %s lines, not one" % (path, len(found), name))
    return {name: found[0] for name, found in points.items()}


def frequency_of(points, path):
    frequency = points["ac"][0]
    if not near(frequency, FREQUENCY, POINT_MATCH):
        raise Fatal("%s: ac point at %g Hz, not %g Hz" % (path, frequency, FREQUENCY))
    return frequency


def mim_capacitance(points, path):
    frequency, real, imaginary = points["ac"]
    return math.hypot(real, imaginary) / (2 * math.pi * frequency_of(points, path))


def resistance(points, path):
    volts, current = points["dc"]
    if not near(volts, DRIVE, POINT_MATCH):
        raise Fatal("%s: V(P) %g V, not %g V" % (path, volts, DRIVE))
    if current <= 0:
        raise Fatal("%s: current %g A out of N is not positive" % (path, current))
    return volts / current


def photodiode_capacitance(points, path):
    cathode, anode = points["bias"]
    if not near(cathode, REVERSE, POINT_MATCH) or abs(anode) > GROUND_MATCH:
        raise Fatal("%s: bias V(K) %g V and V(A) %g V, not %g V and 0 V"
                    % (path, cathode, anode, REVERSE))
    return points["ac"][2] / (2 * math.pi * frequency_of(points, path))


# ----------------------------------------------------------------------------
# Figures and judgement
# ----------------------------------------------------------------------------

Row = collections.namedtuple("Row", "cell figure view simulated hand limit unit")

UNITS = {"fF": 1e15, "kOhm": 1e-3}


def limit_of(view):
    return SCHEMATIC_LIMIT if view == "schematic" else LIMIT


def figures_of(cell, view, tables, paths):
    kind, _ = kind_of(cell)
    hand = hand_of(cell).value
    limit = limit_of(view)
    if kind.name == "mim":
        simulated = mim_capacitance(tables["cell"], paths["cell"])
        return [Row(cell, "C(TOP,BOT)", view, simulated, hand, limit, "fF")]
    if kind.name == "resistor":
        simulated = resistance(tables["cell"], paths["cell"])
        return [Row(cell, "R(P,N)", view, simulated, hand, limit, "kOhm")]
    whole = photodiode_capacitance(tables["cell"], paths["cell"])
    wiring = photodiode_capacitance(tables["wiring"], paths["wiring"])
    rows = [Row(cell, "Cj(K,A)", view, whole - wiring, hand, limit, "fF")]
    if view == "extracted":
        rows.append(Row(cell, "C(K,A)", "extracted cell", whole, None, None, "fF"))
        rows.append(Row(cell, "C(K,A)", "extracted wiring", wiring, None, None, "fF"))
    return rows


def error_of(row):
    return (row.simulated - row.hand) / row.hand


def judge(rows):
    failures = []
    for row in rows:
        if row.limit is None:
            continue
        error = error_of(row)
        if abs(error) > row.limit:
            scale = UNITS[row.unit]
            failures.append("%s %s %s: %.4f %s against %.4f %s by hand, error %+.2f %% "
                            "is past %g %%"
                            % (row.cell, row.figure, row.view, row.simulated * scale, row.unit,
                               row.hand * scale, row.unit, error * 100, row.limit * 100))
    return failures


def worst_of(rows, view="extracted"):
    judged = [row for row in rows if row.limit is not None and row.view == view]
    return max(judged, key=lambda row: abs(error_of(row))) if judged else None


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def simulate(cell, view, run, kind, netlist):
    wrapper = os.path.join(OUT, "cell.spice")
    table = os.path.join(OUT, "run.txt")
    for path in (table, wrapper):
        if os.path.exists(path):
            os.remove(path)
    write_wrapper(wrapper, "%s, %s view, %s" % (cell, view, run), netlist, "passive", kind.ports, cell)
    name = "%s.%s" % (cell, view) if run == "cell" else "%s.%s.%s" % (cell, view, run)
    log = os.path.join(OUT, name + ".log")
    seconds = run_ngspice(kind.deck, BENCH, log, name, TIMEOUT)
    return keep_table(table, os.path.join(OUT, name + ".txt")), seconds


def check_cell(cell, extracted_folder, schematic_folder):
    kind, _ = kind_of(cell)
    hand = hand_of(cell)
    print("hand %s: %s" % (cell, hand.note))

    rows = []
    for view, folder in (("extracted", extracted_folder), ("schematic", schematic_folder)):
        netlist = netlist_of(folder, cell, kind.ports)
        netlists = {"cell": netlist}
        if "wiring" in kind.runs:
            wiring = os.path.join(OUT, "%s.%s.wiring.spice" % (cell, view))
            netlists["wiring"] = without_diode(netlist, wiring)

        tables, paths = {}, {}
        for run in kind.runs:
            paths[run], seconds = simulate(cell, view, run, kind, netlists[run])
            print("ngspice %s %s %s: %.1f s, table %s"
                  % (cell, view, run, seconds, os.path.relpath(paths[run], ROOT)))
            tables[run] = read_table(paths[run], kind)

        rows += figures_of(cell, view, tables, paths)
        if kind.name == "mim" and view == "extracted":
            wiring = wiring_between(netlist, "TOP", "BOT")
            rows.append(Row(cell, "Cw(TOP,BOT)", "extracted wiring", wiring, None, None, "fF"))
    return rows


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def table_of(rows):
    lines = ["%-26s %-34s %10s %10s %10s  %s"
             % ("cell", "figure", "simulated", "hand", "error (%)", "verdict")]
    for row in rows:
        scale = UNITS[row.unit]
        figure = "%s, %s (%s)" % (row.figure, row.view, row.unit)
        if row.limit is None:
            lines.append("%-26s %-34s %10.4f %10s %10s  %s"
                         % (row.cell, figure, row.simulated * scale, "-", "-", "information"))
            continue
        error = error_of(row)
        verdict = "pass" if abs(error) <= row.limit else "FAIL"

        # Rounding first keeps an error of -1e-16 from printing as -0.000.
        lines.append("%-26s %-34s %10.4f %10.4f %+10.3f  %s"
                     % (row.cell, figure, row.simulated * scale, row.hand * scale,
                        round(error * 100, 3) + 0.0, verdict))
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(
        description="Simulate extracted MIM arrays, res_high_po resistors and photodiodes at "
                    "tt_27 and check each figure against a hand calculation within 10 %.")
    parser.add_argument("cells", nargs="*",
                        help="default: every mim_, res_hpo_ and photodiode_ cell of --config")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--extracted", default=os.path.join(ROOT, "build", "extracted"))
    parser.add_argument("--schematic", default=os.path.join(ROOT, "build", "spice"))
    args = parser.parse_args()

    start = time.monotonic()
    try:
        cells = args.cells or cells_of(args.config)
        for kind in KINDS:
            if not os.path.isfile(os.path.join(BENCH, kind.deck)):
                raise Fatal("no such deck: %s" % os.path.join(BENCH, kind.deck))
        kit_of(KIT)
        os.makedirs(OUT, exist_ok=True)
    except Fatal as error:
        print("error: %s" % error)
        print("passives: FAIL")
        return 1

    rows, failures, passed = [], [], []
    for cell in cells:
        try:
            found = check_cell(cell, args.extracted, args.schematic)
            cell_failures = judge(found)
            rows += found
        except Fatal as error:
            cell_failures = [str(error)]
        failures += cell_failures
        passed.append((cell, not cell_failures))

    report = [""] + table_of(rows) + [""]
    worst = worst_of(rows)
    if worst is not None:
        report.append("worst extracted error %+.3f %% on %s %s, limit %g %%"
                      % (error_of(worst) * 100, worst.cell, worst.figure, LIMIT * 100))
    report += ["error: %s" % failure for failure in failures]
    report += ["passives %s: %s" % (cell, "PASS" if ok else "FAIL") for cell, ok in passed]
    count = sum(ok for _, ok in passed)
    verdict = "PASS" if count == len(cells) else "FAIL"
    report.append("run time %.1f s" % (time.monotonic() - start))
    report.append("passives: %s, %d of %d cells" % (verdict, count, len(cells)))

    with open(TABLE, "w", encoding="utf-8") as handle:
        handle.write("\n".join(report[1:]) + "\n")
    print("\n".join(report))
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
