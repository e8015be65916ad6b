#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_cases.py : writes the conversion gain spec folders of this folder
# ----------------------------------------------------------------------------

import os
import shutil

os.chdir(os.path.dirname(os.path.abspath(__file__)))

CORNER = "tt_27"
GAIN   = "0.625"
CFD_FF = "5"
SLOPE  = "19.5"


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def ac_lines(gain=GAIN, cfd_ff=CFD_FF):
    return [
        "Circuit: * ac.sp : column at its dark level",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "Note: vpreseton: dc value used for op instead of transient time=0 value.",
        "idd_ua          = 8.59315",
        "col_dark_v      = 0.941612",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "bw_gate             =  5.217573e+06",
        "bw_charge           =  3.156261e+06",
        "gain            = %s" % gain,
        "cfd_ff          = %s" % cfd_ff,
        "bw_mhz          = 5.21757",
        "bw_charge_mhz   = 3.15626",
        "bw_mid              =  2.212777e+06",
        "gain_mid        = 0.74",
        "bw_mid_mhz      = 2.21278",
        "gain_full       = 0.81",
        "bw_full_mhz     = 1.90412",
    ]


def post_lines(slope=SLOPE):
    return [
        "cg_uv_per_e         = 19.686",
        "swing_v             = 0.576241",
        "nonlin_pct          = 5.20943",
        "dr_db               = 79.7042",
        "settle_mv           = 0.001",
        "cg_first_uv_per_e   = %s" % slope,
        "swing_frame         = 12",
        "swing_electrons     = 30000",
        "reached_last_frame  = 0",
    ]


def write_log(path, title, lines):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("* %s, written by make_cases.py\n" % title)
        handle.write("".join(line + "\n" for line in lines))


def spec(name, title, ac=None, post=None):
    """A spec folder holding the ac run's log and the transfer run's
    post-processing log of one corner; None leaves a log out."""
    shutil.rmtree(name, ignore_errors=True)
    if ac is not None:
        write_log(os.path.join(name, "ac", CORNER, "run.log"), "ac run.log : " + title, ac)
    if post is not None:
        write_log(os.path.join(name, "transfer", CORNER, "post.log"), "transfer post.log : " + title, post)


# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------

# A q/CFD = 0.625 x 1.602176634e-19 C / 5 fF = 20.0272079 uV/e-. Each
# limit slope is that figure over 1.149, 1.151, 0.851 or 0.849, rounded to
# the six digits that transfer_post.py prints.
spec("pass", "A q/CFD 2.7 % above the slope", ac_lines(), post_lines())
spec("inside_above", "A q/CFD 14.9 % above the slope", ac_lines(), post_lines("17.4301"))
spec("past_above", "A q/CFD 15.1 % above the slope", ac_lines(), post_lines("17.3998"))
spec("inside_below", "A q/CFD 14.9 % below the slope", ac_lines(), post_lines("23.5337"))
spec("past_below", "A q/CFD 15.1 % below the slope", ac_lines(), post_lines("23.5892"))

# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

spec("no_ac", "transfer run without an ac run", None, post_lines())
spec("no_post", "ac run without a transfer run", ac_lines(), None)
spec("no_gain", "ac log without gain", [line for line in ac_lines() if not line.startswith("gain ")],
     post_lines())
spec("no_cfd", "ac log without cfd_ff", [line for line in ac_lines() if not line.startswith("cfd_ff")],
     post_lines())
spec("no_slope", "post log without cg_first_uv_per_e",
     ac_lines(), [line for line in post_lines() if not line.startswith("cg_first")])
spec("garbled", "gain with a letter z", ac_lines(gain="0.6z5"), post_lines())
spec("nan", "cfd_ff of nan", ac_lines(cfd_ff="nan"), post_lines())
spec("gain_zero", "gain of zero", ac_lines(gain="0"), post_lines())
spec("cfd_negative", "negative cfd_ff", ac_lines(cfd_ff="-5"), post_lines())
spec("slope_negative", "negative cg_first_uv_per_e", ac_lines(), post_lines("-19.5"))
spec("gain_twice", "gain printed twice with different values",
     ac_lines() + ["gain            = 0.644"], post_lines())
spec("slope_twice", "cg_first_uv_per_e printed twice with different values",
     ac_lines(), post_lines() + ["cg_first_uv_per_e   = 17.4084"])
