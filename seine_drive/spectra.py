"""Long spectra of the model and of the transistors at 20 and 100 kHz, outside sign-off (make spectra)."""

import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from seine_drive import measure, model, model_bench

ROOT = model_bench.ROOT
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot")
CELLS = ("seine_bias", "seine_input", "seine_core", "seine_trim", "seine_divider")
POINTS = 2**18
RESULT = ROOT / "doc/results/spectra.txt"
COMMAND = "make spectra"


def corner_figures(corner):
    """Every figure of one corner, or the reason it has none."""
    folder = ROOT / "build/spectra" / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(model_bench.spice_corner.header(corner))
    cells = folder / "cells.spice"
    cells.write_text("".join((ROOT / f"netlist/{cell}.spice").read_text() for cell in CELLS))
    try:
        runs = model_bench.Runs(folder, header, cells)
        _, _, fit = runs.loop()
        fast = model_bench.polynomial_from(*runs.forward(), model_bench.FREQUENCY)
        slow = model_bench.polynomial_from(*runs.forward(model_bench.SLOW_FREQUENCY), model_bench.SLOW_FREQUENCY)
        figures = {
            "model_100k": model_bench.model_spectrum(fit.loop, fast, model_bench.FREQUENCY, POINTS),
            "model_20k": model_bench.model_spectrum(fit.loop, slow, model_bench.SLOW_FREQUENCY, POINTS),
            "model_20k_fast": model_bench.model_spectrum(fit.loop, fast, model_bench.SLOW_FREQUENCY, POINTS),
        }
        for frequency, name in ((model_bench.FREQUENCY, "transistors_100k"), (model_bench.SLOW_FREQUENCY, "transistors_20k")):
            figures[name] = measure.thd(*runs.buffer(frequency), frequency, start=2 / frequency)
        return corner, figures, None
    except (model_bench.BenchError, model.ModelError, measure.MeasurementError, OSError) as error:
        return corner, None, str(error)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    name = head.stdout.strip() or "unknown"
    return name + (" with uncommitted changes" if dirty.stdout.strip() else "")


def report(results, revision):
    lines = [
        "Long spectra of seine-drive at 2 Vpp output with the rated load",
        "",
        f"Written by `{COMMAND}` (python3 -m seine_drive.spectra) at commit {revision}.",
        "Schematic netlists of every block, the kit's corner models. The model's THD and SFDR come from",
        f"a coherent FFT of {POINTS} points of its time-domain loop, with the stage polynomial taken from a",
        "run of the forward path at the same frequency, as the model bench does. The column 'poly 100k'",
        "runs the loop at 20 kHz with the 100 kHz polynomial instead. The transistors' THD is a plain",
        "FFT of the whole buffer's transient after two periods, as the thd bench reads it.",
        "",
        "| Corner | Model 100 kHz | SFDR 100 kHz | Transistors 100 kHz | Error 100 kHz "
        "| Model 20 kHz | SFDR 20 kHz | Transistors 20 kHz | Error 20 kHz | Model 20 kHz, poly 100k |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    failures = []
    for corner, figures, error in results:
        if error is not None:
            failures.append(f"{corner}: {error}")
            lines.append(f"| {corner} | failed | | | | | | | | |")
            continue
        fast, slow, other = figures["model_100k"], figures["model_20k"], figures["model_20k_fast"]
        high, low = figures["transistors_100k"], figures["transistors_20k"]
        lines.append(
            f"| {corner} | {fast.thd_db:.2f} dB | {fast.sfdr_db:.2f} dB | {high.thd_db:.2f} dB "
            f"| {abs(fast.thd_db - high.thd_db):.2f} dB | {slow.thd_db:.2f} dB | {slow.sfdr_db:.2f} dB "
            f"| {low.thd_db:.2f} dB | {abs(slow.thd_db - low.thd_db):.2f} dB | {other.thd_db:.2f} dB |")
    lines += ["", "Failures: " + ("none" if not failures else "")] + [f"- {line}" for line in failures]
    return "\n".join(lines) + "\n"


def main():
    # the commit as the run starts, since the file is written at its end
    revision = commit()

    # two corners at a time, one ngspice each
    with ProcessPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(corner_figures, CORNERS))
    RESULT.parent.mkdir(parents=True, exist_ok=True)
    RESULT.write_text(report(results, revision))
    sys.stdout.write(RESULT.read_text())
    return 1 if any(error for _, _, error in results) else 0


if __name__ == "__main__":
    sys.exit(main())
