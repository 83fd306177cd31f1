"""THD, settling and start-up figures from transient waveforms."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


@dataclass
class Thd:
    thd_db: float
    fundamental: float
    harmonics_dbc: list
    periods: int


@dataclass
class Settle:
    worst: float
    edge: str
    rise: float
    fall: float


def _record(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1:
        raise MeasurementError(f"time must be a 1-D array, got shape {time.shape}")
    if time.size < 2:
        raise MeasurementError(f"record has {time.size} samples, at least 2 are needed")

    # A scalar stands for a constant trace. Any other shape must match time exactly,
    # because broadcasting would stretch a short array over the record.
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    for signal in signals:
        if signal.ndim and signal.shape != time.shape:
            raise MeasurementError(f"signal has shape {signal.shape}, time has {time.shape}")
    signals = [np.broadcast_to(signal, time.shape) for signal in signals]

    if not all(np.all(np.isfinite(array)) for array in (time, *signals)):
        raise MeasurementError("record contains a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase from sample to sample")
    return time, *signals


def _resample(time, signal, grid):
    # Cubic Hermite through the samples: linear interpolation on uneven transient
    # steps leaves a spurious spectrum well above the floor we want to resolve.
    slope = np.gradient(signal, time)
    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, time.size - 2)
    step = time[index + 1] - time[index]
    s = (grid - time[index]) / step
    return ((2 * s**3 - 3 * s**2 + 1) * signal[index]
            + (s**3 - 2 * s**2 + s) * step * slope[index]
            + (-2 * s**3 + 3 * s**2) * signal[index + 1]
            + (s**3 - s**2) * step * slope[index + 1])


def thd(time, signal, frequency, harmonics=9, start=None, points_per_period=256):
    time, signal = _record(time, signal)
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasurementError(f"frequency must be positive, got {frequency}")

    # last whole periods in the window
    begin = time[0] if start is None else max(float(start), time[0])
    periods = math.floor((time[-1] - begin) * frequency + 1e-6)
    if periods < 2:
        raise MeasurementError(f"window holds {(time[-1] - begin) * frequency:.3g} periods, at least 2 are needed")
    count = periods * points_per_period
    grid = time[-1] - periods / frequency + np.arange(count) / (points_per_period * frequency)

    # coherent bins, harmonic k sits in bin k * periods
    spectrum = np.abs(np.fft.rfft(_resample(time, signal, grid))) * 2 / count
    amplitudes = spectrum[periods * np.arange(1, harmonics + 1)]
    fundamental = amplitudes[0]
    if not fundamental > 1e-9 * np.sqrt(np.mean(signal**2)):
        raise MeasurementError(f"no fundamental at {frequency:g} Hz")

    with np.errstate(divide="ignore"):
        dbc = 20 * np.log10(amplitudes[1:] / fundamental)
        total = 20 * np.log10(np.sqrt(np.sum(amplitudes[1:] ** 2)) / fundamental)
    return Thd(float(total), float(fundamental), [float(value) for value in dbc], periods)


def _last_entry(time, error, band):
    """Time at which |error| last comes inside band, or None when the record ends outside."""
    outside = np.abs(error) > band
    if outside[-1]:
        return None
    if not outside.any():
        return time[0]
    i = np.flatnonzero(outside)[-1]
    edge = band if error[i] > band else -band
    return time[i] + (edge - error[i]) / (error[i + 1] - error[i]) * (time[i + 1] - time[i])


def settle_time(time, signal, step_time, final, band, end=None):
    time, signal = _record(time, signal)
    if time[-1] < step_time:
        raise MeasurementError(f"record ends at {time[-1]:g} s, before the step at {step_time:g} s")
    keep = (time >= step_time) & (time < (np.inf if end is None else end))
    if keep.sum() < 2:
        raise MeasurementError(f"fewer than 2 samples after the step at {step_time:g} s")
    entry = _last_entry(time[keep], signal[keep] - final, band)
    if entry is None:
        raise MeasurementError(f"signal does not settle within {final:g} +- {band:g} after the step at {step_time:g} s")
    return max(0.0, entry - step_time)


def worst_settle(time, signal, rise, fall, low, high, band):
    # each edge is judged only up to the other edge, when that comes later
    rising = settle_time(time, signal, rise, high, band, end=fall if fall > rise else None)
    falling = settle_time(time, signal, fall, low, band, end=rise if rise > fall else None)
    edge = "rise" if rising >= falling else "fall"
    return Settle(max(rising, falling), edge, rising, falling)


def startup_time(time, out, target, ramp_end, band, reference, reference_on):
    time, out, target, reference = _record(time, out, target, reference)

    # a dead current reference never passes
    if not np.any(reference >= reference_on):
        return None

    entry = _last_entry(time, out - target, band)
    if entry is None:
        raise MeasurementError(f"output is still outside +-{band:g} of its target at the end of the record")
    return max(0.0, entry - ramp_end)


def thd_floor(time, signal, fine_time, fine_signal, frequency, harmonics=9, start=None, points_per_period=256):
    """Harmonics of the difference between two runs of one circuit at different step sizes, in dB
    of the fundamental: what the simulation itself adds to a THD figure."""
    time, signal = _record(time, signal)
    fine_time, fine_signal = _record(fine_time, fine_signal)
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasurementError(f"frequency must be positive, got {frequency}")
    end = min(time[-1], fine_time[-1])
    begin = max(time[0], fine_time[0]) if start is None else max(float(start), time[0], fine_time[0])
    periods = math.floor((end - begin) * frequency + 1e-6)
    if periods < 2:
        raise MeasurementError(f"the two runs share {(end - begin) * frequency:.3g} periods, at least 2 are needed")
    count = periods * points_per_period
    grid = end - periods / frequency + np.arange(count) / (points_per_period * frequency)

    coarse = np.fft.rfft(_resample(time, signal, grid))
    difference = np.fft.rfft(_resample(fine_time, fine_signal, grid)) - coarse
    bins = periods * np.arange(2, harmonics + 1)
    fundamental = abs(coarse[periods])
    if not fundamental > 0:
        raise MeasurementError(f"no fundamental at {frequency:g} Hz")
    residue = np.sqrt(np.sum(np.abs(difference[bins]) ** 2))
    return float(20 * np.log10(max(residue, 1e-300) / fundamental))


def read_raw(path, plot=None):
    """Every vector of an ngspice ASCII raw file that holds one real plot, as arrays over its
    points, keyed by the lower-case name as written (v(out), i(@...), time)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name} is missing")
    text = path.read_text(errors="replace")
    if text.count("Plotname:") != 1:
        raise MeasurementError(f"{path.name} holds {text.count('Plotname:')} plots, one is read")
    parts = re.split(r"(?m)^Variables:[ \t]*$", text, maxsplit=1)
    if len(parts) != 2:
        raise MeasurementError(f"{path.name} has no variable list")
    header, body = parts
    fields = dict(line.partition(":")[::2] for line in header.splitlines() if ":" in line)
    fields = {key.strip(): value.strip() for key, value in fields.items()}
    if plot is not None and fields.get("Plotname") != plot:
        raise MeasurementError(f"{path.name} holds the plot '{fields.get('Plotname')}', '{plot}' expected")
    if "complex" in fields.get("Flags", ""):
        raise MeasurementError(f"{path.name} holds complex data, real expected")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{path.name} has no readable size: {error}") from error

    parts = re.split(r"(?m)^Values:[ \t]*$", body, maxsplit=1)
    listing, values = parts if len(parts) == 2 else (body, "")
    lines = [line for line in listing.splitlines() if line.strip()]
    if len(parts) != 2 or len(lines) != count:
        raise MeasurementError(f"{path.name}: {len(lines)} variables listed, {count} expected")
    names = []
    for index, line in enumerate(lines):
        # ngspice separates the fields by tabs, and a noise vector's name can hold spaces
        parts = [part.strip() for part in line.strip().split("\t")] if "\t" in line.strip() else line.split()
        if len(parts) < 2 or parts[0] != str(index):
            raise MeasurementError(f"{path.name}: unreadable variable line '{line.strip()}'")
        names.append(parts[1].lower())

    words = values.split()
    if points < 1 or len(words) != points * (count + 1):
        raise MeasurementError(f"{path.name}: {len(words)} values, {points * (count + 1)} expected")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise MeasurementError(f"{path.name}: a value is garbled: {error}") from error
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasurementError(f"{path.name}: the points are out of order")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path.name} holds a value that is not finite")
    return {name: table[:, index + 1] for index, name in enumerate(names)}
