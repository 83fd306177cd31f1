#!/usr/bin/env python3
"""Records of the make targets in doc/results/: their figures, the commit they ran on and every failure."""

import argparse
import json
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = "doc/results/"

# a row without a limit is "measured"; any other word is an unparsed line
ROW = re.compile(r"^row (\S+), (met|missed|not measured|measured)[^:]*: (.*)$")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w()\[\].]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILED = ("missed", "not measured", "failed")


@dataclass
class Run:
    source: str          # sign-off bench or block deck
    corner: str
    folder: Path | None = None
    cells: dict = field(default_factory=dict)  # row or figure: (status, text)
    broken: str = ""     # why the run could not run at all
    log: str = ""

    def failures(self):
        lines = [f"cannot run: {self.broken}"] if self.broken else []
        lines += [f"{name} {status}: {text}" for name, (status, text) in self.cells.items() if status in FAILED]
        return lines


def last_line(text):
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


# reading what the runs printed

def read_rows(run, stdout, status):
    """Rows that `signoff sim` printed; an unparsed row, no row or an unexplained exit status breaks the run."""
    for line in stdout.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if not match:
            run.broken = f"unparsed line: {line}"
            continue
        name, verdict, text = match.groups()
        run.cells[name] = (verdict, text)
    if run.broken:
        return run
    if not run.cells:
        run.broken = f"no row printed (exit {status}): {last_line(run.log or stdout)}"
    elif status != 0 and not run.failures():
        run.broken = f"exit {status} with every row met: {last_line(run.log or stdout)}"
    return run


def read_figures(run, stdout, stderr, status):
    """Figures of a block bench, each 'name = number' line once, and whether the runner passed it."""
    if status not in (0, 1):
        run.broken = f"exit {status}: {last_line(stderr)}"
        return run
    seen = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            name = match.group(1)
            seen[name] = seen.get(name, 0) + 1
            key = name if seen[name] == 1 else f"{name} #{seen[name]}"
            run.cells[key] = ("", f"{float(match.group(2)):.5g}")
    reason = [line.strip().removeprefix("spice_corner: ") for line in stderr.splitlines()
              if line.startswith(("spice_corner:", "error:", "  stdout:", "  stderr:")) and not line.endswith(":")]
    run.cells["run"] = ("passed", "") if status == 0 else ("failed", "; ".join(reason[:4]) or last_line(stderr))
    return run


# the commit

def commit(root=ROOT):
    """HEAD, and whether the tree differs from it. The records themselves are outputs and do not count."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)

    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        return f"unknown ({last_line(head.stderr)})"
    status = git("status", "--porcelain")
    if status.returncode != 0:
        return f"{head.stdout.strip()}, tree state unknown ({last_line(status.stderr)})"
    changed = [line for line in status.stdout.splitlines() if not line[3:].startswith(RESULTS)]
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


def start(folder):
    """The commit and the clock as a run starts, for a record written after it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "start.json").write_text(json.dumps(dict(commit=commit(), time=time.time())))


def started(folder):
    try:
        data = json.loads((folder / "start.json").read_text())
        return data["commit"], time.time() - data["time"]
    except (OSError, ValueError, KeyError) as error:
        return f"unknown (no start record: {error})", None


# tables

def cell(entry):
    status, text = entry
    if status == "failed":
        return "FAILED"
    if status in ("met", "missed", "measured"):
        text = text.split(" (")[0]
    return f"{status} {text}".strip()


def grid(runs, columns, label):
    """Rows or figures down, corners across, one table a source."""
    lines = []
    for source in dict.fromkeys(run.source for run in runs):
        values = {}
        for run in runs:
            if run.source != source:
                continue
            for name, entry in run.cells.items():
                values.setdefault(name, {})[run.corner] = cell(entry)
            if run.broken:
                values.setdefault("run", {})[run.corner] = "CANNOT RUN"
        lines += [f"{source}:", "", f"| {label} | " + " | ".join(columns) + " |",
                  "|---" * (len(columns) + 1) + "|"]
        for name, row in values.items():
            lines.append(f"| {name} | " + " | ".join(row.get(column, "-") for column in columns) + " |")
        lines.append("")
    return lines


def rows(runs):
    """Every row of every run, with its whole line."""
    lines = ["| Bench | Row | Result |", "|---|---|---|"]
    for run in runs:
        for name, (status, text) in run.cells.items():
            lines.append(f"| {run.source} | {name} | {status}: {text} |")
        if run.broken:
            lines.append(f"| {run.source} | | cannot run |")
    return lines


# the record

def write(path, title, command, revision, notes, body, runs, seconds=None, problems=()):
    """Write the record and return the target's exit status: 1 when any run failed or none was made.

    command names the make target and the script behind it, as in "`make blocks` (tools/spice_corner.py)".
    problems are failures outside any run, such as a missing tool.
    """
    failures = [f"- {problem}" for problem in problems]
    for run in runs:
        where = f"{run.source} at {run.corner}"
        if run.folder is not None:
            where += f" ({relative(run.folder)})"
        failures += [f"- {where}: {line}" for line in run.failures()]
    if not runs:
        failures.append("- no run was made")
    broken = sum(1 for run in runs if run.broken)
    failed = sum(1 for run in runs if run.failures())

    body = list(body)
    while body and not body[-1].strip():
        body.pop()
    lines = [title, "", f"Written by {command} at commit {revision}."] + notes + [""] + body
    summary = f"{len(runs)} runs, {broken} could not run, {failed} with a failure"
    if seconds is not None:
        summary += f", wall time {seconds:.0f} s"
    lines += ["", summary + ".", "", "Failures: " + ("none" if not failures else "")] + failures

    text = "\n".join(line.rstrip() for line in lines) + "\n"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return 1 if failures else 0


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def schematic(folder, benches, output):
    """Record of `make schematic` from the logs and exit statuses its recipe left in folder."""
    revision, seconds = started(folder)
    runs = []
    for bench in benches:
        run = Run(bench, "every corner", folder)
        try:
            run.log = (folder / f"{bench}.log").read_text()
            status = int((folder / f"{bench}.status").read_text())
        except (OSError, ValueError) as error:
            run.broken = f"no log or exit status: {error}"
            runs.append(run)
            continue
        runs.append(read_rows(run, run.log, status))

    notes = ["Every bench of the sign-off configuration on the schematic core, each row at its own corners",
             "(`signoff sim signoff/seine_drive.toml BENCH --schematic`). A row's figure is its worst corner."]
    status = write(output, "Sign-off benches of seine-drive on the schematic core",
                   "`make schematic` (signoff sim, then python3 tools/records.py schematic)",
                   revision, notes, rows(runs), runs, seconds)
    for run in runs:
        for line in run.failures():
            print(f"schematic: {run.source}: {line}", file=sys.stderr)
    print(f"record: {relative(output)}")
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    begin = commands.add_parser("start", help="note the commit and the clock in FOLDER/start.json")
    begin.add_argument("folder", type=Path)
    logs = commands.add_parser("schematic", help="record of make schematic from FOLDER/BENCH.log and .status")
    logs.add_argument("folder", type=Path)
    logs.add_argument("benches", nargs="+")
    logs.add_argument("--output", type=Path, required=True)
    args = parser.parse_args(argv)

    if args.command == "start":
        start(args.folder)
        return 0
    return schematic(args.folder.resolve(), args.benches, args.output.resolve())


if __name__ == "__main__":
    sys.exit(main())
