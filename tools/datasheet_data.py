#!/usr/bin/env python3
"""Run the benches behind the datasheet's figures and write doc/results/datasheet_data.txt (generated)."""

import argparse
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import spice_corner  # noqa: E402

CONFIG = "signoff/seine_drive.toml"
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot"]
OUTPUT = ROOT / "doc/results/datasheet_data.txt"
LOGS = ROOT / "build/datasheet"

# sign-off benches whose run folders the plots read
SIGNOFF_RUNS = [
    ("loop", ",".join(CORNERS), 2),
    ("thd", "tt", 1),
    ("settle", "tt", 1),
    ("trim", "tt", 1),
    ("offset", "tt", 2),
]
OFFSET_RUNS = ROOT / "build/signoff/seine_drive.sim.offset/spec/offset"
OFFSET_NAMES = ["offset_untrimmed_mv", "offset_trimmed_mv", "offset_trimmed_cold_mv", "offset_trimmed_hot_mv"]
OFFSET_LIMIT_MV = 0.6
OFFSET_SAMPLES = 30

PSRR_POINTS = [("100 Hz", "psrr_100hz_db"), ("1 kHz", "psrr_1khz_db"), ("10 kHz", "psrr_10khz_db"),
               ("100 kHz", "psrr_100khz_db"), ("1 MHz", "psrr_1mhz_db"), ("10 MHz", "psrr_10mhz_db")]
SUPPLIES = [("3.0 V", "30"), ("3.3 V", "33"), ("3.6 V", "36")]


class Step:
    """One command, its exit status and what it printed."""

    def __init__(self, command, log):
        self.command = command
        LOGS.mkdir(parents=True, exist_ok=True)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        self.status = done.returncode
        self.stdout = done.stdout
        self.stderr = done.stderr
        (LOGS / log).write_text(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}\nexit {done.returncode}\n")
        self.log = LOGS / log

    @property
    def failed(self):
        return self.status != 0

    def figures(self):
        values = {}
        for line in self.stdout.splitlines():
            match = spice_corner.FIGURE.match(line)
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
        return values

    def reason(self):
        lines = [line.strip() for line in (self.stderr + self.stdout).splitlines() if line.strip()]
        tail = "; ".join(lines[-3:]) if lines else "no output"
        return f"exit {self.status}, see {self.log.relative_to(ROOT)}: {tail}"


def quoted(command):
    return " ".join(command)


def table(header, rows):
    widths = [max(len(str(row[k])) for row in [header] + rows) for k in range(len(header))]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in [header] + rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return lines


def cell(figures, name, form):
    if figures is None:
        return "failed"
    if name not in figures:
        return "missing"
    return format(figures[name], form)


# block benches, one run a corner

def block_runs(deck, problems):
    results = {}
    commands = []
    for corner in CORNERS:
        command = [sys.executable, "tools/spice_corner.py", f"benches/blocks/{deck}.sp", "--corner", corner]
        commands.append(command)
        step = Step(command, f"{deck}_{corner}.log")
        if step.failed:
            problems.append(f"{deck} at {corner}: {step.reason()}")
            results[corner] = None
        else:
            results[corner] = step.figures()
    return results, commands


def block_header(title, deck, results, problems, about):
    lines = [f"## {title}", "",
             f"command: python3 tools/spice_corner.py benches/blocks/{deck}.sp --corner CORNER, "
             f"for CORNER in {' '.join(CORNERS)}", about]
    failed = [corner for corner, figures in results.items() if figures is None]
    lines.append(f"status: failed at {', '.join(failed)}" if failed else "status: ran at every corner")
    lines += [f"  {line}" for line in problems if line.startswith(f"{deck} ")]
    return lines + [""]


def psrr_section(problems):
    results, _ = block_runs("psrr_sweep", problems)
    lines = block_header("PSRR against frequency", "psrr_sweep", results, problems,
                         "Input-referred, code 16, 0.75 V input (1.5 V out), rated load, corner supply, schematic core.")
    rows = [[label] + [cell(results[corner], name, ".1f") for corner in CORNERS] for label, name in PSRR_POINTS]
    lines += table(["frequency"] + [f"{corner} (dB)" for corner in CORNERS], rows)
    return lines + [""]


def iq_section(problems):
    results, _ = block_runs("iq_supply", problems)
    lines = block_header("Quiescent current over corners and supply", "iq_supply", results, problems,
                         "Whole buffer, divider included, code 16, 1.5 V out, rated load to 1.5 V, schematic core. "
                         "Each corner sets process and temperature, the bench sets the supply.")
    rows = [[corner] + [cell(results[corner], f"iq_ua_{key}", ".1f") for _, key in SUPPLIES] for corner in CORNERS]
    lines += table(["corner"] + [f"{label} (uA)" for label, _ in SUPPLIES], rows)

    # out level at each point, so a run on the wrong operating point shows
    levels = []
    for corner in CORNERS:
        figures = results[corner]
        if figures is not None:
            levels += [figures.get(f"out_v_{key}") for _, key in SUPPLIES]
    if levels and all(level is not None for level in levels):
        lines += ["", f"output level over these runs: {min(levels):.4f} to {max(levels):.4f} V"]
    return lines + [""]


def class_ab_section(problems):
    results, _ = block_runs("class_ab", problems)
    lines = block_header("Smallest current of the idle output device", "class_ab", results, problems,
                         "Code 16, rated load to 1.5 V, corner supply, schematic core. At 0.5 V out the NMOS sinks "
                         "and the PMOS current is the minimum, at 2.5 V out the reverse.")
    rows = []
    for corner in CORNERS:
        figures = results[corner]
        rows.append([corner, cell(figures, "pmos_low_ua", ".1f"), cell(figures, "nmos_high_ua", ".1f"),
                     cell(figures, "pmos_mid_ua", ".1f"), cell(figures, "nmos_mid_ua", ".1f"),
                     cell(figures, "nmos_low_ua", ".1f"), cell(figures, "pmos_high_ua", ".1f")])
    lines += table(["corner", "PMOS at 0.5 V (uA)", "NMOS at 2.5 V (uA)", "PMOS at 1.5 V (uA)", "NMOS at 1.5 V (uA)",
                    "NMOS at 0.5 V (uA)", "PMOS at 2.5 V (uA)"], rows)
    smallest = [(figures[name], corner, device) for corner, figures in results.items() if figures
                for name, device in (("pmos_low_ua", "PMOS at 0.5 V"), ("nmos_high_ua", "NMOS at 2.5 V"))
                if name in figures]
    if smallest and all(results.values()):
        value, corner, device = min(smallest)
        lines += ["", f"smallest: {value:.1f} uA, {device} out, {corner}"]
    return lines + [""]


# sign-off benches

def signoff_section(problems):
    lines = ["## Sign-off benches at the corners the plots use", "",
             "Extracted core, schematic bias, input, trim and divider. Their run folders are "
             "build/signoff/seine_drive.sim.BENCH/spec/BENCH/.", ""]
    steps = {}
    for bench, corners, cores in SIGNOFF_RUNS:
        command = ["signoff", "sim", CONFIG, bench, "--corner", corners, "-j", str(cores)]
        step = Step(command, f"signoff_{bench}.log")
        steps[bench] = step
        lines.append(f"command: {quoted(command)}")
        if step.failed:
            problems.append(f"signoff {bench}: {step.reason()}")
            lines.append(f"status: failed, {step.reason()}")
        else:
            lines.append("status: ran")
        lines += [f"  {line.strip()}" for line in step.stdout.splitlines()
                  if line.startswith(f"{bench} ") or line.startswith("row ")]
        lines.append("")
    return lines, steps


def read_sample(log):
    """The four offset figures of one sample, and the signed offset at its production code."""
    values = {}
    measured = {}
    for line in log.read_text().splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in OFFSET_NAMES + ["trim_code"]:
            values[name.strip()] = float(value.split()[0])
        match = re.match(r"^code\s+(\d+):\s*([+-]?[\d.]+) mV", line)
        if match:
            measured[int(match.group(1))] = float(match.group(2))
    missing = [name for name in OFFSET_NAMES + ["trim_code"] if name not in values]
    if missing:
        raise ValueError(f"{log} lacks {', '.join(missing)}")
    code = int(values["trim_code"])
    if code not in measured or abs(abs(measured[code]) - values["offset_trimmed_mv"]) > 1e-3:
        raise ValueError(f"{log}: no measurement at code {code} that matches offset_trimmed_mv")
    values["offset_trimmed_signed_mv"] = measured[code]
    return values


def offset_samples():
    folders = sorted(OFFSET_RUNS.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(folders) != OFFSET_SAMPLES:
        raise ValueError(f"{len(folders)} sample folders in {OFFSET_RUNS}, {OFFSET_SAMPLES} expected")
    return [read_sample(folder / "command.log") for folder in folders]


def offset_section(step, problems):
    lines = ["## Offset over the 30 mismatch samples", "",
             f"command: {quoted(step.command)}",
             "Per-sample figures from build/signoff/seine_drive.sim.offset/spec/offset/tt_sample_*/command.log. "
             "Extracted core, trimmed at 27 C and 3.3 V, read again at -40 and 105 C at the production code. "
             "Sigma is the sample standard deviation (n - 1)."]
    if step.failed:
        lines.append("status: the sign-off run failed, see above")
    try:
        samples = offset_samples()
    except (OSError, ValueError) as error:
        problems.append(f"offset samples: {error}")
        return lines + [f"status: samples unread, {error}", ""]
    lines.append(f"status: {len(samples)} samples read")

    def summary(label, values, counted=True):
        above = sum(abs(value) > OFFSET_LIMIT_MV for value in values)
        return [label, f"{statistics.mean(values):+.3f}", f"{statistics.stdev(values):.3f}",
                f"{min(values):+.3f}", f"{max(values):+.3f}", f"{max(abs(value) for value in values):.3f}",
                str(above) if counted else "-"]

    rows = [
        summary("untrimmed, code 16, 27 C", [sample["offset_untrimmed_mv"] for sample in samples], counted=False),
        summary("trimmed, 27 C", [sample["offset_trimmed_signed_mv"] for sample in samples]),
        summary("trimmed, -40 C", [sample["offset_trimmed_cold_mv"] for sample in samples]),
        summary("trimmed, 105 C", [sample["offset_trimmed_hot_mv"] for sample in samples]),
    ]
    lines += [""] + table(["offset", "mean (mV)", "sigma (mV)", "min (mV)", "max (mV)", "largest |.| (mV)",
                           f"above {OFFSET_LIMIT_MV} mV"], rows)
    codes = [int(sample["trim_code"]) for sample in samples]
    lines += ["", f"production codes: {min(codes)} to {max(codes)}"]
    return lines + [""]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown (git rev-parse failed)"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all"], cwd=ROOT,
                             capture_output=True, text=True).stdout.splitlines()
    generated = {str(OUTPUT.relative_to(ROOT))}
    changed = [line[3:] for line in changed if line[3:] not in generated and not line[3:].endswith(".png")]
    text = head.stdout.strip()
    return f"{text} with uncommitted changes in {', '.join(changed)}" if changed else text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    problems = []
    lines = ["# Datasheet data of seine-drive",
             f"# Generated by tools/datasheet_data.py, run as `make datasheet-data`, at commit {commit()}.",
             "# Do not edit. The plots in doc/ are drawn from the same run folders by tools/plots.py.", ""]

    signoff_lines, steps = signoff_section(problems)
    sections = [psrr_section(problems), iq_section(problems), class_ab_section(problems),
                offset_section(steps["offset"], problems), signoff_lines]

    lines.append("failures: none" if not problems else f"failures: {len(problems)}")
    lines += [f"  {problem}" for problem in problems]
    lines.append("")
    for section in sections:
        lines += section
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    OUTPUT.write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    for problem in problems:
        print(f"datasheet_data: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
