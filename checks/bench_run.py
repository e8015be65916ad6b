# ----------------------------------------------------------------------------
# bench_run.py : netlists, kit file and ngspice runs of benches
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)


class Fatal(Exception):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def netlist_of(folder, cell, ports):
    path = os.path.join(folder, cell + ".spice")
    if not os.path.isfile(path):
        raise Fatal("no such netlist: %s" % path)
    with open(path, encoding="utf-8") as handle:
        heads = [line.split() for line in handle if line.lower().startswith(".subckt")]
    heads = [head for head in heads if len(head) > 1 and head[1] == cell]
    if len(heads) != 1:
        raise Fatal("%s holds %d subcircuits %s, not one" % (path, len(heads), cell))
    if tuple(heads[0][2:]) != tuple(ports):
        raise Fatal("%s: ports of %s are %s, not %s"
                    % (path, cell, " ".join(heads[0][2:]), " ".join(ports)))
    return path


def kit_of(path):
    if not os.path.isfile(path):
        raise Fatal("no such kit file: %s (make probe-kit writes it)" % path)
    with open(path, encoding="utf-8") as handle:
        words = [word for line in handle if not line.startswith("*") for word in line.split()]
    if len(words) != 3 or words[0].lower() != ".lib" or not os.path.isfile(words[1]):
        raise Fatal("%s names no kit library that exists" % path)
    return path


def near(value, target, tolerance):
    return abs(value - target) <= tolerance * abs(target)


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def write_wrapper(path, title, netlist, name, ports, cell):
    """A subcircuit `name` around the cell, which the deck instantiates."""
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("* %s\n" % title)
        handle.write(".include %s\n" % os.path.abspath(netlist))
        handle.write(".subckt %s %s\n" % (name, " ".join(ports)))
        handle.write("XCELL %s %s\n" % (" ".join(ports), cell))
        handle.write(".ends\n")


def run_ngspice(deck, bench, log, run, timeout):
    """Seconds that ngspice took on the deck in batch mode, one thread."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", deck, "-o", log],
                                cwd=bench, env=environment, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise Fatal("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise Fatal("ngspice on %s ran past %d s" % (run, timeout))
    seconds = time.monotonic() - start

    # ngspice can exit 0 after an error, so its log is read as well.
    lines = []
    if os.path.isfile(log):
        with open(log, encoding="utf-8", errors="replace") as handle:
            lines = [line.strip() for line in handle if ERROR_LINE.match(line)]
    if result.returncode != 0 or lines:
        detail = lines[:3] or (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise Fatal("ngspice on %s failed (exit %d, log %s): %s"
                    % (run, result.returncode, os.path.relpath(log, ROOT), " / ".join(detail)))
    return seconds


def keep_table(table, kept):
    """The run's table under its own name; a stale copy goes when none was written."""
    if os.path.exists(table):
        os.replace(table, kept)
    elif os.path.exists(kept):
        os.remove(kept)
    return kept
