import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import spice_corner  # noqa: E402

DIVIDER = """* {title}
v1 a 0 pulse(0 1 1n 1n 1n 5n 20n)
r1 a b 1k
r2 b 0 1k
.control
{control}
.endc
.end
"""


def run(tmp_path, control, corner="tt", extra=""):
    deck = tmp_path / "deck.sp"
    deck.write_text(DIVIDER.format(title="divider", control=control) + extra)
    command = [sys.executable, str(ROOT / "tools/spice_corner.py"), str(deck), "--corner", corner,
               "--dir", str(tmp_path / "run")]
    return subprocess.run(command, capture_output=True, text=True)


def test_clean_deck_passes(tmp_path):
    done = run(tmp_path, "op\nprint v(b)\ntran 1n 10n\nmeas tran level avg v(b) from=2n to=5n\nprint level")
    assert done.returncode == 0, done.stderr
    assert "level = " in done.stdout


def test_failed_measure_fails(tmp_path):
    done = run(tmp_path, "tran 1n 10n\nmeas tran t_high when v(b)=5 cross=1\nprint v(b)[0]")
    assert done.returncode == 1
    assert "failed" in done.stderr and "t_high" in done.stderr


def test_missing_vector_in_let_fails(tmp_path):
    done = run(tmp_path, "op\nlet twice = v(nowhere) * 2\nprint v(b)")
    assert done.returncode == 1
    assert "nowhere" in done.stderr


def test_missing_vector_in_print_fails(tmp_path):
    done = run(tmp_path, "op\nprint v(gone)\nprint v(b)")
    assert done.returncode == 1
    assert "gone" in done.stderr


def test_error_on_stderr_alone_fails(tmp_path):
    # ngspice reports the unknown device on stderr only and still exits 0
    done = run(tmp_path, "op\nalter vnothing dc=2\nprint v(b)")
    assert done.returncode == 1
    assert "stderr: Error: no such device" in done.stderr


def test_crossing_corner_and_post(tmp_path):
    passing = "* post: python3 -c \"print('checked = 1')\"\n"
    done = run(tmp_path, "op\nprint v(b)", corner="ss_bcs_cold", extra=passing)
    assert done.returncode == 0, done.stderr
    assert "checked = 1" in done.stdout
    assert "res_bcs" in (tmp_path / "run/deck.sp").read_text()

    failing = "* post: python3 -c \"import sys; sys.exit(3)\"\n"
    done = run(tmp_path, "op\nprint v(b)", extra=failing)
    assert done.returncode == 1
    assert "exit 3" in done.stderr


def test_unknown_corner_cannot_run(tmp_path):
    assert run(tmp_path, "op\nprint v(b)", corner="nowhere").returncode == 2


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1.25e-20: trouble with node \"out\"",
    "Warning: singular matrix:  check node xdut.fold_a",
    "Error: measure  tcross  when(WHEN) : out of interval",
    " meas tran tcross when v(b)=5 cross=1 failed!",
    "vector v(xdut.vlo) not found",
    "no such vector v(out)",
    "Could not find include file models.lib",
    "gain_db = nan",
    "settle_ns = -inf",
])
def test_failure_lines(line):
    assert spice_corner.problems(line + "\n", "") == [f"stdout: {line.strip()}"]
    assert spice_corner.problems("", line + "\n") == [f"stderr: {line.strip()}"]


@pytest.mark.parametrize("line", [
    "error                              -0.00502226",
    "eerror#branch                                0",
    "OSDI(debug) n.xdut.xcore.xrz.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax",
    "step_mean = 7.070000e-01",
])
def test_ordinary_lines(line):
    assert spice_corner.problems(line + "\n", line + "\n") == []
