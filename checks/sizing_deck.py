#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sizing_deck.py : schematic-level deck against the sizing's predictions
# ----------------------------------------------------------------------------

import argparse
import collections
import concurrent.futures
import json
import math
import os
import re
import shutil
import sys
import time
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench_run import Fatal, run_ngspice

ROOT          = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH         = os.path.join(ROOT, "tb", "sizing")
DECK          = os.path.join(BENCH, "corner.sp")
MISMATCH_DECK = os.path.join(BENCH, "mismatch.sp")
M7_NETLIST    = os.path.join(BENCH, "m7.spice")
SETTINGS      = os.path.join(BENCH, ".spiceinit")
LIMITS        = os.path.join(ROOT, "signoff", "readout.limits.toml")
OUT           = os.path.join(ROOT, "build", "sizing")

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

PARAMETERS = (
    "vdd", "vrst", "vtxh", "ibias",
    "sf_nf", "sf_fw", "sf_l", "rs_nf", "rs_fw", "rs_l", "tx_nf", "tx_fw", "tx_l",
    "rst_nf", "rst_fw", "rst_l", "m6_nf", "m6_fw", "m6_l", "ref_nf", "ref_fw",
    "m7_nf", "m7_fw", "m7_l",
    "cfd_add", "cs", "cload", "pd_w", "pd_h", "filt_l", "filt_c",
    "t_reset", "fd_margin", "col_floor",
)
FINGERS     = ("sf_nf", "rs_nf", "tx_nf", "rst_nf", "m6_nf", "ref_nf", "m7_nf")
MAX_FINGERS = 64
WIDTHS      = ("sf_fw", "rs_fw", "tx_fw", "rst_fw", "m6_fw", "ref_fw", "m7_fw")
FINGER_UM   = (0.42, 100.0)
MAY_BE_ZERO = ("cfd_add", "fd_margin")

PARAM_LINE  = re.compile(r"^\.param\s+([a-z0-9_]+)\s*=\s*(\S+)$", re.IGNORECASE)
NUMBER      = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE       = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
               "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# ----------------------------------------------------------------------------
# Figures and limits
# ----------------------------------------------------------------------------

CORNER_FIGURES = (
    "pd_barrier_v", "fd_floor_v", "fd_start_v", "fd_reset_v", "hold_current_a",
    "fd_dark_v", "col_dark_v", "source_dark_v", "idd_a", "m6_id_a",
    "sf_id_a", "sf_gm_s", "sf_gmb_s", "sf_gds_s", "sf_cgs_f", "sf_cgso_f",
    "m7_id_a", "m7_gm_s", "m7_gmb_s", "m7_cgs_f",
    "a_dark", "cfd_dark_f", "bw_hz", "bw_charge_hz",
    "out_uvrms", "noise_sf_uvrms", "noise_rs_uvrms", "noise_m6_uvrms", "noise_m7_uvrms",
    "noise_ref_uvrms", "noise_tx_uvrms", "noise_rst_uvrms",
    "out_full_pd_uvrms", "noise_tx_full_pd_uvrms",
    "fd_full_v", "col_full_v", "m6_vds_full_v", "m6_vdsat_full_v",
    "a_full", "cfd_full_f",
)
MISMATCH_FIGURES = ("idd_nominal_a", "mc_samples", "idd_mean_a", "idd_sigma_a")
MISMATCH_CORNER  = "tt_27"
MISMATCH_SAMPLES = 100

HOLD_LIMIT       = 1e-12
HOLD_MATCH       = 1e-3
TIMEOUT          = 600

TOLERANCES = collections.OrderedDict((
    ("sf_id_a", 0.10), ("sf_gm_s", 0.10), ("sf_gmb_s", 0.10), ("sf_cgs_f", 0.10),
    ("m7_id_a", 0.10), ("m7_gm_s", 0.10), ("m7_gmb_s", 0.10), ("m7_cgs_f", 0.10),
    ("bw_hz", 0.15), ("out_uvrms", 0.25),
    ("a_dark", 0.15), ("a_full", 0.15), ("cfd_dark_f", 0.15), ("cfd_full_f", 0.15),
))
M7_FIGURES       = ("m7_id_a", "m7_gm_s", "m7_gmb_s", "m7_cgs_f")
SIGMA_FIGURE     = "idd_sigma_a"
SIGMA_TOLERANCE  = 0.30
PREDICTED_KEYS   = ("corners", "compare_at", SIGMA_FIGURE)

RECORD           = os.path.join(ROOT, "tests", "cases", "sizing", "record")
GATE_TOLERANCE   = 0.10
RECORD_KEYS      = ("figures", "miss")
MISS_KEYS        = ("corner", "figure", "reason")

Corner = collections.namedtuple("Corner", "name process vdd temp cload")
Row = collections.namedtuple("Row", "corner figure predicted measured error tolerance")
Miss = collections.namedtuple("Miss", "corner figure reason")


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def number_of(text):
    match = NUMBER.match(text)
    if match is None:
        raise ValueError(text)
    scale = match.group(2).lower() if match.group(2) else None
    value = float(match.group(1)) * SCALE[scale]
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def read_params(path):
    if not os.path.isfile(path):
        raise Fatal("no such parameter file: %s" % path)
    params = collections.OrderedDict()
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("*"):
                continue
            match = PARAM_LINE.match(text)
            try:
                if match is None:
                    raise ValueError
                name, value = match.group(1).lower(), number_of(match.group(2))
            except ValueError:
                raise Fatal("%s line %d is garbled: %s" % (path, number, text))
            if name not in PARAMETERS:
                raise Fatal("%s line %d: unknown parameter %s" % (path, number, name))
            if name in params:
                raise Fatal("%s line %d: %s is given twice" % (path, number, name))
            params[name] = value

    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise Fatal("%s lacks %s" % (path, ", ".join(missing)))

    # ranges
    for name, value in params.items():
        if name in FINGERS:
            least = 0 if name == "m7_nf" else 1
            if value != int(value) or not least <= value <= MAX_FINGERS:
                raise Fatal("%s: %s = %g is not a whole number of fingers from %d to %d"
                            % (path, name, value, least, MAX_FINGERS))
        elif name in WIDTHS:
            if not FINGER_UM[0] <= value <= FINGER_UM[1]:
                raise Fatal("%s: %s = %g um is not a finger width from %g to %g um"
                            % (path, name, value, FINGER_UM[0], FINGER_UM[1]))
        elif value < 0 or value == 0 and name not in MAY_BE_ZERO:
            raise Fatal("%s: %s = %g is out of range" % (path, name, value))
    return params


def read_corners(path=LIMITS):
    if not os.path.isfile(path):
        raise Fatal("no such limits file: %s" % path)
    try:
        with open(path, "rb") as handle:
            entries = tomllib.load(handle).get("corner")
        if not isinstance(entries, list) or not entries:
            raise ValueError("no [[corner]] entries")
        corners = []
        for entry in entries:
            corners.append(Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]),
                                  float(entry["temp"]), float(entry["params"]["cload"])))
    except (tomllib.TOMLDecodeError, ValueError, KeyError, TypeError) as error:
        raise Fatal("%s: corners unreadable (%s)" % (path, error))
    return corners


def pick_corners(corners, names):
    if not names:
        return corners
    known = {corner.name: corner for corner in corners}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise Fatal("unknown corner %s, not in %s" % (", ".join(unknown), os.path.relpath(LIMITS, ROOT)))
    return [known[name] for name in dict.fromkeys(names)]


def kit_library():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    path = os.path.join(pdk_root, pdk, "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(path):
        raise Fatal("no kit library %s" % path)
    return path


def check_against_corner(params, corner):
    for name, value in (("vdd", corner.vdd), ("cload", corner.cload)):
        if not math.isclose(params[name], value, rel_tol=1e-9):
            raise Fatal("parameter %s = %g differs from %g at %s" % (name, params[name], value, corner.name))


# ----------------------------------------------------------------------------
# Figures of a run
# ----------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^([a-z0-9_]+)\s*=\s*(.*?)\s*$")


def read_figures(path, names):
    """Figures printed as name = number. Lines of other names are ngspice's own."""
    if not os.path.isfile(path):
        raise Fatal("no such log: %s" % path)
    figures = {}
    with open(path, encoding="utf-8", errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            match = FIGURE_LINE.match(line.strip())
            if match is None or match.group(1) not in names:
                continue
            name = match.group(1)
            try:
                value = float(match.group(2))
                if not math.isfinite(value):
                    raise ValueError
            except ValueError:
                raise Fatal("%s line %d: figure %s is garbled: %s" % (path, number, name, line.strip()))
            if name in figures:
                raise Fatal("%s line %d: figure %s is printed twice" % (path, number, name))
            figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise Fatal("%s has no line for %s" % (path, ", ".join(missing)))
    return collections.OrderedDict((name, figures[name]) for name in names)


def read_corner_log(path, fd_margin):
    figures = read_figures(path, CORNER_FIGURES)

    hold = figures["hold_current_a"]
    if hold > HOLD_LIMIT:
        raise Fatal("%s: hold branch carried %.4g A during the reset transient, above %g A"
                    % (path, hold, HOLD_LIMIT))

    # held and preset FD levels; the full-signal FD is the barrier with its
    # margin, or the level that keeps the column at col_floor if higher
    full = max(figures["pd_barrier_v"] + fd_margin, figures["fd_floor_v"])
    for name, level in (("fd_start_v", full), ("fd_dark_v", figures["fd_reset_v"]), ("fd_full_v", full)):
        if abs(figures[name] - level) > HOLD_MATCH:
            raise Fatal("%s: %s is %.4f V, not the %.4f V that it is held at"
                        % (path, name, figures[name], level))
    return figures


def read_mismatch_log(path):
    figures = read_figures(path, MISMATCH_FIGURES)
    if figures["mc_samples"] != MISMATCH_SAMPLES:
        raise Fatal("%s: %g mismatch samples, not %d" % (path, figures["mc_samples"], MISMATCH_SAMPLES))
    return collections.OrderedDict((name, figures[name]) for name in ("idd_nominal_a", "idd_mean_a", "idd_sigma_a"))


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def params_text(params, source, extra=()):
    lines = ["* sizing parameters, written by sizing_deck.py from %s" % source]
    lines += [".param %-9s = %.10g" % (name, value) for name, value in params.items()]
    lines += [".param %-9s = %.10g" % (name, value) for name, value in extra]
    return "\n".join(lines) + "\n"


def corner_text(kit, section, temp, with_m7):
    lines = ["* kit section, temperature and M7, written by sizing_deck.py",
             ".lib %s %s" % (kit, section),
             ".temp %g" % temp]
    lines.append(".include %s" % M7_NETLIST if with_m7 else "* M7 removed, m7_nf = 0")
    return "\n".join(lines) + "\n"


def prepare(folder, params_lines, corner_lines):
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    shutil.copyfile(SETTINGS, os.path.join(folder, ".spiceinit"))
    for name, text in (("params.spice", params_lines), ("corner.spice", corner_lines)):
        with open(os.path.join(folder, name), "w", encoding="utf-8") as handle:
            handle.write(text)


def run_corner(corner, params, source, kit, out, timeout):
    folder = os.path.join(out, corner.name)
    prepare(folder, params_text(params, source),
            corner_text(kit, corner.process, corner.temp, params["m7_nf"] > 0))
    log = os.path.join(folder, "corner.log")
    seconds = run_ngspice(DECK, folder, log, corner.name, timeout)
    return read_corner_log(log, params["fd_margin"]), seconds


def run_mismatch(corner, params, source, kit, out, timeout, levels):
    folder = os.path.join(out, corner.name + "_mismatch")
    holds = (("fd_hold", levels["fd_reset_v"]), ("pd_hold", levels["pd_barrier_v"]))
    prepare(folder, params_text(params, source, holds),
            corner_text(kit, corner.process + "_mm", corner.temp, params["m7_nf"] > 0))
    log = os.path.join(folder, "mismatch.log")
    seconds = run_ngspice(MISMATCH_DECK, folder, log, corner.name + " mismatch", timeout)
    return read_mismatch_log(log), seconds


def run_all(corners, params, source, kit, out, workers, timeout):
    """Figures by corner, and the failures by run, with one thread of
    ngspice per worker. The mismatch run starts when tt_27 is done,
    because it holds the FD and the photodiode at that corner's levels."""
    results, failures = {}, collections.OrderedDict()
    by_name = {corner.name: corner for corner in corners}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {pool.submit(run_corner, corner, params, source, kit, out, timeout): corner.name
                for corner in corners}
        pending = set(jobs)
        while pending:
            done, pending = concurrent.futures.wait(pending, return_when=concurrent.futures.FIRST_COMPLETED)
            for job in done:
                run = jobs[job]
                try:
                    figures, seconds = job.result()
                except Fatal as error:
                    failures[run] = str(error)
                    print("%-16s FAIL" % run, flush=True)
                    continue
                results[run] = figures
                print("%-16s %6.1f s" % (run, seconds), flush=True)
                if run == MISMATCH_CORNER:
                    mismatch = pool.submit(run_mismatch, by_name[run], params, source, kit, out,
                                           timeout, figures)
                    jobs[mismatch] = run + " mismatch"
                    pending.add(mismatch)
    return results, failures


def merge_mismatch(results):
    """The mismatch figures go under tt_27, whose nominal supply current
    the mismatch deck must repeat."""
    run = MISMATCH_CORNER + " mismatch"
    if run not in results:
        return
    mismatch = results.pop(run)
    nominal, idd = mismatch["idd_nominal_a"], results[MISMATCH_CORNER]["idd_a"]
    if not math.isclose(nominal, idd, rel_tol=1e-3):
        raise Fatal("mismatch deck's nominal supply current %.4g A differs from %.4g A at %s"
                    % (nominal, idd, MISMATCH_CORNER))
    results[MISMATCH_CORNER].update(mismatch)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

ELECTRON = 1.602176634e-19


def unit_of(figure):
    """Display unit, scale and format of a figure."""
    if figure == "hold_current_a":
        return "fA", 1e15, "%.3f"
    if figure.endswith("_uvrms"):
        return "uVrms", 1.0, "%.2f"
    if figure.startswith("a_"):
        return "", 1.0, "%.4f"
    suffixes = (("_v", "V", 1.0, "%.4f"), ("_a", "uA", 1e6, "%.4f"), ("_s", "uS", 1e6, "%.3f"),
                ("_f", "fF", 1e15, "%.3f"), ("_hz", "MHz", 1e-6, "%.3f"))
    for suffix, unit, scale, form in suffixes:
        if figure.endswith(suffix):
            return unit, scale, form
    return "", 1.0, "%.4g"


def shown(figure, value):
    unit, scale, form = unit_of(figure)
    return form % (value * scale)


def derived_rows(figures):
    return (
        ("m6 saturation margin, full (V)", "%.4f", figures["m6_vds_full_v"] - figures["m6_vdsat_full_v"]),
        ("column swing (V)", "%.4f", figures["col_dark_v"] - figures["col_full_v"]),
        ("conversion gain, dark (uV/e-)", "%.2f", 1e6 * figures["a_dark"] * ELECTRON / figures["cfd_dark_f"]),
    )


def table_text(measured, corners):
    names = [corner.name for corner in corners if corner.name in measured]
    head = "%-32s" % "figure" + "".join("%10s" % name for name in names)
    lines = [head, "-" * len(head)]
    for figure in CORNER_FIGURES:
        unit, _, _ = unit_of(figure)
        label = "%s (%s)" % (figure, unit) if unit else figure
        lines.append("%-32s" % label + "".join("%10s" % shown(figure, measured[name][figure]) for name in names))

    # derived
    lines.append("")
    columns = [derived_rows(measured[name]) for name in names]
    for index, (label, form, _) in enumerate(columns[0]):
        lines.append("%-32s" % label + "".join("%10s" % (form % column[index][2]) for column in columns))

    # mismatch
    if SIGMA_FIGURE in measured.get(MISMATCH_CORNER, {}):
        figures = measured[MISMATCH_CORNER]
        lines.append("")
        lines.append("supply current at %s over %d mismatch seeds: mean %.4f uA, sigma %.4f uA, nominal %.4f uA"
                     % (MISMATCH_CORNER, MISMATCH_SAMPLES, figures["idd_mean_a"] * 1e6,
                        figures["idd_sigma_a"] * 1e6, figures["idd_nominal_a"] * 1e6))
    return "\n".join(lines) + "\n"


def unsaturated(measured):
    return [name for name, figures in measured.items()
            if figures["m6_vds_full_v"] <= figures["m6_vdsat_full_v"]]


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

class Repeated(ValueError):
    pass


def refuse_constant(text):
    raise ValueError("%s is not a number" % text)


def refuse_repeats(pairs):
    # json keeps the last copy of a repeated name, which would hide the first
    table = collections.OrderedDict()
    for name, value in pairs:
        if name in table:
            raise Repeated("%s is given twice" % name)
        table[name] = value
    return table


def read_json(path, what):
    if not os.path.isfile(path):
        raise Fatal("no such %s file: %s" % (what, path))
    try:
        with open(path, encoding="utf-8") as handle:
            return json.load(handle, parse_constant=refuse_constant, object_pairs_hook=refuse_repeats)
    except Repeated as error:
        raise Fatal("%s file %s: %s" % (what, path, error))
    except (ValueError, UnicodeDecodeError) as error:
        raise Fatal("%s file %s is garbled: %s" % (what, path, error))


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def figures_of(table, path, what, allowed=None):
    if not isinstance(table, dict) or not table:
        raise Fatal("%s: %s holds no figures" % (path, what))
    for figure, value in table.items():
        if allowed is not None and figure not in allowed:
            raise Fatal("%s: %s has an unknown figure %s" % (path, what, figure))
        if not is_number(value):
            raise Fatal("%s: %s figure %s is not a number: %r" % (path, what, figure, value))
    return table


def read_measured(path):
    measured = read_json(path, "measured")
    if not isinstance(measured, dict) or not measured:
        raise Fatal("%s holds no corners" % path)
    for corner, figures in measured.items():
        figures_of(figures, path, "corner %s" % corner)
    return measured


def read_predicted(path):
    predicted = read_json(path, "predicted")
    if not isinstance(predicted, dict):
        raise Fatal("%s is not an object" % path)
    keys = set(predicted)
    if keys != set(PREDICTED_KEYS):
        raise Fatal("%s: keys are %s, not %s" % (path, ", ".join(sorted(keys)) or "none", ", ".join(PREDICTED_KEYS)))

    corners = predicted["corners"]
    if not isinstance(corners, dict) or not corners:
        raise Fatal("%s holds no predicted corners" % path)
    for corner, figures in corners.items():
        figures_of(figures, path, "prediction at %s" % corner, TOLERANCES)

    compare_at = predicted["compare_at"]
    if (not isinstance(compare_at, list) or not compare_at
            or not all(isinstance(corner, str) for corner in compare_at)):
        raise Fatal("%s: compare_at is not a list of corners" % path)
    if len(set(compare_at)) != len(compare_at):
        raise Fatal("%s: compare_at names a corner twice" % path)
    missing = [corner for corner in compare_at if corner not in corners]
    if missing:
        raise Fatal("%s: no prediction at %s" % (path, ", ".join(missing)))

    if not is_number(predicted[SIGMA_FIGURE]):
        raise Fatal("%s: %s is not a number: %r" % (path, SIGMA_FIGURE, predicted[SIGMA_FIGURE]))
    return predicted


def relative_error(predicted, measured):
    if measured == 0:
        return 0.0 if predicted == 0 else math.inf
    return (predicted - measured) / abs(measured)


def compare(measured, predicted, path="measured"):
    """Rows of every compared figure, and the corners where M7 is absent
    from both the measurement and the prediction."""
    rows, without_m7 = [], []
    for corner in predicted["compare_at"]:
        if corner not in measured:
            raise Fatal("%s: no measurement at %s" % (path, corner))
        have, want = measured[corner], predicted["corners"][corner]
        lacking = [figure for figure in TOLERANCES if figure not in have]
        if lacking:
            raise Fatal("%s: %s lacks %s" % (path, corner, ", ".join(lacking)))

        # M7 removed in both
        absent = have["m7_id_a"] == 0 and not any(figure in want for figure in M7_FIGURES)
        if absent:
            without_m7.append(corner)
        for figure, tolerance in TOLERANCES.items():
            if absent and figure in M7_FIGURES:
                continue
            if figure not in want:
                raise Fatal("prediction at %s lacks %s" % (corner, figure))
            rows.append(row_of(corner, figure, want[figure], have[figure], tolerance))

    # mismatch
    sigma = measured.get(MISMATCH_CORNER, {}).get(SIGMA_FIGURE)
    if sigma is None:
        raise Fatal("%s: no %s at %s" % (path, SIGMA_FIGURE, MISMATCH_CORNER))
    rows.append(row_of(MISMATCH_CORNER, SIGMA_FIGURE, predicted[SIGMA_FIGURE], sigma, SIGMA_TOLERANCE))
    return rows, without_m7


def row_of(corner, figure, predicted, measured, tolerance):
    # Zero against zero would count as no error at all.
    if predicted == 0 and measured == 0:
        raise Fatal("%s is zero at %s in both files, a dead circuit" % (figure, corner))
    return Row(corner, figure, predicted, measured, relative_error(predicted, measured), tolerance)


def past(row):
    return not abs(row.error) <= row.tolerance


def worst_of(rows):
    """The row nearest to or furthest past its tolerance."""
    return max(rows, key=lambda row: abs(row.error) / row.tolerance)


def mark_of(row, listed):
    if (row.corner, row.figure) in listed:
        return "  past, listed miss" if past(row) else "  listed miss, within"
    return "  past" if past(row) else ""


def print_comparison(rows, without_m7, listed=()):
    print("%-8s %-12s %6s %12s %12s %10s %9s" % ("corner", "figure", "unit", "predicted", "measured",
                                                "error (%)", "limit (%)"))
    for row in rows:
        unit, _, _ = unit_of(row.figure)
        print("%-8s %-12s %6s %12s %12s %+10.2f %9g%s"
              % (row.corner, row.figure, unit, shown(row.figure, row.predicted), shown(row.figure, row.measured),
                 row.error * 100, row.tolerance * 100, mark_of(row, listed)))
    for corner in without_m7:
        print("M7 is absent at %s in both files, so its figures are not compared" % corner)
    worst = worst_of(rows)
    print("worst: %s at %s, error %+.2f %% against %g %%"
          % (worst.figure, worst.corner, worst.error * 100, worst.tolerance * 100))


# ----------------------------------------------------------------------------
# Committed record
# ----------------------------------------------------------------------------

def read_record(path):
    """Count of compared figures recorded with the deck figures, and the
    figures listed as misses."""
    if not os.path.isfile(path):
        raise Fatal("no such record file: %s" % path)
    try:
        with open(path, "rb") as handle:
            record = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise Fatal("record file %s is garbled: %s" % (path, error))

    unknown = sorted(set(record) - set(RECORD_KEYS))
    if unknown:
        raise Fatal("%s: unknown key %s" % (path, ", ".join(unknown)))
    count = record.get("figures")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise Fatal("%s: figures is not a count of compared figures: %r" % (path, count))

    # listed misses
    entries = record.get("miss", [])
    if not isinstance(entries, list):
        raise Fatal("%s: miss is not a list of [[miss]] tables" % path)
    misses = []
    for index, entry in enumerate(entries, 1):
        if (not isinstance(entry, dict) or sorted(entry) != sorted(MISS_KEYS)
                or not all(isinstance(entry[key], str) and entry[key].strip() for key in MISS_KEYS)):
            raise Fatal("%s: miss %d does not give just a corner, a figure and a reason" % (path, index))
        miss = Miss(entry["corner"], entry["figure"], entry["reason"].strip())
        if any((other.corner, other.figure) == (miss.corner, miss.figure) for other in misses):
            raise Fatal("%s: %s at %s is listed twice" % (path, miss.figure, miss.corner))
        misses.append(miss)
    return count, misses


def gate(measured, predicted, count, misses, path="measured"):
    """Rows of every compared figure, each held to the one gate tolerance."""
    rows, without_m7 = compare(measured, predicted, path)
    rows = [row._replace(tolerance=GATE_TOLERANCE) for row in rows]
    if len(rows) != count:
        raise Fatal("%d figures compared, not the %d recorded with the deck figures" % (len(rows), count))
    compared = {(row.corner, row.figure) for row in rows}
    for miss in misses:
        if (miss.corner, miss.figure) not in compared:
            raise Fatal("listed miss %s at %s is not a compared figure" % (miss.figure, miss.corner))
    return rows, without_m7


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def command_run(args):
    start = time.monotonic()
    measured_path = os.path.join(args.out, "measured.json")
    table_path = os.path.join(args.out, "measured.txt")
    try:
        # A failed run leaves no measurement behind for a later compare.
        for path in (measured_path, table_path):
            if os.path.exists(path):
                os.remove(path)
        for path in (DECK, MISMATCH_DECK, M7_NETLIST, SETTINGS):
            if not os.path.isfile(path):
                raise Fatal("no such bench file: %s" % path)
        if shutil.which("ngspice") is None:
            raise Fatal("ngspice is not on PATH")
        kit = kit_library()
        params = read_params(args.params)
        corners = pick_corners(read_corners(), args.corner)
        for corner in corners:
            check_against_corner(params, corner)
        os.makedirs(args.out, exist_ok=True)
    except Fatal as error:
        print("error: %s" % error)
        print("sizing_deck run: FAIL")
        return 1

    source = os.path.relpath(os.path.abspath(args.params), ROOT)
    results, failures = run_all(corners, params, source, kit, args.out, args.jobs, args.timeout)
    try:
        merge_mismatch(results)
    except Fatal as error:
        failures[MISMATCH_CORNER + " mismatch"] = str(error)
    for run, failure in failures.items():
        print("error: %s" % failure)
    if failures:
        print("run time %.1f s" % (time.monotonic() - start))
        print("sizing_deck run: FAIL, %d of %d runs" % (len(failures), len(results) + len(failures)))
        return 1

    measured = collections.OrderedDict((corner.name, results[corner.name]) for corner in corners)
    with open(measured_path, "w", encoding="utf-8") as handle:
        json.dump(measured, handle, indent=2)
        handle.write("\n")
    table = table_text(measured, corners)
    with open(table_path, "w", encoding="utf-8") as handle:
        handle.write(table)

    print()
    print(table)
    for corner in unsaturated(measured):
        print("M6 is not saturated at full signal at %s" % corner)
    print("measured %s, table %s" % (os.path.relpath(measured_path, ROOT), os.path.relpath(table_path, ROOT)))
    print("run time %.1f s" % (time.monotonic() - start))
    print("sizing_deck run: PASS, %d corners" % len(corners))
    return 0


def command_compare(args):
    try:
        measured = read_measured(args.measured)
        predicted = read_predicted(args.predicted)
        rows, without_m7 = compare(measured, predicted, args.measured)
    except Fatal as error:
        print("error: %s" % error)
        print("sizing_deck compare: FAIL")
        return 1

    print_comparison(rows, without_m7)
    failed = [row for row in rows if past(row)]
    corners = len(predicted["compare_at"])
    if failed:
        print("sizing_deck compare: FAIL, %d of %d figures past tolerance at %d corners"
              % (len(failed), len(rows), corners))
        return 1
    print("sizing_deck compare: PASS, %d figures at %d corners" % (len(rows), corners))
    return 0


def command_gate(args):
    try:
        measured = read_measured(args.measured)
        count, misses = read_record(args.record)
        predicted = read_predicted(args.predicted)
        rows, without_m7 = gate(measured, predicted, count, misses, args.measured)
    except Fatal as error:
        print("error: %s" % error)
        print("sizing_deck gate: FAIL")
        return 1

    listed = {(miss.corner, miss.figure): miss for miss in misses}
    print_comparison(rows, without_m7, listed)
    failed = [row for row in rows if past(row) and (row.corner, row.figure) not in listed]
    within = [row for row in rows if not past(row) and (row.corner, row.figure) in listed]
    for miss in misses:
        print("listed miss: %s at %s, %s" % (miss.figure, miss.corner, miss.reason))

    # A listed miss that has come within the tolerance fails, so that the
    # list never hides a figure that now gates.
    for row in within:
        print("error: %s at %s is listed as a miss but is within %g %%, so it must leave the list"
              % (row.figure, row.corner, GATE_TOLERANCE * 100))
    corners = len(predicted["compare_at"])
    if failed or within:
        print("sizing_deck gate: FAIL, %d of %d figures past %g %%, %s within it"
              % (len(failed), len(rows), GATE_TOLERANCE * 100, listed_misses(len(within))))
        return 1
    print("sizing_deck gate: PASS, %d figures at %d corners, %d within %g %%, %s"
          % (len(rows), corners, len(rows) - len(misses), GATE_TOLERANCE * 100, listed_misses(len(misses))))
    return 0


def listed_misses(count):
    return "%d listed miss%s" % (count, "" if count == 1 else "es")


def positive_integer(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError("%s is not a positive number of workers" % text)
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run the schematic-level sizing deck at the corners, compare the sizing's "
                    "predictions with its measurement, or hold them to the committed deck figures.")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("run", help="run the deck at each corner")
    run.add_argument("--params", required=True, help="file of .param lines of the sizing")
    run.add_argument("--corner", nargs="+", action="extend", help="corners, all 15 by default")
    run.add_argument("-j", "--jobs", type=positive_integer, default=1)
    run.add_argument("--timeout", type=float, default=TIMEOUT, help="seconds for each run")
    run.add_argument("--out", default=OUT)

    check = commands.add_parser("compare", help="compare predictions with the measurement")
    check.add_argument("--measured", default=os.path.join(OUT, "measured.json"))
    check.add_argument("--predicted", required=True)

    gating = commands.add_parser("gate", help="hold the predictions to the committed deck figures")
    gating.add_argument("--predicted", required=True)
    gating.add_argument("--measured", default=os.path.join(RECORD, "measured.json"))
    gating.add_argument("--record", default=os.path.join(RECORD, "record.toml"),
                        help="count of compared figures and the listed misses")

    args = parser.parse_args(argv)
    if args.command == "run":
        args.out = os.path.abspath(args.out)
        return command_run(args)
    if args.command == "gate":
        return command_gate(args)
    return command_compare(args)


if __name__ == "__main__":
    sys.exit(main())
