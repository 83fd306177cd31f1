import numpy as np
import pytest

from seine_drive import measure, post
from seine_drive.offset_bench import figures
from seine_drive.trim import TrimResult


def test_thd_floor_sees_the_difference_only():
    time = np.linspace(0, 60e-6, 6001)
    fine_time = np.linspace(0, 60e-6, 12001)
    wave = lambda t: np.sin(2 * np.pi * 1e5 * t) + 1e-3 * np.sin(4 * np.pi * 1e5 * t)

    # the same distorted wave twice has no floor of its own
    assert measure.thd_floor(time, wave(time), fine_time, wave(fine_time), 1e5) < -120

    # a second harmonic of 1e-5 that only one run has is a floor of -100 dB
    drift = wave(fine_time) + 1e-5 * np.sin(4 * np.pi * 1e5 * fine_time)
    assert measure.thd_floor(time, wave(time), fine_time, drift, 1e5) == pytest.approx(-100, abs=0.1)


def test_read_table(tmp_path):
    path = tmp_path / "two.dat"
    path.write_text("0 1 0 2\n1 3 1 4\n")
    scale, (first, second) = post.read_table(path, 2)
    assert list(first) == [1, 3] and list(second) == [2, 4] and list(scale) == [0, 1]
    with pytest.raises(measure.MeasurementError):
        post.read_table(path, 3)
    with pytest.raises(measure.MeasurementError):
        post.read_table(tmp_path / "missing.dat", 1)
    path.write_text("0 1 0 x\n")
    with pytest.raises(measure.MeasurementError):
        post.read_table(path, 2)


def test_read_printed(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("ref_nominal = 1.98e-01\nramp_end = 2e-06\n")
    assert post.read_printed(path) == {"ref_nominal": 0.198, "ramp_end": 2e-6}
    path.write_text("ref_nominal = nothing\n")
    with pytest.raises(measure.MeasurementError):
        post.read_printed(path)


def test_startup_prints_nothing_for_a_dead_reference(tmp_path):
    (tmp_path / "startup_op.txt").write_text("ref_nominal = 0.2\nramp_end = 2e-06\n")
    time = np.linspace(0, 42e-6, 421)
    out = np.where(time > 5e-6, 2.0, 0.0)
    rows = "\n".join(f"{t} {o} {t} 1.0 {t} {r}" for t, o, r in zip(time, out, np.full_like(time, 0.15)))
    (tmp_path / "startup.dat").write_text(rows + "\n")
    assert post.startup(tmp_path) == {}

    rows = "\n".join(f"{t} {o} {t} 1.0 {t} 0.2" for t, o in zip(time, out))
    (tmp_path / "startup.dat").write_text(rows + "\n")
    assert post.startup(tmp_path)["startup_us"] == pytest.approx(3.0, abs=0.11)


def test_trimmed_offset_is_a_magnitude():
    # a sample that the trim leaves at -2 mV must not pass a 0.6 mV max
    result = TrimResult(code=0, offset_mv=-2.0, untrimmed_mv=-9.5, at_limit=True)
    printed = figures(result)
    assert printed["offset_trimmed_mv"] == 2.0
    assert printed["offset_untrimmed_mv"] == -9.5


LEVELS = [tenths / 10 for tenths in range(5, 26)]


def write_nulling(folder, gm2, resistors=(345.0, 345.0, 345.0), held=1e-6, outputs=None, cc=1.5e-12):
    """Run files of the nulling bench for a stage of gm2[k] at LEVELS[k], with DRIVE moving by held of gp."""
    outputs = LEVELS if outputs is None else outputs
    np.savetxt(folder / "nulling_levels", np.stack([np.array(LEVELS) / 2, outputs], axis=1))
    for tenths, rz in zip((5, 15, 25), resistors):
        np.savetxt(folder / f"nulling_rz_{tenths:02d}", [[1.0, rz]])
    for level, gm in zip(LEVELS, gm2):
        gate = -4000 + 2000j
        short = -gm * gate + 2j * np.pi * 1e3 * cc * gate
        columns = []
        for value in (gate, 0.8 * gate, gate, held * gate, short):
            columns += [1e3, value.real, 1e3, value.imag]
        np.savetxt(folder / f"nulling_{round(level * 10):02d}", [columns])


RISING = [5e-3 + 1e-4 * k for k in range(21)]


@pytest.mark.parametrize("gm2, level", [(RISING, 0.5), (RISING[::-1], 2.5)])
def test_nulling_takes_the_smallest_level(tmp_path, gm2, level):
    write_nulling(tmp_path, gm2)
    figures = post.nulling(tmp_path)
    assert figures["gm2_min_ms"] == pytest.approx(5.0, rel=1e-6)
    assert figures["rz_gm2_min"] == pytest.approx(345 * 5e-3, rel=1e-6)
    assert figures["rz_gm2_min_out_v"] == level
    assert figures["quadrature_share"] == pytest.approx(2 * np.pi * 1e3 * 1.5e-12 / 5e-3, rel=1e-6)


@pytest.mark.parametrize("resistors", [(300.0, 350.0, 400.0), (400.0, 350.0, 300.0)])
def test_nulling_takes_the_smallest_rz(tmp_path, resistors):
    write_nulling(tmp_path, RISING, resistors)
    figures = post.nulling(tmp_path)
    assert figures["rz_ohm"] == 300.0
    assert figures["rz_spread_ohm"] == 100.0
    assert figures["rz_gm2_min"] == pytest.approx(1.5, rel=1e-6)


def test_nulling_reads_a_gate_of_the_wrong_sign_as_negative(tmp_path):
    write_nulling(tmp_path, [-gm for gm in RISING])
    assert post.nulling(tmp_path)["rz_gm2_min"] < 0


def test_nulling_needs_every_level(tmp_path):
    write_nulling(tmp_path, RISING)
    (tmp_path / "nulling_13").unlink()
    with pytest.raises(measure.MeasurementError):
        post.nulling(tmp_path)


@pytest.mark.parametrize("name", ["nulling_07", "nulling_rz_15", "nulling_levels"])
def test_nulling_rejects_a_garbled_file(tmp_path, name):
    write_nulling(tmp_path, RISING)
    (tmp_path / name).write_text("1e3 nan-ish 1e3\n")
    with pytest.raises(measure.MeasurementError):
        post.nulling(tmp_path)


def test_nulling_rejects_a_missing_rz(tmp_path):
    write_nulling(tmp_path, RISING)
    (tmp_path / "nulling_rz_25").unlink()
    with pytest.raises(measure.MeasurementError):
        post.nulling(tmp_path)


def test_nulling_rejects_a_drive_that_is_not_held(tmp_path):
    write_nulling(tmp_path, RISING, held=0.05)
    with pytest.raises(measure.MeasurementError):
        post.nulling(tmp_path)


def test_nulling_rejects_a_short_current_out_of_phase(tmp_path):
    # 10 nF of Miller capacitance carries 1.3 % of the current at 1 kHz
    write_nulling(tmp_path, RISING, cc=1e-8)
    with pytest.raises(measure.MeasurementError):
        post.nulling(tmp_path)


def test_nulling_rejects_an_output_off_its_level(tmp_path):
    outputs = list(LEVELS)
    outputs[20] = 2.9
    write_nulling(tmp_path, RISING, outputs=outputs)
    with pytest.raises(measure.MeasurementError):
        post.nulling(tmp_path)


def test_nulling_rejects_a_non_finite_point(tmp_path):
    write_nulling(tmp_path, RISING)
    (tmp_path / "nulling_09").write_text(" ".join(["1e3", "nan"] * 10) + "\n")
    with pytest.raises(measure.MeasurementError):
        post.nulling(tmp_path)


def write_pairs(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.stack(columns, axis=1))


@pytest.mark.parametrize("rise_tau, fall_tau", [(40e-9, 60e-9), (60e-9, 40e-9)])
def test_settle_bench_edges(tmp_path, rise_tau, fall_tau):
    time = np.linspace(0, 15e-6, 30001)
    out = np.full_like(time, 1.002)
    up = (time >= 5e-6) & (time < 10e-6)
    down = time >= 10e-6
    out[up] = 2.002 - np.exp(-(time[up] - 5e-6) / rise_tau)
    out[down] = 1.002 + np.exp(-(time[down] - 10e-6) / fall_tau)
    write_pairs(tmp_path / "settle.dat", time, out)

    figures = post.settle(tmp_path)
    assert figures["settle_rise_ns"] == pytest.approx(rise_tau * np.log(1000) * 1e9, abs=1)
    assert figures["settle_fall_ns"] == pytest.approx(fall_tau * np.log(1000) * 1e9, abs=1)
    assert figures["settle_ns"] == pytest.approx(60e-9 * np.log(1000) * 1e9, abs=1)


def test_thd_bench_figure_and_floor(tmp_path):
    wave = lambda t: 1.5 + np.sin(2 * np.pi * 1e5 * t) + 1e-4 * np.sin(4 * np.pi * 1e5 * t)
    time = np.linspace(0, 60e-6, 12001)
    fine_time = np.linspace(0, 60e-6, 24001)
    write_pairs(tmp_path / "thd.dat", time, wave(time))
    write_pairs(tmp_path / "thd_fine.dat", fine_time, wave(fine_time) + 1e-7 * np.sin(6 * np.pi * 1e5 * fine_time))

    figures = post.thd(tmp_path)
    assert figures["thd_db"] == pytest.approx(-80, abs=0.05)
    assert figures["thd_floor_db"] == pytest.approx(-140, abs=0.5)
    assert figures["thd_margin_db"] == pytest.approx(60, abs=0.5)


@pytest.mark.parametrize("frequency", [0.0, float("nan"), -1e5])
def test_thd_floor_rejects_a_bad_frequency(frequency):
    time = np.linspace(0, 60e-6, 601)
    with pytest.raises(measure.MeasurementError):
        measure.thd_floor(time, np.sin(time), time, np.sin(time), frequency)
