#!/usr/bin/env python3
"""Run a block bench (a plain ngspice deck) at one of the project's corners, outside signoff."""

import argparse
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/seine_drive.limits.toml"
CROSSINGS = ROOT / "tools/crossings.toml"

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
import records  # noqa: E402
from seine_drive import instrument  # noqa: E402

# ngspice goes on after most of these and still exits 0, so its output is read line by line
FAILURES = [
    re.compile(r"Error|ERROR|error:"),
    re.compile(r"timestep too small", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"could not find", re.I),
    re.compile(r"\bmeas(ure)?\b.*\bfailed", re.I),
    re.compile(r"vector\b.*\bnot found", re.I),
    re.compile(r"no such (vector|variable)", re.I),
    re.compile(r"not available or has zero length", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
]
FIGURE = re.compile(r"^\s*([A-Za-z_][\w()\[\].#@]*)\s*=\s*(\S+)")
POST = re.compile(r"^\*\s*post:\s*(.+)$", re.I | re.M)


class RunError(Exception):
    pass


def corners():
    """The corners of the locked limits, so this runner and sign-off cannot drift apart, and the crossings."""
    table = {}
    for path in (LIMITS, CROSSINGS):
        with open(path, "rb") as file:
            for entry in tomllib.load(file)["corner"]:
                if entry["name"] in table:
                    raise RunError(f"corner {entry['name']} is named twice ({path.name})")
                table[entry["name"]] = dict(process=entry["process"], vdd=entry["vdd"], temp=entry["temp"],
                                            res=entry.get("res", "typ"), cap=entry.get("cap", "typ"))
    return table


def header(corner, seed=None):
    """Model, temperature and supply lines for one corner; a seed selects the mismatch sections."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    settings = corners()[corner]
    end = "_mismatch" if seed else ""
    lines = [
        f".lib {kit}/cornerMOShv.lib mos_{settings['process']}{end}",
        f".lib {kit}/cornerRES.lib res_{settings['res']}{end}",
        f".lib {kit}/cornerCAP.lib cap_{settings['cap']}{end}",
        f".option seed={seed or 1}",
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    instrument.spiceinit(folder, source_path=ROOT)


def problems(stdout, stderr):
    """Lines of an ngspice run that void it, each with the stream it came from."""
    found = []
    for stream, text in (("stdout", stdout), ("stderr", stderr)):
        for line in text.splitlines():
            if any(pattern.search(line) for pattern in FAILURES):
                found.append(f"{stream}: {line.strip()}")
                continue
            match = FIGURE.match(line)
            if match and match.group(2).lstrip("+-").lower().startswith(("nan", "inf")):
                found.append(f"{stream}: {line.strip()}")
    return found


def run(deck, corner, folder, seed=None, extra=()):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    text = Path(deck).read_text()
    title, _, body = text.partition("\n")

    # includes are relative to the deck, which now runs from another folder
    def absolute(match):
        return f"{match.group(1)}{(Path(deck).parent / match.group(2)).resolve()}"

    body = re.sub(r"(?im)^(\.include\s+)(?!/)(\S+)", absolute, body)
    # Parameters given on the command line come last, so they win over the deck's defaults.
    params = "".join(f".param {item}\n" for item in extra)
    (folder / "deck.sp").write_text(f"{title}\n{header(corner, seed)}{body}\n{params}")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    return done


def post(deck, folder):
    """Commands on the deck's '* post:' lines, from the project's root with SIGNOFF_DIR on the run folder."""
    outputs = []
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    for command in POST.findall(Path(deck).read_text()):
        done = subprocess.run(shlex.split(command), cwd=ROOT, env=environment, capture_output=True, text=True)
        outputs.append((command, done))
        with open(folder / "run.log", "a") as log:
            log.write(f"\n$ {command}\n{done.stdout}{done.stderr}")
        if done.returncode != 0:
            break
    return outputs


def batch(items, default_corner, jobs, record, written_by, extra, base=None):
    """Several decks, each DECK or DECK@CORNER, printed in order as they finish, into one record.

    Each run goes to BASE/DECK/CORNER, by default the folder a single run would take.
    """
    revision = records.commit()
    begin = time.monotonic()
    runs = []
    for item in items:
        deck, _, corner = item.partition("@")
        runs.append((Path(deck).resolve(), corner or default_corner))

    base = Path(base or ROOT / "build/blocks").resolve()

    def one(entry):
        deck, corner = entry
        folder = base / deck.stem / corner
        if folder.exists():
            shutil.rmtree(folder)
        command = [sys.executable, str(Path(__file__).resolve()), str(deck), "--corner", corner,
                   "--dir", str(folder), *extra]
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    results = []
    with ThreadPoolExecutor(jobs) as pool:
        for (deck, corner), done in zip(runs, pool.map(one, runs)):
            print(f"== {deck.stem} {corner}", flush=True)
            sys.stdout.write(done.stdout)
            sys.stdout.flush()
            sys.stderr.write(done.stderr)
            sys.stderr.flush()
            run = records.Run(deck.stem, corner, base / deck.stem / corner)
            run.log = done.stdout + done.stderr
            results.append(records.read_figures(run, done.stdout, done.stderr, done.returncode))
    if record is None:
        return 0 if all(not run.failures() for run in results) else 1

    columns = list(dict.fromkeys(corner for _, corner in runs))
    command = f"`{written_by}` (python3 tools/spice_corner.py)" if written_by else \
        f"`python3 tools/spice_corner.py {' '.join(items)}`"
    notes = ["Block benches on the schematic blocks, one ngspice run a deck and corner",
             "(`python3 tools/spice_corner.py benches/blocks/DECK.sp --corner CORNER`). A run passes when",
             "ngspice and the deck's own checks report no error. Figures are given to five digits."]
    status = records.write(record, "Block benches of seine-drive at the project's corners", command, revision,
                           notes, records.grid(results, columns, "Figure"), results, time.monotonic() - begin)
    for run in results:
        for line in run.failures():
            print(f"spice_corner: {run.source} at {run.corner}: {line}", file=sys.stderr)
    print(f"record: {records.relative(record)}")
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", nargs="+", help="a deck, or several as DECK or DECK@CORNER for a batch")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=None)
    parser.add_argument("--dir", default=None,
                        help="run folder (default: build/blocks/DECK/CORNER), or in a batch the folder above DECK")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, repeatable")
    parser.add_argument("--jobs", type=int, default=1, help="runs at a time in a batch")
    parser.add_argument("--record", type=Path, default=None, help="record of a batch, with the commit")
    parser.add_argument("--written-by", default=None, help="the command that the record names")
    args = parser.parse_args(argv)

    if len(args.deck) > 1 or "@" in args.deck[0] or args.record:
        extra = ([f"--seed={args.seed}"] if args.seed is not None else []) + [f"--param={item}" for item in args.param]
        record = args.record.resolve() if args.record else None
        return batch(args.deck, args.corner, max(1, args.jobs), record, args.written_by, extra, args.dir)
    return single(args.deck[0], args)


def single(deck_name, args):
    deck = Path(deck_name).resolve()
    name = f"{Path(deck_name).stem} at {args.corner}"
    try:
        known = corners()
    except (OSError, KeyError, tomllib.TOMLDecodeError, RunError) as error:
        print(f"spice_corner: {name} cannot run, the corner tables do not read: {error}", file=sys.stderr)
        return 2
    if args.corner not in known:
        print(f"spice_corner: unknown corner {args.corner} (known: {', '.join(sorted(known))})", file=sys.stderr)
        return 2
    if not deck.is_file():
        print(f"spice_corner: no deck {deck_name}", file=sys.stderr)
        return 2

    folder = Path(args.dir or ROOT / "build/blocks" / deck.stem / args.corner).resolve()
    if folder.exists() and args.dir is None:
        shutil.rmtree(folder)
    try:
        done = run(deck, args.corner, folder, args.seed, args.param)
    except FileNotFoundError as error:
        print(f"spice_corner: {name} cannot run: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)

    found = problems(done.stdout, done.stderr)
    if done.returncode != 0:
        found.insert(0, f"ngspice exited with {done.returncode}")
    if found:
        print(f"spice_corner: {name} failed, see {folder / 'run.log'}:", file=sys.stderr)
        for line in found:
            print(f"  {line}", file=sys.stderr)
        return 1

    for command, finished in post(deck, folder):
        sys.stdout.write(finished.stdout)
        sys.stderr.write(finished.stderr)
        if finished.returncode != 0:
            print(f"spice_corner: {name} failed in '{command}' (exit {finished.returncode})", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
