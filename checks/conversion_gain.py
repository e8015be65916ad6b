#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# conversion_gain.py : A q/CFD against the first transfer frames
# ----------------------------------------------------------------------------

"""Hand calculation of the conversion gain (architecture, section 5.3).

From the ac bench's run at one corner it reads the dark-level gain A
(figure gain) and the FD capacitance CFD that a known ac current into the
floating FD measures (figure cfd_ff), and computes A q / CFD. From the
transfer bench's run at the same corner it reads the slope of the first
two lit frames (figure cg_first_uv_per_e, printed by transfer_post.py). The
check fails when the two differ by more than 15 % of the slope, when a run,
a figure or a number is missing or garbled, and when a figure is printed
twice in differing text.

    python3 checks/conversion_gain.py [--spec DIR] [--corner NAME]

DIR is the sign-off's spec folder (build/signoff/readout/spec), NAME the
corner (tt_27).
"""

import argparse
import math
import os
import re
import sys

Q          = 1.602176634e-19
TOLERANCE  = 0.15
SPEC       = "build/signoff/readout/spec"
CORNER     = "tt_27"
FIGURE     = re.compile(r"^([a-z_0-9]+)\s*=\s*(\S+)\s*$")


class Fatal(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def figure(path, name):
    """The one value printed as `name = number` in a run's log."""
    if not os.path.isfile(path):
        raise Fatal("no log %s" % path)
    values = []
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match and match.group(1) == name:
                values.append(match.group(2))
    if not values:
        raise Fatal("%s prints no %s" % (path, name))
    if len(set(values)) > 1:
        raise Fatal("%s prints %s %d times with different values" % (path, name, len(values)))
    try:
        value = float(values[0])
    except ValueError:
        raise Fatal("%s: %s = %r is not a number" % (path, name, values[0]))
    if not math.isfinite(value) or value <= 0:
        raise Fatal("%s: %s = %r is not a positive number" % (path, name, values[0]))
    return value


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def hand_gain(gain, cfd_ff):
    """A q / CFD in uV per electron."""
    return 1e6 * gain * Q / (cfd_ff * 1e-15)


def compare(spec, corner):
    ac_log = os.path.join(spec, "ac", corner, "run.log")
    transfer_log = os.path.join(spec, "transfer", corner, "post.log")
    gain = figure(ac_log, "gain")
    cfd_ff = figure(ac_log, "cfd_ff")
    slope = figure(transfer_log, "cg_first_uv_per_e")
    hand = hand_gain(gain, cfd_ff)
    return gain, cfd_ff, hand, slope, (hand - slope) / slope


def main(argv):
    parser = argparse.ArgumentParser(description="conversion gain: A q/CFD against the first two transfer frames")
    parser.add_argument("--spec", default=SPEC)
    parser.add_argument("--corner", default=CORNER)
    args = parser.parse_args(argv)
    try:
        gain, cfd_ff, hand, slope, error = compare(args.spec, args.corner)
    except Fatal as err:
        print("conversion_gain: error: %s" % err)
        return 1
    print("conversion gain at %s" % args.corner)
    print("  dark-level gain A           %.4f" % gain)
    print("  FD capacitance              %.3f fF" % cfd_ff)
    print("  A q/CFD                     %.3f uV/e-" % hand)
    print("  first two transfer frames   %.3f uV/e-" % slope)
    print("  difference                  %+.1f %% (limit %.0f %%)" % (100 * error, 100 * TOLERANCE))
    if abs(error) > TOLERANCE:
        print("conversion_gain: FAIL: A q/CFD differs from the frames' slope by more than %.0f %%" % (100 * TOLERANCE))
        return 1
    print("conversion_gain: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
