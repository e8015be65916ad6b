# ----------------------------------------------------------------------------
# built_cells.py : cells built by ferry for the checks' tests
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FERRY = os.path.join(ROOT, "target", "release", "ferry")


def build(prefix, cells):
    """Views of the named cells in a new temporary folder, which the caller removes."""
    if not os.access(FERRY, os.X_OK):
        raise AssertionError("%s is missing, run make ferry in %s first" % (FERRY, ROOT))
    folder = tempfile.mkdtemp(prefix=prefix)
    result = subprocess.run([FERRY, "build", "--out", folder] + list(cells),
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        shutil.rmtree(folder)
        raise AssertionError("ferry build failed:\n%s%s" % (result.stdout, result.stderr))
    return folder
