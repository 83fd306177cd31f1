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


# output levels of the nulling bench in tenths of a volt, and those where Rz is read
NULLING_LEVELS = range(5, 26)
RZ_LEVELS = (5, 15, 25)


def nulling_output_levels(folder):
    """OUT's DC level at each input of the sweep, which must be twice the input."""
    inputs, (outputs,) = read_table(folder / "nulling_levels", 1)
    if inputs.size != len(NULLING_LEVELS):
        raise measure.MeasurementError(f"nulling_levels has {inputs.size} points, {len(NULLING_LEVELS)} expected")
    for tenths, source, level in zip(NULLING_LEVELS, inputs, outputs):
        if abs(source - tenths / 20) > 1e-6:
            raise measure.MeasurementError(f"nulling_levels has an input of {source:g} V where {tenths / 20:g} V belongs")
        # a loop that lets OUT go leaves the stage at another operating point
        if not abs(level - tenths / 10) < 0.05:
            raise measure.MeasurementError(f"OUT sits at {level:.4g} V instead of {tenths / 10:.1f} V")


def nulling_resistance(folder):
    values = []
    for tenths in RZ_LEVELS:
        _, (rz,) = read_table(folder / f"nulling_rz_{tenths:02d}", 1)
        if rz.size != 1 or not np.isfinite(rz[0]):
            raise measure.MeasurementError(f"nulling_rz_{tenths:02d} holds no single finite Rz")
        values.append(float(rz[0]))
    return values


def nulling_gm2(path):
    """gm2 and the quadrature share of the current into the short at one output level."""
    _, columns = read_table(path, 10)
    gate, gate_n, node, drive, short = (columns[2 * k] + 1j * columns[2 * k + 1] for k in range(5))
    if gate.size != 1 or not all(np.isfinite(value[0]) for value in (gate, gate_n, node, drive, short)):
        raise measure.MeasurementError(f"{path.name} holds no single finite AC point")
    gate, gate_n, drive, short = gate[0], gate_n[0], drive[0], short[0]
    if not abs(drive) < 1e-3 * abs(gate):
        raise measure.MeasurementError(f"{path.name}: DRIVE moves by {abs(drive / gate):.3g} of gp, so it is not held")

    # gp rising takes current out of DRIVE, into the short
    admittance = short / gate
    gm2 = -admittance.real
    quadrature = abs(admittance.imag / admittance.real)
    if not quadrature < 1e-2:
        raise measure.MeasurementError(f"{path.name}: the current into the short is {quadrature:.3g} out of phase with gp")
    return gm2, quadrature, abs(gate_n / gate)


def nulling(folder):
    """Rz from the extraction times gm2 at each level, the smallest Rz of three levels for all."""
    nulling_output_levels(folder)
    resistors = nulling_resistance(folder)
    rz = min(resistors)

    rows = []
    for tenths in NULLING_LEVELS:
        gm2, quadrature, follow = nulling_gm2(folder / f"nulling_{tenths:02d}")
        rows.append((tenths / 10, gm2, rz * gm2, quadrature, follow))
    table = ["out_v  gm2_ms  rz_gm2  quadrature  gn_over_gp"]
    table += [f"{level:.1f}  {gm2 * 1e3:.4f}  {product:.4f}  {quadrature:.2e}  {follow:.4f}"
              for level, gm2, product, quadrature, follow in rows]
    (folder / "nulling_table.txt").write_text("\n".join(table) + "\n")

    level, gm2, product, _, _ = min(rows, key=lambda row: row[2])
    return {
        "rz_gm2_min": product,
        "rz_gm2_min_out_v": level,
        "gm2_min_ms": gm2 * 1e3,
        "rz_ohm": rz,
        "rz_spread_ohm": max(resistors) - rz,
        "quadrature_share": max(row[3] for row in rows),
    }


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
    with the held state just before the first release. The row takes the slower release."""
    printed = read_printed(folder / "startup_op.txt")
    figures = {"restart_first_us": value for value in startup(folder).values()}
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
        "restart_us": max(figures["restart_first_us"], late * 1e6),
        "restart_late_us": late * 1e6,
        "restart_shift_us": late * 1e6 - figures["restart_first_us"],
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
