#!/usr/bin/env python3
"""Shortest sign-off benches and every block bench at the crossings of tools/crossings.toml."""

import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tools/crossings.toml"
BUILD = ROOT / "build/crossings"
# Quiescent current, trim range and step and supply rejection are held at the typical corner
# only, so their benches stay out; the budget and trim DAC block benches show those figures.
BENCHES = ["function", "loop", "nulling", "startup", "restart"]
JOBS = 3

ROW = re.compile(r"^row (\S+), (met|missed|not measured)[^:]*: (.*)$")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w()\[\].]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


@dataclass
class Run:
    source: str          # sign-off bench or block deck
    corner: str
    folder: Path
    cells: dict = field(default_factory=dict)  # row or figure: (status, text)
    broken: str = ""     # why the run could not run at all
    log: str = ""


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
    for line in done.stdout.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if not match:
            run.broken = f"unparsed line: {line}"
            continue
        name, status, text = match.groups()
        if status == "not measured":
            run.cells[name] = (status, text)
        else:
            run.cells[name] = (status, text.split(" (")[0])
    if not run.cells and not run.broken:
        run.broken = f"no row printed (exit {done.returncode}): {last_line(run.log)}"
    return run


def block_bench(deck, corner):
    run = Run(deck.stem, corner, BUILD / "blocks" / deck.stem / corner)
    command = [sys.executable, str(ROOT / "tools/spice_corner.py"), str(deck), "--corner", corner,
               "--dir", str(run.folder)]
    if run.folder.exists():
        shutil.rmtree(run.folder)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    run.log = done.stdout + done.stderr
    if done.returncode not in (0, 1):
        run.broken = f"exit {done.returncode}: {last_line(done.stderr)}"
        return run
    seen = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            name = match.group(1)
            seen[name] = seen.get(name, 0) + 1
            key = name if seen[name] == 1 else f"{name} #{seen[name]}"
            run.cells[key] = ("", f"{float(match.group(2)):.4g}")
    reason = [line.strip() for line in done.stderr.splitlines()
              if line.startswith(("spice_corner:", "error:", "  stdout:", "  stderr:"))]
    run.cells["run"] = ("passed", "") if done.returncode == 0 else ("failed", "; ".join(reason[:4]))
    return run


def last_line(text):
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def cell(entry):
    status, text = entry
    if status == "not measured":
        return "not measured"
    if status == "failed":
        return "FAILED"
    return f"{status} {shorten(text)}".strip()


def shorten(text):
    match = re.match(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(.*)", text)
    if not match:
        return text
    return f"{float(match.group(1)):.4g}{match.group(2)}"


def table(runs, corners):
    """Rows or figures down, crossings across."""
    order = []
    values = {}
    for run in runs:
        for name, entry in run.cells.items():
            key = f"{run.source}: {name}"
            if key not in values:
                order.append(key)
                values[key] = {}
            values[key][run.corner] = cell(entry)
        if run.broken:
            key = f"{run.source}: run"
            if key not in values:
                order.append(key)
                values[key] = {}
            values[key][run.corner] = "CANNOT RUN"
    width = max(len(key) for key in order) + 2
    columns = [max(len(corner), *(len(values[key].get(corner, "")) for key in order)) + 2 for corner in corners]
    lines = ["".ljust(width) + "".join(corner.ljust(size) for corner, size in zip(corners, columns))]
    for key in order:
        lines.append(key.ljust(width) + "".join(values[key].get(corner, "-").ljust(size)
                                                for corner, size in zip(corners, columns)))
    return [line.rstrip() for line in lines]


def main():
    start = time.monotonic()
    try:
        with open(TABLE, "rb") as file:
            corners = tomllib.load(file)["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {TABLE.name} does not read: {error}", file=sys.stderr)
        return 2
    names = [corner["name"] for corner in corners]
    decks = sorted((ROOT / "benches/blocks").glob("*.sp"))
    if shutil.which("signoff") is None or not decks:
        print("crossings: signoff or the block benches are missing", file=sys.stderr)
        return 2

    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)
    config = BUILD / "seine_drive_crossings.toml"
    write_config(corners, config)

    # one ngspice a job, JOBS jobs at a time
    with ThreadPoolExecutor(JOBS) as pool:
        jobs = [pool.submit(signoff_bench, config, bench, corner) for bench in BENCHES for corner in names]
        jobs += [pool.submit(block_bench, deck, corner) for deck in decks for corner in names]
        runs = [job.result() for job in jobs]

    report = ["Crossings: " + ", ".join(
        f"{c['name']} ({c['process']}, {c['vdd']} V, {c['temp']} C, res {c.get('res', 'typ')}, cap {c.get('cap', 'typ')})"
        for c in corners), ""]
    report += table(runs, names)

    failed = [run for run in runs if run.broken or any(status in ("missed", "not measured", "failed")
                                                        for status, _ in run.cells.values())]
    report += ["", f"{len(runs)} runs, {sum(1 for run in runs if run.broken)} could not run, "
                   f"{len(failed)} with a missed row, a row not measured or a failed block bench"]
    for run in failed:
        report.append(f"{run.source} at {run.corner} ({run.folder.relative_to(ROOT)}):")
        if run.broken:
            report.append(f"  cannot run: {run.broken}")
        for name, (status, text) in run.cells.items():
            if status in ("missed", "not measured", "failed"):
                report.append(f"  {name} {status}: {text}")
    report.append(f"wall time {time.monotonic() - start:.0f} s")

    (BUILD / "summary.txt").write_text("\n".join(report) + "\n")
    print("\n".join(report))
    return 1 if any(run.broken for run in runs) else 0


if __name__ == "__main__":
    sys.exit(main())
