#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# transfer_post.py : transfer figures from the frames of one run
# ----------------------------------------------------------------------------

"""Reads transfer_frames.txt, which tb/column/transfer_control.spice writes
in the run's folder ($SIGNOFF_DIR), and prints the transfer figures as the
architecture's section 2 defines them:

  cg_uv_per_e         least-squares slope of the CDS difference against
                      photo-electrons over the linear swing
  swing_v             CDS difference at the last frame before the
                      frame-to-frame slope falls below half of cg
  nonlin_pct          largest deviation from that line over the swing, in
                      percent of the swing
  dr_db               20 log10 of the swing over the held read's noise
  settle_mv           how far the column still moved in the last 50 ns of
                      the signal sample of the swing's last frame
  cg_first_uv_per_e   slope of the first two lit frames, for the
                      conversion-gain check

Sub-frame 0 is a dark read that only brings the photodiode into its read
cycle. Sub-frame 0 is a dark read that only brings the photodiode into its read
cycle. The points are the dark read of sub-frame 1 (0 electrons) and each
lit frame k, sub-frame 2 k, with k * electrons_step electrons.

The swing ends at the first frame whose frame-to-frame slope falls below
half of the conversion gain after the slope has first reached that half.
Leading frames below it lie in the photodiode's transfer lag, and the
nonlinearity counts them. The swing and the line are found together:
start from the median of the frame-to-frame slopes that reach a quarter of
the steepest, find the end, fit the line up to it, and repeat until the
end stays put. Any missing, garbled or
inconsistent line is an error, and the script exits 1 without figures.
"""

import math
import os
import statistics
import sys

FRAMES_FILE = "transfer_frames.txt"
MAX_PASSES  = 20


class Fatal(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise Fatal("%s: %r is not a number" % (where, text))
    if not math.isfinite(value):
        raise Fatal("%s: %r is not finite" % (where, text))
    return value


def read_frames(path):
    """Returns (electrons_step, noise_v, subs), subs a list of dicts in
    sub-frame order with vr, vs, fd, col and before in volts."""
    if not os.path.isfile(path):
        raise Fatal("no frames file %s" % path)
    head = {}
    subs = []
    ended = False
    with open(path, encoding="utf-8") as handle:
        for number_of_line, line in enumerate(handle, 1):
            where = "%s line %d" % (path, number_of_line)
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if ended:
                raise Fatal("%s: text after end" % where)
            key = words[0]
            if key == "end" and len(words) == 1:
                ended = True
            elif key in ("electrons_step", "frames", "noise_uvrms") and len(words) == 2:
                if key in head:
                    raise Fatal("%s: %s given twice" % (where, key))
                head[key] = number(words[1], where)
            elif key == "sub" and len(words) == 7:
                index = number(words[1], where)
                if index != len(subs):
                    raise Fatal("%s: sub-frame %s out of order" % (where, words[1]))
                vr, vs, fd, col, before = (number(w, where) for w in words[2:])
                subs.append({"vr": vr, "vs": vs, "fd": fd, "col": col, "before": before})
            else:
                raise Fatal("%s is garbled: %s" % (where, line.strip()))
    if not ended:
        raise Fatal("%s has no end line; the run stopped early" % path)
    for key in ("electrons_step", "frames", "noise_uvrms"):
        if key not in head:
            raise Fatal("%s lacks %s" % (path, key))
    frames = head["frames"]
    if frames != int(frames):
        raise Fatal("%s: frames = %g is not a whole number" % (path, frames))
    if frames < 3:
        raise Fatal("%s: frames = %g, and at least 3 are needed" % (path, frames))
    if len(subs) != 2 * int(frames) + 1:
        raise Fatal("%s holds %d sub-frames where frames = %d needs %d" % (path, len(subs), frames, 2 * frames + 1))
    if head["electrons_step"] <= 0:
        raise Fatal("%s: electrons_step = %g is not positive" % (path, head["electrons_step"]))
    if head["noise_uvrms"] <= 0:
        raise Fatal("%s: noise_uvrms = %g is not positive" % (path, head["noise_uvrms"]))
    return head["electrons_step"], head["noise_uvrms"] * 1e-6, subs


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def fit(points):
    """Least-squares line through (x, y) points: (intercept, slope)."""
    n = len(points)
    mean_x = sum(x for x, _ in points) / n
    mean_y = sum(y for _, y in points) / n
    sxx = sum((x - mean_x) ** 2 for x, _ in points)
    if sxx == 0:
        raise Fatal("the line is fitted through fewer than two electron counts")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / sxx
    return mean_y - slope * mean_x, slope


def swing_end(points, slope):
    """Index of the last point before the frame-to-frame slope falls below
    half of `slope`, once it has first reached that half."""
    started = False
    for k in range(1, len(points)):
        step = (points[k][1] - points[k - 1][1]) / (points[k][0] - points[k - 1][0])
        if step >= slope / 2:
            started = True
        elif started:
            return k - 1
    if not started:
        raise Fatal("no frame-to-frame slope reaches half of %.3g V/e-" % slope)
    return len(points) - 1


def figures(electrons_step, noise_v, subs):
    lit = subs[2::2]
    points = [(0.0, subs[1]["vr"] - subs[1]["vs"])]
    points += [((k + 1) * electrons_step, s["vr"] - s["vs"]) for k, s in enumerate(lit)]

    first = (points[2][1] - points[1][1]) / (points[2][0] - points[1][0])
    steps = [(points[k][1] - points[k - 1][1]) / (points[k][0] - points[k - 1][0]) for k in range(1, len(points))]
    steepest = max(steps)
    if steepest <= 0:
        raise Fatal("the transfer curve does not rise (steepest step %.3g V/e-)" % steepest)
    slope = statistics.median(step for step in steps if step >= steepest / 4)
    end = None
    for _ in range(MAX_PASSES):
        new_end = swing_end(points, slope)
        if new_end < 2:
            raise Fatal("the swing ends at lit frame %d, too few frames for a line" % new_end)
        intercept, slope = fit(points[:new_end + 1])
        if slope <= 0:
            raise Fatal("the fitted conversion gain %.3g V/e- is not positive" % slope)
        if new_end == end:
            break
        end = new_end
    else:
        raise Fatal("the swing's end did not settle in %d passes" % MAX_PASSES)

    swing = points[end][1]
    if swing <= 0:
        raise Fatal("the swing of %.4g V is not positive" % swing)
    deviation = max(abs(y - (intercept + slope * x)) for x, y in points[:end + 1])
    last = lit[end - 1]
    return {
        "cg_uv_per_e": slope * 1e6,
        "swing_v": swing,
        "nonlin_pct": 100.0 * deviation / swing,
        "dr_db": 20.0 * math.log10(swing / noise_v),
        "settle_mv": 1e3 * abs(last["col"] - last["before"]),
        "cg_first_uv_per_e": first * 1e6,
        "swing_frame": end,
        "swing_electrons": points[end][0],
        "reached_last_frame": int(end == len(points) - 1),
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give the run's folder or set SIGNOFF_DIR")
        return 1
    try:
        result = figures(*read_frames(os.path.join(folder, FRAMES_FILE)))
    except Fatal as err:
        print("error: %s" % err)
        return 1
    for name, value in result.items():
        print("%-19s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
