import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from seine_drive import measure, model, model_bench

ROOT = Path(__file__).resolve().parent.parent

SINGLE_POLE = model.Loop(dc_gain=2e4, dominant_pole_hz=100.0, output_pole_hz=math.inf, zero_hz=math.inf,
                         beta=0.5, feedback_pole_hz=math.inf)


def known_loop_gain(frequency):
    return 1e4 / (1 + 1j * frequency / 100.0)


# Loop gain

def test_single_pole_loop_gain():
    frequency = np.logspace(0, 8, 81)
    assert np.allclose(model.loop_gain(frequency, SINGLE_POLE), known_loop_gain(frequency), rtol=1e-12)


def test_single_pole_divides_each_harmonic_by_its_own_loop_gain():
    closed = model.closed_loop_harmonics_dbc([-60.0, -70.0], 100e3, SINGLE_POLE)
    assert closed[0] == pytest.approx(-60 - model.db(abs(1 + known_loop_gain(200e3))), abs=1e-9)
    assert closed[1] == pytest.approx(-70 - model.db(abs(1 + known_loop_gain(300e3))), abs=1e-9)
    # 1e6 Hz of gain-bandwidth over 200 kHz is about 14 dB
    assert closed[0] == pytest.approx(-74.15, abs=0.01)


def test_single_pole_loop_in_time_matches_the_closed_form():
    stage = model.Stage(a2=2e-3, a3=0.0, amplitude=1.0)
    record = model.simulate(SINGLE_POLE, stage, 100e3, amplitude=0.5, periods=16, points=2**14)
    spectrum = model.coherent_spectrum(record, 16)
    expected = model.closed_loop_harmonics_dbc(model.stage_harmonics_dbc(stage), 100e3, SINGLE_POLE)[0]
    assert spectrum.harmonics_dbc[0] == pytest.approx(expected, abs=0.1)
    # 0.5 V in, times 2 |T / (1 + T)| at 100 kHz
    gain = known_loop_gain(100e3)
    assert spectrum.fundamental == pytest.approx(abs(gain / (1 + gain)), rel=1e-4)


def test_fit_recovers_a_known_loop():
    known = model.Loop(dc_gain=2e5, dominant_pole_hz=70.0, output_pole_hz=40e6, zero_hz=-150e6,
                       beta=0.5, feedback_pole_hz=200e6)
    frequency = np.logspace(0, np.log10(50e6), 300)
    fit = model.fit_loop(frequency, model.loop_gain(frequency, known), model.feedback_factor(frequency, known))
    assert fit.residual_db < 1e-3 and fit.residual_deg < 1e-2
    for at in (200e3, 300e3):
        assert model.db(abs(model.loop_gain(at, fit.loop))) == pytest.approx(model.db(abs(model.loop_gain(at, known))), abs=1e-3)
    assert fit.loop.dominant_pole_hz == pytest.approx(70.0, rel=1e-3)
    assert fit.loop.feedback_pole_hz == pytest.approx(200e6, rel=1e-3)


def test_feedback_network_of_a_loaded_divider():
    # 20k over 20k into 100 fF: FB = OUT / 2 - 10k i, i = jwC INN, INN = FB in the injection run
    frequency = np.logspace(3, 9, 61)
    admittance = 2j * np.pi * frequency * 100e-15
    out = np.ones_like(frequency, dtype=complex)
    fb = 0.5 / (1 + 10e3 * admittance)
    beta = model.feedback_network(out, fb, fb, admittance * fb)
    assert np.allclose(beta, 0.5 / (1 + 10e3 * admittance))


# Stage polynomial and spectra

def test_pure_cubic_has_a_known_hd3():
    stage = model.Stage(a2=0.0, a3=0.04, amplitude=1.0)
    # 0.04 / 4 of the cube's third harmonic over a fundamental of 1 + 0.75 0.04
    hd3 = model.db(0.01 / 1.03)
    assert model.stage_harmonics_dbc(stage)[1] == pytest.approx(hd3, abs=1e-9)

    angle = 2 * np.pi * np.arange(4096) * 8 / 4096
    spectrum = model.coherent_spectrum(model.polynomial(stage, np.cos(angle)), 8)
    assert spectrum.harmonics_dbc[1] == pytest.approx(hd3, abs=1e-6)
    assert spectrum.harmonics_dbc[0] < -250 and spectrum.sfdr_db == pytest.approx(-hd3, abs=1e-6)


def test_stage_from_harmonics_keeps_magnitude_and_sign():
    time = np.linspace(0, 60e-6, 30001)
    x = np.cos(2 * np.pi * 1e5 * time)
    for a2, a3 in ((2e-3, -4e-4), (-2e-3, 4e-4)):
        signal = 1.5 + x + a2 * x**2 + a3 * x**3 + 3e3 * time**2    # with a drift
        harmonics = model.fitted_harmonics(time, signal, 1e5, 20e-6)
        stage = model.stage_from_harmonics(harmonics, amplitude=abs(harmonics[0]))
        assert stage.a2 == pytest.approx(a2, rel=1e-3) and stage.a3 == pytest.approx(a3, rel=2e-3)


def test_fft_of_a_known_two_tone():
    count, periods = 2**16, 64
    index = np.arange(count)
    record = np.sin(2 * np.pi * periods * index / count) + 1e-3 * np.sin(2 * np.pi * 2.5 * periods * index / count)
    spectrum = model.coherent_spectrum(record, periods)
    assert spectrum.fundamental == pytest.approx(1.0, rel=1e-12)
    assert spectrum.sfdr_db == pytest.approx(60.0, abs=1e-9)
    assert spectrum.thd_db < -250

    record += 1e-4 * np.sin(2 * np.pi * 3 * periods * index / count)
    spectrum = model.coherent_spectrum(record, periods)
    assert spectrum.harmonics_dbc[1] == pytest.approx(-80.0, abs=1e-9)
    assert spectrum.thd_db == pytest.approx(-80.0, abs=1e-9)


def test_fitted_harmonics_see_through_a_drift():
    # A ramp of 5 mV over the window leaks into every bin of a plain FFT at about -75 dBc.
    time = np.linspace(0, 40e-6, 20001)
    angle = 2 * np.pi * 1e5 * time
    signal = np.sin(angle) + 1e-4 * np.sin(3 * angle) + 250 * time
    harmonics = model.fitted_harmonics(time, signal, 1e5, 20e-6)
    assert model.db(abs(harmonics[2]) / abs(harmonics[0])) == pytest.approx(-80.0, abs=0.01)
    plain = measure.thd(time, signal, 1e5, start=20e-6)
    assert abs(plain.harmonics_dbc[1] + 80.0) > 1


# Figures and failures

def test_model_at_minus_80_against_transistors_at_minus_62_reads_18():
    assert model.thd_error_db(-80.0, -62.0) == 18.0
    assert model.thd_error_db(-62.0, -80.0) == 18.0


def test_garbled_loop_output_fails(tmp_path):
    path = tmp_path / "loop.dat"
    with pytest.raises(model_bench.BenchError):
        model_bench.read_loop(path)
    path.write_text("1 2 3\n4 5 x\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_loop(path)
    path.write_text("\n".join(" ".join(["1"] * 15) for _ in range(10)) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_loop(path)


def test_truncated_transient_fails(tmp_path):
    path = tmp_path / "stage_100k.dat"
    time = np.linspace(0, 30e-6, 301)
    np.savetxt(path, np.stack([time, np.sin(2e5 * np.pi * time)], axis=1))
    with pytest.raises(measure.MeasurementError):
        model_bench.read_transient(path, 60e-6)
    with pytest.raises(measure.MeasurementError):
        model_bench.read_transient(tmp_path / "missing.dat", 60e-6)


FAKE_NGSPICE = """#!/bin/sh
# stands in for ngspice: {action}
{body}
"""


@pytest.mark.parametrize("action, body, message", [
    ("writes a garbled table", 'out=$(sed -n "s/^wrdata \\([^ ]*\\).*/\\1/p" "$2"); echo "1 2 nan" > "$out"', "loop.dat"),
    ("writes nothing", "exit 0", "wrote no loop.dat"),
    ("reports an error", 'echo "Error: unknown subckt: seine_core"', "loop deck failed"),
])
def test_bench_fails_on_a_broken_simulation(tmp_path, action, body, message):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(action=action, body=body))
    fake.chmod(0o755)
    folder = tmp_path / "run"
    folder.mkdir()
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                       SIGNOFF_CORNER="tt", SIGNOFF_VDD="3.3", SIGNOFF_TEMP="27", PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "seine_drive.model_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert message in done.stderr
    assert "thd_error_db" not in done.stdout


def test_bench_needs_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    done = subprocess.run([sys.executable, "-m", "seine_drive.model_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0


# Output pair from its DC transfer

def test_transfer_of_a_known_pair_gives_its_polynomial():
    # OUT = -30 x + 20 x^2 - 300 x^3 around 1.5 V, so a2 = 20 / 900 and a3 = 300 / 27000
    gate = 2.55 + np.linspace(-0.05, 0.06, 2201)
    x = gate - gate[1000]
    out = 1.5 - 30 * x + 20 * x**2 - 300 * x**3
    stage = model.stage_from_transfer(gate, out, centre=1.5)
    assert stage.a2 == pytest.approx(20 / 900, rel=1e-6)
    assert stage.a3 == pytest.approx(300 / 27000, rel=1e-6)
    assert stage.amplitude == 1.0


def test_transfer_short_of_the_swing_fails():
    gate = np.linspace(2.5, 2.6, 101)
    with pytest.raises(model.ModelError):
        model.stage_from_transfer(gate, 1.5 - 10 * (gate - 2.55), centre=1.5)
    with pytest.raises(model.ModelError):
        model.stage_from_transfer(gate, np.full(101, np.nan), centre=1.5)


def test_miller_loop_divides_each_harmonic_by_its_own_loop():
    # gain of -30 from gate to OUT, Cc over Cc plus the gate's capacitance 0.6
    local = model.local_loop_gain([-30.0, -30.0 + 3j], [0.6, 0.6])
    assert local[0] == pytest.approx(18.0)
    closed = model.miller_closed_harmonics_dbc([-50.0, -60.0], [18.0, 9.0])
    assert closed == pytest.approx([-50.0 - 20 * np.log10(19.0), -80.0])


def test_complex_record_at_a_frequency():
    frequency = np.array([1e4, 1e5, 1e6])
    values = np.array([10 + 0j, 10 + 10j, 0 + 10j])
    assert model_bench.complex_at(frequency, values, 1e5) == 10 + 10j
    assert model_bench.complex_at(frequency, values, 10**5.5) == pytest.approx(5 + 10j)
    with pytest.raises(model_bench.BenchError):
        model_bench.complex_at(frequency, values, 2e6)


def test_garbled_complex_record_fails(tmp_path):
    path = tmp_path / "drive.dat"
    with pytest.raises(model_bench.BenchError):
        model_bench.read_complex(path)
    path.write_text("\n".join("1 2" for _ in range(20)) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_complex(path)
