#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cell_bench.py : ferry's cell generation against Magic's PCells
# ----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
TCL = os.path.join(HERE, "magic_pcells.tcl")

# ferry's flavour prefix and Magic's device generator
GENERATORS = {"nfet":     "sky130_fd_pr__nfet_01v8",
              "nfet_lvt": "sky130_fd_pr__nfet_01v8_lvt",
              "nfet_nvt": "sky130_fd_pr__nfet_03v3_nvt"}

DEVICE = re.compile(r"^(nfet|nfet_lvt|nfet_nvt)_w(\d+)_l(\d+)_nf(\d+)$")

START_SECONDS = 120
DEVICE_SECONDS = 10


class Failure(Exception):
    pass


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def finger_devices(listing):
    """(cell, generator, width µm, length µm, fingers) of the matrix's finger devices."""
    lines = listing.splitlines()
    if "matrix" not in lines:
        raise Failure("ferry list printed no matrix")
    devices = []
    for line in lines[lines.index("matrix") + 1:]:
        if not line.startswith("  "):
            raise Failure("ferry list: unexpected line after the matrix: %r" % line)
        match = DEVICE.match(line.strip())
        if match:
            flavour, width, length, fingers = match.groups()
            devices.append((match.group(0), GENERATORS[flavour], int(width) / 1000.0,
                            int(length) / 1000.0, int(fingers)))
    if not devices:
        raise Failure("ferry list: the matrix holds no finger device")
    return devices


def tcl_devices(devices):
    return " ".join("{%s %s %.3f %.3f %d}" % device for device in devices)


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def reported_ticks(output, program):
    """CPU ticks of the timed loop, from the one result line of the program."""
    prefix = program + ": "
    lines = [line for line in output.splitlines() if line.startswith(prefix)]
    for line in lines:
        if line.startswith(prefix + "error "):
            raise Failure(line)
    if len(lines) != 1:
        raise Failure("%s printed %d result lines, not 1" % (program, len(lines)))
    match = re.match(r"^%s: cpu_ticks (\d+)$" % re.escape(program), lines[0])
    if match is None:
        raise Failure("%s: unreadable result %r" % (program, lines[0]))
    return int(match.group(1))


def check_written(folder, devices):
    for device in devices:
        path = os.path.join(folder, device[0] + ".gds")
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            raise Failure("no GDS written for %s in %s" % (device[0], folder))


def time_limit(devices, repetitions):
    return START_SECONDS + DEVICE_SECONDS * repetitions * len(devices)


def time_ferry(program, devices, repetitions, folder):
    if not os.access(program, os.X_OK):
        raise Failure("%s is missing, run make ferry" % program)
    command = [program, folder, str(repetitions)] + [device[0] for device in devices]
    limit = time_limit(devices, repetitions)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=limit)
    except subprocess.TimeoutExpired:
        raise Failure("bench_cells took over %d s" % limit)
    if result.returncode != 0:
        raise Failure("bench_cells exited %d: %s" % (result.returncode, result.stderr.strip()))
    ticks = reported_ticks(result.stdout, "bench_cells")
    check_written(os.path.join(folder, "gds"), devices)
    return ticks / os.sysconf("SC_CLK_TCK")


def magic_rcfile():
    if "PDK_ROOT" not in os.environ:
        raise Failure("PDK_ROOT is not set")
    pdk_root = os.environ["PDK_ROOT"]
    pdk = os.environ.get("PDK", "sky130A")
    for name, value in (("PDK_ROOT", pdk_root), ("PDK", pdk)):
        if not value:
            raise Failure("%s is empty" % name)
    path = os.path.join(pdk_root, pdk, "libs.tech", "magic", pdk + ".magicrc")
    if not os.path.isfile(path):
        raise Failure("no magicrc %s" % path)
    return path


def time_magic(devices, repetitions, folder):
    magic = shutil.which("magic")
    if magic is None:
        raise Failure("magic is not on PATH")
    script = "set out {%s}\nset repetitions %d\nset devices {%s}\nsource {%s}\n" % (
        os.path.abspath(folder), repetitions, tcl_devices(devices), TCL)
    limit = time_limit(devices, repetitions)
    try:
        result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", magic_rcfile()],
                                input=script, cwd=folder, capture_output=True, text=True,
                                timeout=limit)
    except subprocess.TimeoutExpired:
        raise Failure("Magic took over %d s" % limit)
    ticks = reported_ticks(result.stdout, "magic_pcells")
    if result.returncode != 0:
        raise Failure("Magic exited %d" % result.returncode)
    check_written(folder, devices)
    return ticks / os.sysconf("SC_CLK_TCK")


def ratio(ferry_seconds, magic_seconds):
    if ferry_seconds <= 0 or magic_seconds <= 0:
        raise Failure("too short to time (ferry %.3f s, Magic %.3f s), raise --repetitions"
                      % (ferry_seconds, magic_seconds))
    return magic_seconds / ferry_seconds


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(core, devices, repetitions, ferry_seconds, magic_seconds):
    lines = ["%-26s %-30s %7s %7s %3s" % ("device", "Magic PCell", "w (µm)", "l (µm)", "nf")]
    for cell, generator, width, length, fingers in devices:
        lines.append("%-26s %-30s %7.3f %7.3f %3d" % (cell, generator, width, length, fingers))
    lines += ["",
              "CPU time on core %d" % core,
              "devices          %d" % len(devices),
              "repetitions      %d" % repetitions,
              "ferry seconds    %.3f" % ferry_seconds,
              "Magic seconds    %.3f" % magic_seconds,
              "ratio            %.1f" % ratio(ferry_seconds, magic_seconds)]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def repetition_count(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError("not a whole number: %r" % text)
    if count < 1:
        raise argparse.ArgumentTypeError("at least 1 repetition, not %d" % count)
    return count


def matrix_listing(ferry):
    if not os.access(ferry, os.X_OK):
        raise Failure("%s is missing, run make ferry" % ferry)
    try:
        result = subprocess.run([ferry, "list"], cwd=ROOT, capture_output=True, text=True,
                                timeout=START_SECONDS)
    except subprocess.TimeoutExpired:
        raise Failure("ferry list took over %d s" % START_SECONDS)
    if result.returncode != 0:
        raise Failure("ferry list exited %d: %s" % (result.returncode, result.stderr.strip()))
    return result.stdout


def main(argv):
    release = os.path.join(ROOT, "target", "release")
    parser = argparse.ArgumentParser(prog="cell_bench.py")
    parser.add_argument("--ferry", default=os.path.join(release, "ferry"))
    parser.add_argument("--cells", default=os.path.join(release, "examples", "bench_cells"))
    parser.add_argument("--repetitions", type=repetition_count, default=100)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "bench"))
    args = parser.parse_args(argv)

    # Both tools run on the first core that the caller allows, so that
    # neither gains from a second one.
    core = min(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {core})

    devices = finger_devices(matrix_listing(args.ferry))
    ferry_folder = os.path.join(args.out, "ferry")
    magic_folder = os.path.join(args.out, "magic")
    shutil.rmtree(args.out, ignore_errors=True)
    os.makedirs(ferry_folder)
    os.makedirs(magic_folder)

    ferry_seconds = time_ferry(args.cells, devices, args.repetitions, ferry_folder)
    magic_seconds = time_magic(devices, args.repetitions, magic_folder)
    print(report(core, devices, args.repetitions, ferry_seconds, magic_seconds))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Failure as failure:
        print("cell_bench: %s" % failure, file=sys.stderr)
        sys.exit(1)
