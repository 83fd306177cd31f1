"""A bench deck run in batch on an ideal stand-in, as the known-answer tests run them."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import spice_corner  # noqa: E402


def run(folder, name, text):
    """Write text as name.sp in folder, run ngspice on it with one thread, and return the
    figures it printed as 'name = value' and the lines that void the run."""
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True)
    figures = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, spice_corner.problems(done.stdout, done.stderr)
