#!/usr/bin/env python3
"""Shortest sign-off benches and every block bench at the crossings of tools/crossings.toml."""

import argparse
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tools/crossings.toml"
BUILD = ROOT / "build/crossings"
RECORD = ROOT / "doc/results/crossings.txt"
# Quiescent current, trim range and step and supply rejection are held at the typical corner
# only, so their benches stay out; the budget and trim DAC block benches show those figures.
BENCHES = ["function", "loop", "nulling", "startup", "restart"]

sys.path.insert(0, str(ROOT / "tools"))
from records import Run, commit, grid, read_figures, read_rows, write  # noqa: E402


def write_config(corners, path):
    """The sign-off configuration with the crossings added to its corners."""
    lines = ['include = "signoff/seine_drive.toml"', ""]
    for corner in corners:
        lines.append("[[corner]]")
        for key, value in corner.items():
            lines.append(f"{key} = {value!r}".replace("'", '"') if isinstance(value, str) else f"{key} = {value}")
        lines.append("")
    path.write_text("\n".join(lines))


def signoff_bench(config, bench, corner):
    run = Run(bench, corner, BUILD / "signoff" / corner / bench)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner, "-j", "1",
               "--out", str(run.folder.relative_to(ROOT))]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        run.broken = f"signoff does not start: {error}"
        return run
    run.log = done.stdout + done.stderr
    return read_rows(run, done.stdout, done.returncode)


def block_bench(deck, corner):
    run = Run(deck.stem, corner, BUILD / "blocks" / deck.stem / corner)
    command = [sys.executable, str(ROOT / "tools/spice_corner.py"), str(deck), "--corner", corner,
               "--dir", str(run.folder)]
    if run.folder.exists():
        shutil.rmtree(run.folder)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    run.log = done.stdout + done.stderr
    return read_figures(run, done.stdout, done.stderr, done.returncode)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="runs at a time, one ngspice each")
    parser.add_argument("--record", type=Path, default=RECORD)
    args = parser.parse_args(argv)

    revision = commit()
    start = time.monotonic()
    corners, problems = [], []
    try:
        with open(TABLE, "rb") as file:
            corners = tomllib.load(file)["corner"]
        for corner in corners:
            for key in ("name", "process", "vdd", "temp"):
                if key not in corner:
                    raise KeyError(f"a corner without {key}")
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        corners = []
        problems.append(f"{TABLE.name} does not read: {error}")
    decks = sorted((ROOT / "benches/blocks").glob("*.sp"))
    if shutil.which("signoff") is None:
        problems.append("signoff is not installed")
    if not decks:
        problems.append("no block bench in benches/blocks")
    names = [corner["name"] for corner in corners]

    runs = []
    if not problems:
        if BUILD.exists():
            shutil.rmtree(BUILD)
        BUILD.mkdir(parents=True)
        config = BUILD / "seine_drive_crossings.toml"
        write_config(corners, config)

        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            jobs = [pool.submit(signoff_bench, config, bench, corner) for bench in BENCHES for corner in names]
            jobs += [pool.submit(block_bench, deck, corner) for deck in decks for corner in names]
            runs = [job.result() for job in jobs]

    notes = ["The short sign-off benches on the extracted core and every block bench on the schematic blocks,",
             "at the crossings of tools/crossings.toml. A row's figure is the one `signoff sim` prints for it.",
             "", "| Crossing | MOS | Supply | Temperature | Resistors | Capacitors |", "|---|---|---|---|---|---|"]
    notes += [f"| {c['name']} | {c['process']} | {c['vdd']} V | {c['temp']} C | {c.get('res', 'typ')} "
              f"| {c.get('cap', 'typ')} |" for c in corners]
    status = write(args.record, "Short benches of seine-drive at the crossings of its ranges",
                   "`make crossings` (python3 tools/crossings.py)", revision, notes,
                   grid(runs, names, "Row or figure"), runs, time.monotonic() - start, problems)
    sys.stdout.write(args.record.read_text())
    return status


if __name__ == "__main__":
    sys.exit(main())
