import numpy as np
import pytest

from seine_drive import measure, post
from seine_drive.offset_bench import figures
from seine_drive.trim import TrimResult


def stage(frequency, rz=400.0, cc=3e-12, gmp=2.5e-3, gmn=2.0e-3, load=170e-6, cload=20e-12):
    """Node voltages of a Miller-compensated output stage driven at its gate by a unit current,
    with the NMOS gate following the PMOS gate through a 0.8 ratio and a 1 MHz lag."""
    w = 2j * np.pi * frequency
    coupling = 0.8 / (1 + w / (2 * np.pi * 1e6))
    branch = 1 / (rz + 1 / (w * cc))
    gate_p = np.empty(frequency.shape, complex)
    out = np.empty(frequency.shape, complex)
    for k, (wk, yk, ck) in enumerate(zip(w, branch, coupling)):
        # gate: 1 = branch (vx - vo); out: branch (vx - vo) = gm vx + (G + jwC) vo
        matrix = np.array([[yk, -yk], [-yk + gmp + gmn * ck, yk + load + wk * cload]])
        gate_p[k], out[k] = np.linalg.solve(matrix, [1, 0])
    node = out + (gate_p - out) / (1 + w * rz * cc)
    return gate_p, coupling * gate_p, node, out


def test_nulling_fit_known_stage():
    frequency = np.logspace(4, 6.5, 26)
    for rz, gmn in ((400.0, 2.0e-3), (200.0, 1.0e-3)):
        product, residual = post.nulling_fit(frequency, *stage(frequency, rz=rz, gmn=gmn))
        assert product == pytest.approx(rz * (2.5e-3 + gmn), rel=1e-4)
        assert residual < 1e-6


def test_nulling_fit_sees_swapped_nodes():
    frequency = np.logspace(4, 6.5, 26)
    gate_p, gate_n, node, out = stage(frequency)
    product, _ = post.nulling_fit(frequency, node, gate_n, gate_p, out)
    assert abs(product - 1.8) > 0.5


def test_nulling_fit_rejects_bad_records():
    frequency = np.logspace(4, 6, 10)
    gate_p, gate_n, node, out = stage(frequency)
    with pytest.raises(measure.MeasurementError):
        post.nulling_fit(frequency[:2], gate_p[:2], gate_n[:2], node[:2], out[:2])
    with pytest.raises(measure.MeasurementError):
        post.nulling_fit(frequency, gate_p[:-1], gate_n, node, out)
    gate_p[3] = np.nan
    with pytest.raises(measure.MeasurementError):
        post.nulling_fit(frequency, gate_p, gate_n, node, out)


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


def write_levels(folder, resistors):
    frequency = np.logspace(4, 6.5, 26)
    for step, rz in enumerate(resistors, start=1):
        columns = []
        for voltage in stage(frequency, rz=rz):
            columns += [frequency, voltage.real, frequency, voltage.imag]
        np.savetxt(folder / f"nulling_{step}", np.stack(columns, axis=1))


@pytest.mark.parametrize("resistors, level", [((200, 300, 400, 500, 600), "05"), ((600, 500, 400, 300, 200), "25")])
def test_nulling_takes_the_smallest_level(tmp_path, resistors, level):
    write_levels(tmp_path, resistors)
    figures = post.nulling(tmp_path)
    assert figures["rz_gm2_min"] == pytest.approx(200 * 4.5e-3, rel=1e-4)
    assert figures[f"rz_gm2_{level}"] == figures["rz_gm2_min"]


def test_nulling_needs_every_level(tmp_path):
    write_levels(tmp_path, (400, 400, 400, 400))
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
