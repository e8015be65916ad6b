#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_cases.py : writes the transfer frames cases of this folder
# ----------------------------------------------------------------------------

import os

os.chdir(os.path.dirname(os.path.abspath(__file__)))

FRAMES_FILE = "transfer_frames.txt"
STEP        = 1000
NOISE       = 50
VR          = 0.94
FD          = 1.6984
PRIMING     = 0.002
DARK        = 0.005
COL_OFFSET  = 6e-6


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------

def sub_line(index, difference):
    # Column and before differ by a different amount in every sub-frame, so
    # that settle_mv names the sub-frame it was taken from.
    vs = VR - difference
    col = vs + COL_OFFSET
    before = col + 1e-4 * (index + 1)
    return "sub %d %.7f %.7f %.6g %.7f %.7f" % (index, VR, vs, FD, col, before)


def frames_lines(lit, step=STEP, noise=NOISE):
    """Lines of a frames file in the bench's order, lit the CDS differences
    of lit frames 1 to N in volts."""
    lines = ["electrons_step %g" % step, "frames %d" % len(lit)]
    lines.append(sub_line(0, PRIMING))
    lines.append(sub_line(1, DARK))
    for frame, difference in enumerate(lit, 1):
        lines.append(sub_line(2 * frame, difference))
        if frame < len(lit):
            lines.append(sub_line(2 * frame + 1, DARK + 1e-5 * (2 * frame + 1)))
    lines.append("noise_uvrms %g" % noise)
    lines.append("end")
    return lines


def write(name, title, lines):
    os.makedirs(name, exist_ok=True)
    text = "* %s : %s, written by make_cases.py\n" % (FRAMES_FILE, title)
    with open(os.path.join(name, FRAMES_FILE), "w", encoding="utf-8") as handle:
        handle.write(text + "".join(line + "\n" for line in lines))


def swapped(line):
    words = line.split()
    return " ".join(words[:2] + [words[3], words[2]] + words[4:])


def millivolts(*values):
    return [1e-3 * value for value in values]


def without(lines, start):
    return [line for line in lines if not line.startswith(start)]


def replaced(lines, start, new):
    return [new if line.startswith(start) else line for line in lines]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# 20 uV/e- from 5 mV, frames 1 to 3 off by +0.5, -1.0 and +0.5 mV
CLEAN = millivolts(25.5, 44, 65.5, 85, 90, 91)

write("clean", "20 uV/e- swing to frame 4 with a 1 mV dip at frame 2", frames_lines(CLEAN))
write("end_below_half", "30 uV/e- to frame 4, frame 5 rising 0.49 of that",
      frames_lines(millivolts(35, 65, 95, 125, 139.7, 142.7)))
write("end_above_half", "30 uV/e- fit to frame 5, frame 5 rising 0.51 of that",
      frames_lines(millivolts(35, 65, 90.1, 134.8, 150.1, 153.1)))
write("dead_first_frame", "first lit frame in the transfer lag, 5 mV above dark",
      frames_lines(millivolts(10, 45, 75, 105, 110, 111)))
write("unsaturated", "curve still rising at the last frame",
      frames_lines(millivolts(25, 45, 65, 77)))

# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

lines = frames_lines(CLEAN)
write("no_end", "run stopped before the end line", without(lines, "end"))
write("no_noise", "no noise_uvrms line", without(lines, "noise_uvrms"))
write("no_step", "no electrons_step line", without(lines, "electrons_step"))
write("no_frames", "no frames line", without(lines, "frames"))
write("garbled", "sub-frame 5 cut short", replaced(lines, "sub 5 ", "sub 5 0.94 0.935 1.6984 0.935"))
write("unknown_key", "line of an unknown kind", lines[:2] + ["frame_time 4e-06"] + lines[2:])
write("not_a_number", "letter O for a zero in sub-frame 4",
      replaced(lines, "sub 4 ", "sub 4 0.9400000 O.8960000 1.6984 0.8960060 0.8965060"))
write("nan_sample", "nan for the column of sub-frame 6",
      replaced(lines, "sub 6 ", "sub 6 0.9400000 0.8745000 1.6984 nan 0.8752060"))
write("out_of_order", "sub-frames 3 and 4 swapped",
      lines[:5] + [lines[6], lines[5]] + lines[7:])
write("sub_missing", "frames 6 with the last sub-frame missing", without(lines, "sub 12 "))
write("sub_extra", "frames 6 with a fourteenth sub-frame",
      lines[:-2] + [sub_line(13, DARK)] + lines[-2:])
write("after_end", "noise line repeated after the end line", lines + ["noise_uvrms 50"])
write("frames_twice", "frames line given twice", lines[:2] + ["frames 6"] + lines[2:])
write("too_few_frames", "two lit frames", frames_lines(millivolts(25, 45)))
write("frames_fraction", "fractional frames count", replaced(lines, "frames", "frames 6.5"))
write("noise_zero", "noise_uvrms of zero", replaced(lines, "noise_uvrms", "noise_uvrms 0"))
write("flat_first", "first two lit frames at the same level",
      frames_lines(millivolts(25, 25, 45, 65, 70, 71)))
write("swapped_reads", "reset and signal samples swapped in every sub-frame",
      [swapped(line) if line.startswith("sub ") else line for line in lines])
