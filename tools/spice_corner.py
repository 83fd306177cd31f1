#!/usr/bin/env python3
"""Run a block bench (a plain ngspice deck) at one of the project's corners, outside signoff."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def corners():
    """The corners of the locked limits, so this runner and sign-off cannot drift apart."""
    with open(ROOT / "signoff/seine_drive.limits.toml", "rb") as file:
        table = tomllib.load(file)
    return {entry["name"]: dict(process=entry["process"], vdd=entry["vdd"], temp=entry["temp"],
                                res=entry.get("res", "typ"), cap=entry.get("cap", "typ"))
            for entry in table["corner"]}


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
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(kit.glob("*.osdi"))]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(corners()))
    parser.add_argument("--seed", type=int, default=None)
    parser.add_argument("--dir", default=None, help="run folder (default: build/blocks/DECK/CORNER)")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, repeatable")
    args = parser.parse_args()
    folder = Path(args.dir or ROOT / "build/blocks" / Path(args.deck).stem / args.corner).resolve()
    if folder.exists() and args.dir is None:
        shutil.rmtree(folder)
    deck = Path(args.deck).resolve()
    done = run(deck, args.corner, folder, args.seed, args.param)
    sys.stdout.write(done.stdout)
    failed = done.returncode != 0 or any(word in done.stdout for word in ("Error", "error:", "Timestep too small"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
