import numpy as np
import pytest

from seine_drive import measure, post


def record(path, release, settle, reference_on=0.2):
    """OUT held 0.1 V below its 2 V target, reaching it `settle` seconds after the release."""
    time = np.linspace(0, 44e-6, 4401)
    out = np.where(time < release + settle, 1.9, 2.0)
    reference = np.where(time < release, 1e-7, reference_on)
    rows = "\n".join(f"{t} {o} {t} 1.0 {t} {r}" for t, o, r in zip(time, out, reference))
    path.write_text(rows + "\n")


def test_restart_from_both_releases_and_the_held_state(tmp_path):
    (tmp_path / "startup_op.txt").write_text("ref_nominal = 0.2\nramp_end = 1e-06\n")
    record(tmp_path / "startup.dat", 1e-6, 3e-6)
    record(tmp_path / "startup_late.dat", 5e-6, 2e-6)
    figures = post.restart(tmp_path)
    assert figures["restart_us"] == pytest.approx(3.0, abs=0.011)
    assert figures["restart_first_us"] == pytest.approx(3.0, abs=0.011)
    assert figures["restart_late_us"] == pytest.approx(2.0, abs=0.011)
    assert figures["restart_shift_us"] == pytest.approx(-1.0, abs=0.02)
    assert figures["held_reference"] == pytest.approx(5e-7)
    assert figures["held_out_error_mv"] == pytest.approx(-100.0)


def test_restart_takes_the_slower_release(tmp_path):
    (tmp_path / "startup_op.txt").write_text("ref_nominal = 0.2\nramp_end = 1e-06\n")
    record(tmp_path / "startup.dat", 1e-6, 2e-6)
    record(tmp_path / "startup_late.dat", 5e-6, 3e-6)
    figures = post.restart(tmp_path)
    assert figures["restart_us"] == pytest.approx(3.0, abs=0.011)
    assert figures["restart_first_us"] == pytest.approx(2.0, abs=0.011)
    assert figures["restart_shift_us"] == pytest.approx(1.0, abs=0.02)


def test_restart_needs_the_later_release(tmp_path):
    (tmp_path / "startup_op.txt").write_text("ref_nominal = 0.2\nramp_end = 1e-06\n")
    record(tmp_path / "startup.dat", 1e-6, 3e-6)
    with pytest.raises(measure.MeasurementError):
        post.restart(tmp_path)
    record(tmp_path / "startup_late.dat", 5e-6, 2e-6, reference_on=0.1)
    with pytest.raises(measure.MeasurementError):
        post.restart(tmp_path)
