import math

import numpy as np
import pytest

from seine_drive import measure
from seine_drive.measure import MeasurementError, settle_time, startup_time, thd, worst_settle

FREQUENCY = 100e3


def transient_grid(stop, average_step, seed=7):
    # uneven steps, as ngspice returns them
    rng = np.random.default_rng(seed)
    steps = average_step * rng.uniform(0.3, 1.7, int(stop / average_step))
    return np.concatenate([[0.0], np.cumsum(steps)])


def first_order(time, start, initial, final, tau):
    after = np.clip(time - start, 0.0, None)
    return final + (initial - final) * np.exp(-after / tau)


# THD

def test_thd_known_harmonics():
    time = transient_grid(60e-6, 50e-9)
    phase = 2 * math.pi * FREQUENCY * time
    hd2, hd3 = 10 ** (-66 / 20), 10 ** (-72 / 20)
    signal = 1.65 + np.sin(phase) + hd2 * np.sin(2 * phase + 0.4) + hd3 * np.sin(3 * phase - 1.1)

    result = thd(time, signal, FREQUENCY, start=10e-6)

    assert result.thd_db == pytest.approx(10 * math.log10(hd2**2 + hd3**2), abs=0.01)
    assert result.harmonics_dbc[0] == pytest.approx(-66, abs=0.01)
    assert result.harmonics_dbc[1] == pytest.approx(-72, abs=0.01)
    assert result.fundamental == pytest.approx(1.0, rel=1e-4)
    assert result.periods >= 4


def test_thd_pure_sine_floor():
    time = transient_grid(60e-6, 50e-9)
    signal = 1.65 + np.sin(2 * math.pi * FREQUENCY * time)
    assert thd(time, signal, FREQUENCY, start=10e-6).thd_db < -100


# Settling

def test_settle_first_order():
    time = np.arange(0, 3e-6, 1e-9)
    signal = first_order(time, 0.5e-6, 0.5, 1.5, 100e-9)
    result = settle_time(time, signal, 0.5e-6, 1.5, 1e-3)
    assert result == pytest.approx(100e-9 * math.log(1000), abs=3e-9)


@pytest.mark.parametrize("rise_first", [True, False], ids=["rise_first", "fall_first"])
@pytest.mark.parametrize("tau_rise, tau_fall, edge", [(100e-9, 60e-9, "rise"), (60e-9, 100e-9, "fall")])
def test_worst_settle(rise_first, tau_rise, tau_fall, edge):
    time = np.arange(0, 8e-6, 1e-9)
    low, high, band = 0.5, 1.5, 1e-3
    if rise_first:
        rise, fall = 1e-6, 4e-6
        signal = np.where(time < fall, first_order(time, rise, low, high, tau_rise),
                          first_order(time, fall, high, low, tau_fall))
    else:
        fall, rise = 1e-6, 4e-6
        signal = np.where(time < rise, first_order(time, fall, high, low, tau_fall),
                          first_order(time, rise, low, high, tau_rise))

    result = worst_settle(time, signal, rise, fall, low, high, band)

    assert result.rise == pytest.approx(tau_rise * math.log(1000), abs=3e-9)
    assert result.fall == pytest.approx(tau_fall * math.log(1000), abs=3e-9)
    assert result.edge == edge
    assert result.worst == max(result.rise, result.fall)


def test_settle_never_in_band():
    time = np.arange(0, 3e-6, 1e-9)
    signal = first_order(time, 0.5e-6, 0.5, 1.505, 100e-9)
    with pytest.raises(MeasurementError):
        settle_time(time, signal, 0.5e-6, 1.5, 1e-3)


# Start-up

def startup_record():
    time = np.linspace(0, 50e-6, 5001)
    out = np.where(time < 3e-6, 0.0, first_order(time, 3e-6, 0.0, 1.5, 1e-6))
    reference = np.clip(time / 2e-6, 0, 1) * 10e-6
    return time, out, reference


@pytest.mark.parametrize("ramp_end, expected", [(2e-6, 3e-6 + 1e-6 * math.log(150) - 2e-6), (20e-6, 0.0)])
def test_startup(ramp_end, expected):
    time, out, reference = startup_record()
    result = startup_time(time, out, 1.5, ramp_end, 10e-3, reference, 5e-6)
    assert result == pytest.approx(expected, abs=20e-9)


def test_startup_dead_reference():
    time, out, reference = startup_record()
    assert startup_time(time, out, 1.5, 2e-6, 10e-3, 0.1 * reference, 5e-6) is None


# Bad input

def bad_records():
    time = np.linspace(0, 40e-6, 4001)
    signal = np.sin(2 * math.pi * FREQUENCY * time)
    holed = signal.copy()
    holed[1234] = np.nan
    stalled = time.copy()
    stalled[100] = stalled[99]
    return {
        "empty": (np.array([]), np.array([])),
        "nan": (time, holed),
        "non_increasing": (stalled, signal),
        "mismatched": (time, signal[:-1]),
    }


CALLS = {
    "thd": lambda time, signal: thd(time, signal, FREQUENCY),
    "settle": lambda time, signal: settle_time(time, signal, 0.0, 0.0, 2.0),
    "startup": lambda time, signal: startup_time(time, signal, 0.0, 0.0, 2.0, 1.0, 0.5),
}


@pytest.mark.parametrize("call", CALLS)
@pytest.mark.parametrize("case", bad_records())
def test_bad_record(call, case):
    with pytest.raises(MeasurementError):
        CALLS[call](*bad_records()[case])


@pytest.mark.parametrize(
    "frequency, stop",
    [(0.0, 40e-6), (math.inf, 40e-6), (FREQUENCY, 19e-6)],
    ids=["zero_frequency", "infinite_frequency", "short_record"],
)
def test_thd_bad_window(frequency, stop):
    time = np.linspace(0, stop, 2001)
    with pytest.raises(MeasurementError):
        thd(time, np.sin(2 * math.pi * FREQUENCY * time), frequency)


def test_raw_reader_keeps_names_with_spaces_and_refuses_disorder(tmp_path):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real", "No. Variables: 2",
             "No. Points: 2", "Variables:", "\t0\tfrequency\tfrequency", "\t1\tonoise_r1 thermal noise\tnoise",
             "Values:", " 0\t1.0e3", "\t4.0e-18", " 1\t1.0e4", "\t5.0e-18"]
    path = tmp_path / "noise.raw"
    path.write_text("\n".join(lines) + "\n")
    vectors = measure.read_raw(path, "Noise Spectral Density Curves")
    assert list(vectors) == ["frequency", "onoise_r1 thermal noise"]
    assert vectors["onoise_r1 thermal noise"].tolist() == [4.0e-18, 5.0e-18]

    with pytest.raises(measure.MeasurementError):
        measure.read_raw(path, "Operating Point")
    path.write_text("\n".join(lines).replace(" 1\t1.0e4", " 0\t1.0e4") + "\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_raw(path)
