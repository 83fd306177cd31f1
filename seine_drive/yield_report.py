"""Trim yield at the typical corner: the model over its mismatch samples, beside sign-off's
transistor samples of the offset bench."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from seine_drive import model, trim
from seine_drive import model_noise_offset as glue

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/seine_drive.limits.toml"
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)\s*$")
TRANSISTOR_FIGURES = ("trim_code", "offset_untrimmed_mv", "offset_trimmed_mv")
MODEL_SAMPLES = 300


def offset_row():
    with open(LIMITS, "rb") as file:
        rows = [row for row in tomllib.load(file)["spec"] if row["name"] == "offset_trimmed"]
    if len(rows) != 1:
        raise SystemExit(f"error: {LIMITS.name} has {len(rows)} offset_trimmed rows, one expected")
    return rows[0]


def transistor_samples(folder, count):
    """Each sign-off sample's trim, or the reason it has none."""
    results = {}
    for sample in range(1, count + 1):
        log = folder / f"tt_sample_{sample}" / "command.log"
        if not log.is_file():
            results[sample] = f"no {log.name} in {log.parent.name}"
            continue
        figures = dict(FIGURE.findall(log.read_text(errors="replace")))
        try:
            results[sample] = {name: float(figures[name]) for name in TRANSISTOR_FIGURES}
        except KeyError as error:
            results[sample] = f"{log.parent.name} prints no {error.args[0]}"
        except ValueError as error:
            results[sample] = f"{log.parent.name} prints a figure that is no number: {error}"
    return results


def model_samples(folder, offset_folder, count):
    """The model's trim of each mismatch sample, or the reason it has none, on the header and
    netlist of sign-off's first offset sample."""
    source = offset_folder / "tt_sample_1"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(glue.nominal_header((source / "header.spice").read_text()))
    netlist = (source / "cells.spice").resolve()
    supply = glue.header_supply(header.read_text())
    nominal, figures = glue.trim_run(folder / "trim", header.resolve(), netlist, supply)

    results = {}
    for seed in range(1, count + 1):
        try:
            offset, weights = glue.mismatch_sample(folder / f"seed{seed}", header.resolve(), netlist, supply, seed,
                                                   nominal)
        except glue.ModelError as error:
            results[seed] = str(error)
            continue
        trimmed = trim.trim(model.ModelTester.from_weights(offset, weights))
        results[seed] = {"trim_code": trimmed.code, "offset_untrimmed_mv": offset,
                         "offset_trimmed_mv": abs(trimmed.offset_mv), "weights": weights}
    return figures, results


def summary(results, limit):
    good = {key: value for key, value in results.items() if isinstance(value, dict)}
    passed = [key for key, value in good.items() if value["offset_trimmed_mv"] <= limit]
    lines = [f"  yield: {100 * len(passed) / len(results):.1f} % ({len(passed)} of {len(results)})"]
    if good:
        worst = max(good, key=lambda key: good[key]["offset_trimmed_mv"])
        lines.append(f"  largest residual: {good[worst]['offset_trimmed_mv']:.3f} mV "
                     f"(sample {worst}, code {good[worst]['trim_code']:.0f})")
    failures = [f"    sample {key}: {value}" for key, value in results.items() if not isinstance(value, dict)]
    failures += [f"    sample {key}: {good[key]['offset_trimmed_mv']:.3f} mV after trim at code "
                 f"{good[key]['trim_code']:.0f}" for key in good if key not in passed]
    lines += ["  failures:"] + failures if failures else ["  failures: none"]
    return lines


def statistics_lines(results, limit):
    good = [value for value in results.values() if isinstance(value, dict)]
    if len(good) < 2:
        return ["  too few samples for statistics"]
    statistics = model.mismatch_statistics([value["offset_untrimmed_mv"] for value in good],
                                           [value["weights"] for value in good])
    drawn = model.trim_yield(model.drawn_testers(statistics, glue.YIELD_SAMPLES, glue.YIELD_SEED), limit)
    return [
        f"  offset at code 16: mean {statistics.offset_mean:+.3f} mV, sigma {statistics.offset_sigma:.3f} mV",
        f"  trim step over the samples: mean {statistics.step_mean:.4f} mV, sigma {statistics.step_sigma:.4f} mV",
        "  bit errors, sigma: " + ", ".join(f"bit {bit} {sigma * 1000:.1f} uV"
                                           for bit, sigma in enumerate(statistics.error_sigmas)),
        f"  {drawn.samples} samples drawn from these statistics (seed {glue.YIELD_SEED}): "
        f"yield {drawn.yield_pct:.1f} %, largest residual {drawn.residual_max:.3f} mV",
    ]


def comparison_lines(model_results, transistor_results):
    shared = [key for key in transistor_results
              if isinstance(transistor_results[key], dict) and isinstance(model_results.get(key), dict)]
    if not shared:
        return ["  no sample was read on both sides"]
    lines = ["  | Seed | Untrimmed, transistors | Untrimmed, model | Code, transistors | Code, model "
             "| Trimmed, transistors | Trimmed, model |",
             "  |---|---|---|---|---|---|---|"]
    for key in shared:
        one, other = transistor_results[key], model_results[key]
        lines.append(f"  | {key} | {one['offset_untrimmed_mv']:+.4f} mV | {other['offset_untrimmed_mv']:+.4f} mV "
                     f"| {one['trim_code']:.0f} | {other['trim_code']} | {one['offset_trimmed_mv']:.4f} mV "
                     f"| {other['offset_trimmed_mv']:.4f} mV |")
    alike = sum(transistor_results[key]["trim_code"] == model_results[key]["trim_code"] for key in shared)
    untrimmed = max(abs(transistor_results[key]["offset_untrimmed_mv"] - model_results[key]["offset_untrimmed_mv"])
                    for key in shared)
    trimmed = max(abs(transistor_results[key]["offset_trimmed_mv"] - model_results[key]["offset_trimmed_mv"])
                  for key in shared)
    return [f"  untrimmed offset: largest difference {untrimmed * 1000:.1f} uV",
            f"  trim code: alike in {alike} of {len(shared)}",
            f"  trimmed offset: largest difference {trimmed * 1000:.1f} uV", ""] + lines


def commit(output):
    def git(*arguments):
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise SystemExit(f"error: git {' '.join(arguments)} failed: {done.stderr.strip()}")
        return done.stdout

    name = git("rev-parse", "--short", "HEAD").strip()
    relative = output.resolve().relative_to(ROOT) if output.resolve().is_relative_to(ROOT) else None
    changed = [line for line in git("status", "--porcelain").splitlines() if line[3:] != str(relative)]
    return f"{name} with uncommitted changes" if changed else name


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("offset_folder", type=Path, help="sign-off's run folder of the offset bench")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--signoff-status", type=int, required=True, help="exit status of the sign-off run")
    parser.add_argument("--samples", type=int, default=MODEL_SAMPLES)
    parser.add_argument("--work", type=Path, default=ROOT / "build/yield/model")
    args = parser.parse_args(argv)

    row = offset_row()
    limit, count = row["max"], row["samples"]
    transistors = transistor_samples(args.offset_folder, count)
    try:
        model_figures, models = model_samples(args.work, args.offset_folder, args.samples)
        model_error = None
    except (glue.ModelError, OSError) as error:
        model_figures, models, model_error = {}, {}, str(error)

    lines = [
        f"Trim yield at tt (27 C, 3.3 V), the share of samples within {limit} mV after the production trim.",
        f"Generated by `make yield` (seine_drive/yield_report.py) at commit {commit(args.output)}. Do not edit.",
        "",
        f"Model, {args.samples} mismatch samples (seeds 1 to {args.samples}). Each is an operating point at code 16",
        "with the kit's mismatch sections. Its bit weights are its own bit currents times the nominal offset",
        "per amp, scaled by the nominal over its own input pair gm.",
    ]
    if model_error:
        lines.append(f"  the model did not run: {model_error}")
    else:
        lines.append(f"  nominal trim step {model_figures['trim_step_mv']:.4f} mV, "
                     f"bit-current model within {model_figures['trim_model_error_mv'] * 1000:.2f} uV at codes "
                     f"{', '.join(str(code) for code in glue.TRIM_CODES)}")
        lines += summary(models, limit) + statistics_lines(models, limit)

    lines += ["", f"Transistors: `signoff sim signoff/seine_drive.toml offset --corner tt`, {count} samples, "
                  f"exit status {args.signoff_status}"]
    lines += summary(transistors, limit)
    if not model_error:
        lines += ["", "The same seeds on both sides:"] + comparison_lines(models, transistors)

    text = "\n".join(lines) + "\n"
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    sys.stdout.write(text)

    # Samples above the limit are results. A run that could not be read is an error.
    unread = [value for value in list(transistors.values()) + list(models.values()) if not isinstance(value, dict)]
    return 1 if model_error or unread or args.signoff_status != 0 else 0


if __name__ == "__main__":
    sys.exit(main())
