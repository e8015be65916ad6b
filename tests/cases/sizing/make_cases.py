#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_cases.py : writes the sizing deck cases of this folder
# ----------------------------------------------------------------------------

import json
import os

os.chdir(os.path.dirname(os.path.abspath(__file__)))

RULE = "-" * 76

# The tolerances are written out here rather than read from the check, so
# that a wrong tolerance in the check shows up in its tests.
TOLERANCES = {
    "sf_id_a": 0.10, "sf_gm_s": 0.10, "sf_gmb_s": 0.10, "sf_cgs_f": 0.10,
    "m7_id_a": 0.10, "m7_gm_s": 0.10, "m7_gmb_s": 0.10, "m7_cgs_f": 0.10,
    "bw_hz": 0.15, "out_uvrms": 0.25,
    "a_dark": 0.15, "a_full": 0.15, "cfd_dark_f": 0.15, "cfd_full_f": 0.15,
}
SIGMA_TOLERANCE = 0.30
STEP = 0.001
M7 = ("m7_id_a", "m7_gm_s", "m7_gmb_s", "m7_cgs_f")

# ----------------------------------------------------------------------------
# Measurement at two corners
# ----------------------------------------------------------------------------

TT_27 = {
    "pd_barrier_v": 0.795906, "fd_floor_v": 0.80123, "fd_start_v": 0.845904, "fd_reset_v": 1.59174, "hold_current_a": 2.72191e-17,
    "fd_dark_v": 1.59174, "col_dark_v": 0.781783, "source_dark_v": 0.787809, "idd_a": 8.51773e-06,
    "m6_id_a": 2.02749e-06, "sf_id_a": 8.0178e-06, "sf_gm_s": 8.54888e-05, "sf_gmb_s": 1.00861e-05,
    "sf_gds_s": 7.77965e-07, "sf_cgs_f": 2.36911e-15, "sf_cgso_f": 2.4872e-16,
    "m7_id_a": 5.99024e-06, "m7_gm_s": 3.50836e-05, "m7_gmb_s": 5.9735e-06, "m7_cgs_f": 1.05557e-14,
    "a_dark": 0.624021, "cfd_dark_f": 2.53985e-15, "bw_hz": 4.01937e+06, "bw_charge_hz": 2.59291e+06,
    "out_uvrms": 86.3178, "noise_sf_uvrms": 48.5114, "noise_rs_uvrms": 3.74591, "noise_m6_uvrms": 30.9646,
    "noise_m7_uvrms": 32.6456, "noise_ref_uvrms": 51.3953, "noise_tx_uvrms": 0.381685,
    "noise_rst_uvrms": 0.114089, "out_full_pd_uvrms": 88.3655, "noise_tx_full_pd_uvrms": 18.9159,
    "fd_full_v": 0.845906, "col_full_v": 0.227062, "m6_vds_full_v": 0.226992, "m6_vdsat_full_v": 0.0992225,
    "a_full": 0.846425, "cfd_full_f": 2.23046e-15,
}
SS_85 = dict(TT_27, sf_id_a=7.3371e-06, sf_gm_s=7.0404e-05, sf_gmb_s=8.684e-06, sf_cgs_f=2.326e-15,
             m7_id_a=5.2113e-06, m7_gm_s=2.8161e-05, m7_gmb_s=4.972e-06, m7_cgs_f=1.0458e-14,
             a_dark=0.6189, cfd_dark_f=2.588e-15, bw_hz=3.293e+06, out_uvrms=98.93,
             a_full=0.8442, cfd_full_f=2.317e-15)
MISMATCH = {"idd_nominal_a": 8.51773e-06, "idd_mean_a": 8.52996e-06, "idd_sigma_a": 2.35268e-07}


def measured(**changes):
    corners = {"tt_27": dict(TT_27, **MISMATCH), "ss_85": dict(SS_85)}
    for corner, figures in changes.items():
        corners[corner].update(figures)
    return corners


def predicted(corners=None, compare_at=("tt_27", "ss_85"), sigma=MISMATCH["idd_sigma_a"]):
    if corners is None:
        corners = {name: {figure: figures[figure] for figure in TOLERANCES}
                   for name, figures in (("tt_27", TT_27), ("ss_85", SS_85))}
    return {"corners": corners, "compare_at": list(compare_at), "idd_sigma_a": sigma}


def scaled(corner, figure, factor):
    table = predicted()
    table["corners"][corner][figure] *= factor
    return table


def write_json(name, value):
    with open(name, "w", encoding="utf-8") as handle:
        json.dump(value, handle, indent=2)
        handle.write("\n")


def write_text(name, text):
    with open(name, "w", encoding="utf-8") as handle:
        handle.write(text)


# ----------------------------------------------------------------------------
# Predictions around each tolerance
# ----------------------------------------------------------------------------

write_json("measured.json", measured())
write_json("predicted_exact.json", predicted())

for figure, tolerance in list(TOLERANCES.items()) + [("idd_sigma_a", SIGMA_TOLERANCE)]:
    for side, sign in (("high", 1), ("low", -1)):
        for where, offset in (("inside", -STEP), ("past", STEP)):
            factor = 1 + sign * (tolerance + offset)
            if figure == "idd_sigma_a":
                table = predicted(sigma=MISMATCH["idd_sigma_a"] * factor)
            else:
                table = scaled("ss_85", figure, factor)
            write_json("predicted_%s_%s_%s.json" % (figure, where, side), table)

# worst of unequal errors, in both orders
first = predicted()
first["corners"]["tt_27"]["sf_gm_s"] *= 1.09
first["corners"]["ss_85"]["sf_gm_s"] *= 1.03
write_json("predicted_worst_first.json", first)
last = predicted()
last["corners"]["tt_27"]["sf_gm_s"] *= 1.03
last["corners"]["ss_85"]["sf_gm_s"] *= 1.09
write_json("predicted_worst_last.json", last)

# 20 % on the noise is nearer its limit of 25 % than 9 % on a gm is to 10 %
ratio = predicted()
ratio["corners"]["tt_27"]["out_uvrms"] *= 1.20
ratio["corners"]["ss_85"]["sf_gm_s"] *= 0.91
write_json("predicted_worst_ratio.json", ratio)
ratio = predicted()
ratio["corners"]["tt_27"]["sf_gm_s"] *= 0.91
ratio["corners"]["ss_85"]["out_uvrms"] *= 1.20
write_json("predicted_worst_ratio_swapped.json", ratio)

# ----------------------------------------------------------------------------
# M7 removed
# ----------------------------------------------------------------------------

write_json("measured_no_m7.json", measured(ss_85={figure: 0 for figure in M7}))
without = predicted()
for figure in M7:
    del without["corners"]["ss_85"][figure]
write_json("predicted_no_m7.json", without)

# ----------------------------------------------------------------------------
# Unusable measurements and predictions
# ----------------------------------------------------------------------------

write_text("measured_garbled.json", json.dumps(measured())[:-40] + "\n")
write_text("measured_nan.json", json.dumps(measured()).replace("98.93", "NaN") + "\n")
write_json("measured_text_value.json", measured(ss_85={"bw_hz": "3.29 MHz"}))
write_json("measured_no_ss_85.json", {"tt_27": measured()["tt_27"]})
missing = measured()
del missing["ss_85"]["bw_hz"]
write_json("measured_no_bw.json", missing)
missing = measured()
del missing["tt_27"]["idd_sigma_a"]
write_json("measured_no_sigma.json", missing)
write_json("measured_empty.json", {})
write_json("measured_list.json", [measured()])

write_text("predicted_garbled.json", json.dumps(predicted())[:-40] + "\n")
write_text("predicted_nan.json", json.dumps(predicted()).replace("98.93", "NaN") + "\n")
table = predicted()
table["corners"]["ss_85"]["bw_hz"] = "3.29 MHz"
write_json("predicted_text_value.json", table)
table = predicted()
del table["compare_at"]
write_json("predicted_no_compare_at.json", table)
write_json("predicted_empty_compare_at.json", predicted(compare_at=()))
write_json("predicted_twice_compare_at.json", predicted(compare_at=("tt_27", "ss_85", "tt_27")))
write_json("predicted_unpredicted_corner.json", predicted(compare_at=("tt_27", "ss_85", "ff_85")))
table = predicted()
table["corners"]["ss_85"]["bw_mhz"] = 3.293
write_json("predicted_unknown_figure.json", table)
table = predicted()
del table["corners"]["ss_85"]["bw_hz"]
write_json("predicted_no_bw.json", table)
table = predicted()
del table["idd_sigma_a"]
write_json("predicted_no_sigma.json", table)
table = predicted()
table["worst"] = "tt_27"
write_json("predicted_extra_key.json", table)

# ----------------------------------------------------------------------------
# Repeated names and dead figures
# ----------------------------------------------------------------------------

# The first copy carries five times the SF current. json keeps the last copy,
# which matches the prediction.
corners = measured()
first = dict(corners["tt_27"], sf_id_a=5 * TT_27["sf_id_a"])
write_text("measured_twice_corner.json", '{"tt_27": %s, "tt_27": %s, "ss_85": %s}\n'
           % (json.dumps(first), json.dumps(corners["tt_27"]), json.dumps(corners["ss_85"])))
write_text("measured_twice_figure.json", '{"tt_27": {"sf_id_a": %r, %s, "ss_85": %s}\n'
           % (5 * TT_27["sf_id_a"], json.dumps(corners["tt_27"])[1:], json.dumps(corners["ss_85"])))
table = predicted()
write_text("predicted_twice_corner.json", '{"corners": {"ss_85": %s, %s, "compare_at": %s, "idd_sigma_a": %r}\n'
           % (json.dumps(dict(table["corners"]["ss_85"], sf_id_a=5 * SS_85["sf_id_a"])),
              json.dumps(table["corners"])[1:], json.dumps(table["compare_at"]), table["idd_sigma_a"]))

for figure in ("a_dark", "sf_id_a", "bw_hz"):
    write_json("measured_dead_%s.json" % figure, measured(ss_85={figure: 0}))
    table = predicted()
    table["corners"]["ss_85"][figure] = 0
    write_json("predicted_dead_%s.json" % figure, table)

# ----------------------------------------------------------------------------
# Gate at 10 % on every figure
# ----------------------------------------------------------------------------

# The bandwidth is a whole number of hertz, so 10 % of it is exact.
GATE_BANDWIDTH = SS_85["bw_hz"]
for side, sign in (("high", 1), ("low", -1)):
    for where, offset in (("exact", 0), ("past", 1)):
        table = predicted()
        table["corners"]["ss_85"]["bw_hz"] = GATE_BANDWIDTH + sign * (GATE_BANDWIDTH / 10 + offset)
        write_json("predicted_gate_%s_%s.json" % (where, side), table)


def record(name, title, text):
    write_text(name, "# %s\n# %s : %s\n# %s\n\n# written by make_cases.py\n\n%s"
               % (RULE, name, title, RULE, text))


SIGMA_MISS = '[[miss]]\ncorner = "tt_27"\nfigure = "idd_sigma_a"\nreason = "the prediction is low"\n'
record("record_70.toml", "one figure fewer than compared", "figures = 70\n\n" + SIGMA_MISS)
record("record_72.toml", "one figure more than compared", "figures = 72\n\n" + SIGMA_MISS)
record("record_garbled.toml", "a table header left open", "figures = 71\n\n[[miss]\ncorner = \"tt_27\"\n")
record("record_text_count.toml", "the count written as text", 'figures = "71"\n')
record("record_no_count.toml", "no count", SIGMA_MISS)
record("record_unknown_key.toml", "a key the gate does not take", "figures = 71\ntolerance = 0.2\n")
record("record_miss_no_reason.toml", "a listed miss without its reason",
       'figures = 71\n\n[[miss]]\ncorner = "tt_27"\nfigure = "idd_sigma_a"\n')
record("record_miss_twice.toml", "one miss listed twice", "figures = 71\n\n" + SIGMA_MISS + "\n" + SIGMA_MISS)
record("record_miss_unknown.toml", "a listed miss of a figure never compared",
       "figures = 71\n\n" + SIGMA_MISS.replace("idd_sigma_a", "idd_a"))
record("record_miss_within.toml", "a listed miss that is within 10 %",
       "figures = 71\n\n" + SIGMA_MISS + "\n" + SIGMA_MISS.replace("idd_sigma_a", "sf_id_a"))

# ----------------------------------------------------------------------------
# Deck logs
# ----------------------------------------------------------------------------

def banner(name, title):
    return "* %s\n* %s : %s\n* %s\n\n* written by make_cases.py\n\n" % (RULE, name, title, RULE)


def corner_log(name, title, changes=None, drop=None, extra=()):
    figures = dict(TT_27, **(changes or {}))
    lines = ["Circuit: sized readout column at one corner", "Doing analysis at TEMP = 27.000000",
             "barrier_level       =  7.959062e-01"]
    for figure, value in figures.items():
        if figure != drop:
            lines.append("%-16s = %s" % (figure, value if isinstance(value, str) else "%.6g" % value))
    lines += list(extra) + ["Note: Simulation executed from .control section"]
    write_text(name, banner(name, title) + "\n".join(lines) + "\n")


corner_log("corner.txt", "every figure of one corner")
corner_log("corner_no_bw.txt", "without the bw_hz line", drop="bw_hz")
corner_log("corner_garbled.txt", "bw_hz left empty after an ngspice error", changes={"bw_hz": ""})
corner_log("corner_twice.txt", "bw_hz printed twice", extra=("bw_hz            = 4.1e+06",))
corner_log("corner_hold_inside.txt", "hold current just inside 1 pA", changes={"hold_current_a": 0.999e-12})
corner_log("corner_hold_past.txt", "hold current just past 1 pA", changes={"hold_current_a": 1.001e-12})
corner_log("corner_hold_level.txt", "dark FD 2 mV off its hold level", changes={"fd_dark_v": 1.59374})


def mismatch_log(name, title, samples=100):
    lines = ["idd_nominal_a    = 8.51773E-06", "sample 1 idd_a 8.73391E-06", "mc_samples       = %d" % samples,
             "idd_mean_a       = 8.52996E-06", "idd_sigma_a      = 2.35268E-07"]
    write_text(name, banner(name, title) + "\n".join(lines) + "\n")


mismatch_log("mismatch.txt", "supply current over 100 seeds")
mismatch_log("mismatch_short.txt", "only 99 seeds", samples=99)

# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

PARAMS = (("vdd", "1.8"), ("vrst", "1.8"), ("vtxh", "1.3"), ("ibias", "0.5u"),
          ("sf_nf", "1"), ("sf_fw", "1"), ("sf_l", "0.5"), ("rs_nf", "3"), ("rs_fw", "1"), ("rs_l", "0.15"),
          ("tx_nf", "1"), ("tx_fw", "1"), ("tx_l", "0.5"), ("rst_nf", "1"), ("rst_fw", "1"), ("rst_l", "0.5"),
          ("m6_nf", "4"), ("m6_fw", "1"), ("m6_l", "2"), ("ref_nf", "1"), ("ref_fw", "1"),
          ("m7_nf", "1"), ("m7_fw", "1"), ("m7_l", "2"), ("cfd_add", "0"), ("cs", "1e-12"), ("cload", "4p"),
          ("pd_w", "2"), ("pd_h", "2"), ("filt_l", "50"), ("filt_c", "10"), ("t_reset", "2.0e-7"),
          ("fd_margin", "0.05"), ("col_floor", "0.21"))


def params(name, title, changes=None, drop=None, extra=()):
    changes = changes or {}
    lines = [".param %s = %s" % (key, changes.get(key, value)) for key, value in PARAMS if key != drop]
    write_text(name, banner(name, title) + "\n".join(lines + list(extra)) + "\n")


params("params.param", "the probe sizing")
params("params_no_m7.param", "the probe sizing without M7", changes={"m7_nf": "0"})
params("params_missing.param", "without t_reset", drop="t_reset")
params("params_unknown.param", "with a parameter the deck does not take", extra=(".param t_shs = 2u",))
params("params_twice.param", "with vtxh given twice", extra=(".param vtxh = 1.4",))
params("params_garbled.param", "with a line that is no .param", extra=("vtxh 1.4",))
params("params_bad_value.param", "with a value that is no number", changes={"vtxh": "1.3x"})
params("params_fractional.param", "with 1.5 SF fingers", changes={"sf_nf": "1.5"})
params("params_negative.param", "with a negative bias current", changes={"ibias": "-0.5u"})
params("params_vdd.param", "with a supply other than the corners'", changes={"vdd": "1.62"})
params("params_narrow.param", "with an SF finger narrower than the kit's 0.42 um", changes={"sf_fw": "0.4"})
params("params_outside_bins.param", "with a native RST longer than its bins", changes={"rst_l": "5"})
params("params_64_fingers.param", "with 64 SF fingers, the crate's most", changes={"sf_nf": "64"})
params("params_65_fingers.param", "with 65 SF fingers, one past the crate's most", changes={"sf_nf": "65"})
