"""Figures that the testbenches compute from the waveforms they write into their run folder."""

import os
import sys
from pathlib import Path

import numpy as np

from seine_drive import measure


def read_table(path, columns):
    """Read an ngspice wrdata file: pairs of (scale, value) columns, one pair for each vector."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise measure.MeasurementError(f"{path} is not a numeric table: {error}") from error
    if data.shape[1] != 2 * columns:
        raise measure.MeasurementError(f"{path} has {data.shape[1]} columns, {2 * columns} expected")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def thd(folder):
    time, (out,) = read_table(folder / "thd.dat", 1)
    fine_time, (fine,) = read_table(folder / "thd_fine.dat", 1)

    # last four periods, after two for the loop to settle
    figure = measure.thd(time, out, 100e3, start=20e-6)
    floor = measure.thd_floor(time, out, fine_time, fine, 100e3, start=20e-6)
    return {
        "thd_db": figure.thd_db,
        "hd2_dbc": figure.harmonics_dbc[0],
        "hd3_dbc": figure.harmonics_dbc[1],
        "thd_floor_db": floor,
        "thd_margin_db": figure.thd_db - floor,
    }


def settle(folder):
    time, (out,) = read_table(folder / "settle.dat", 1)

    # Each step is judged against the level the output holds at the end of its plateau,
    # so the offset does not count as a settling error.
    def plateau(end):
        keep = (time > end - 0.5e-6) & (time <= end)
        if keep.sum() < 2:
            raise measure.MeasurementError(f"no samples in the plateau before {end:g} s")
        return float(np.mean(out[keep]))

    high = plateau(10e-6)
    low = plateau(15e-6)
    if not 0.9 < high - low < 1.1:
        raise measure.MeasurementError(f"step of {high - low:.4g} V, 1 V expected")
    result = measure.worst_settle(time, out, rise=5e-6, fall=10e-6, low=low, high=high, band=1e-3)
    return {"settle_ns": result.worst * 1e9, "settle_rise_ns": result.rise * 1e9, "settle_fall_ns": result.fall * 1e9}


def nulling_fit(frequency, gate_p, gate_n, node, out):
    """Rz times the output-stage gm (gmp + gmn) from the small-signal voltages of both output
    gates, the Rz-Cc node and OUT, in closed loop.

    The Rz-Cc branch gives Rz Cc exactly, (gate_p - node) = jw Rz Cc (node - out). KCL at OUT,
    gmp gate_p + gmn gate_n + (G + jwC) out = jw Cc (node - out), fixes the conductances only
    relative to Cc, since every admittance at OUT can scale together without moving a voltage.
    So the fit solves for gmp / Cc, gmn / Cc, G / Cc and C / Cc, and Rz Cc times their sum is
    Rz (gmp + gmn). G and C take the load, the divider and the devices' own gds and junctions."""
    frequency, gate_p, gate_n, node, out = (np.asarray(array) for array in (frequency, gate_p, gate_n, node, out))
    shape = frequency.shape
    if frequency.ndim != 1 or frequency.size < 3 or any(array.shape != shape for array in (gate_p, gate_n, node, out)):
        raise measure.MeasurementError("nulling fit needs at least 3 frequencies and equal-length records")
    if not all(np.all(np.isfinite(array)) for array in (frequency, gate_p, gate_n, node, out)):
        raise measure.MeasurementError("nulling fit input is not finite")
    w = 2j * np.pi * frequency
    rz_cc = float(np.mean(((gate_p - node) / (w * (node - out))).real))

    columns = np.stack([gate_p, gate_n, out, w * out], axis=1)
    scale = np.abs(columns).max(axis=0)
    if not np.all(scale > 0):
        raise measure.MeasurementError("a nulling fit record is all zero")
    columns = columns / scale
    target = w * (node - out)
    matrix = np.concatenate([columns.real, columns.imag])
    vector = np.concatenate([target.real, target.imag])
    solution, *_ = np.linalg.lstsq(matrix, vector, rcond=None)
    residual = float(np.linalg.norm(matrix @ solution - vector) / np.linalg.norm(vector))
    solution = solution / scale
    return rz_cc * float(solution[0] + solution[1]), residual


def nulling(folder):
    figures = {}
    for step in range(1, 6):
        frequency, columns = read_table(folder / f"nulling_{step}", 8)
        gate_p, gate_n, node, out = (columns[2 * k] + 1j * columns[2 * k + 1] for k in range(4))

        # above 3 MHz the gates' own poles enter, which the fit does not model
        band = (frequency >= 1e4) & (frequency <= 3e6)
        product, residual = nulling_fit(frequency[band], gate_p[band], gate_n[band], node[band], out[band])
        if residual > 1e-3:
            raise measure.MeasurementError(f"nulling fit at output level {step * 0.5:.1f} V leaves {residual:.2%} unexplained")
        figures[f"rz_gm2_{step * 5:02d}"] = product
    figures["rz_gm2_min"] = min(figures.values())
    return figures


def read_printed(path):
    """Read 'name = value' lines that a deck printed into a file."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            continue
        try:
            values[name.strip()] = float(value.split()[0])
        except (ValueError, IndexError) as error:
            raise measure.MeasurementError(f"{path}: cannot read '{line.strip()}'") from error
    return values


def startup(folder):
    printed = read_printed(folder / "startup_op.txt")
    missing = {"ref_nominal", "ramp_end"} - printed.keys()
    if missing:
        raise measure.MeasurementError(f"startup_op.txt lacks {', '.join(sorted(missing))}")
    if not printed["ref_nominal"] > 0:
        raise measure.MeasurementError(f"nominal reference level {printed['ref_nominal']:g} V is not positive")
    time, (out, inp, reference) = read_table(folder / "startup.dat", 3)
    result = measure.startup_time(time, out, 2 * inp, printed["ramp_end"], 10e-3,
                                  reference, 0.8 * printed["ref_nominal"])
    if result is None:
        # no figure at all, so the row cannot pass
        print("note: the reference never reached 80 % of its nominal level", file=sys.stderr)
        return {}
    return {"startup_us": result * 1e6}


# the later release of the restart bench
LATE_RELEASE_S = 4e-6


def restart(folder):
    """The startup measurement, timed from the release of the held reference, for both releases,
    with the held state just before the first release."""
    printed = read_printed(folder / "startup_op.txt")
    figures = {"restart_us": value for value in startup(folder).values()}
    if not figures:
        return {}
    time, (out, inp, reference) = read_table(folder / "startup_late.dat", 3)
    late = measure.startup_time(time, out, 2 * inp, printed["ramp_end"] + LATE_RELEASE_S, 10e-3,
                                reference, 0.8 * printed["ref_nominal"])
    if late is None:
        raise measure.MeasurementError("the reference never reached 80 % of its nominal level after the later release")

    time, (out, inp, reference) = read_table(folder / "startup.dat", 3)
    held = (time > printed["ramp_end"] - 0.2e-6) & (time < printed["ramp_end"])
    if not held.any():
        raise measure.MeasurementError("no samples in the held state before the release")
    figures.update({
        "restart_late_us": late * 1e6,
        "restart_shift_us": late * 1e6 - figures["restart_us"],
        "held_reference": float(np.max(reference[held])) / printed["ref_nominal"],
        "held_out_error_mv": float(np.mean(out[held] - 2 * inp[held])) * 1e3,
    })
    return figures


def output_stage(folder):
    time, (out,) = read_table(folder / "output_stage.dat", 1)
    figure = measure.thd(time, out, 100e3, start=20e-6)
    return {"stage_peak_v": figure.fundamental, "stage_hd2_dbc": figure.harmonics_dbc[0],
            "stage_hd3_dbc": figure.harmonics_dbc[1], "stage_harmonic_dbc": max(figure.harmonics_dbc[:2]),
            "stage_thd_db": figure.thd_db}


COMMANDS = {"output_stage": output_stage, "startup": startup, "restart": restart, "thd": thd, "settle": settle, "nulling": nulling}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in COMMANDS:
        print(f"usage: python3 -m seine_drive.post {{{'|'.join(COMMANDS)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = COMMANDS[argv[0]](folder)
    except measure.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
