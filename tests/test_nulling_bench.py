import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import spice_corner  # noqa: E402
from seine_drive import post  # noqa: E402

INCLUDE = ".include ../netlist/seine_drive.spice"


def run(folder, case="nulling_ideal.spice", circuit=None):
    """benches/nulling.sp on an ideal buffer from tests/cases, then the bench's post script."""
    text = (ROOT / "benches/nulling.sp").read_text()
    assert INCLUDE in text
    ideal = (ROOT / "tests/cases" / case).read_text()
    if circuit is not None:
        ideal = circuit(ideal)
    title, rest = text.split("\n", 1)
    rest = "\n".join(line for line in rest.splitlines() if not line.startswith(".nodeset")) + "\n"
    (folder / "nulling.sp").write_text(f"{title}\n.param vdd=3.3\n" + rest.replace(INCLUDE, ideal))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "nulling.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True)
    assert spice_corner.problems(done.stdout, done.stderr) == []
    return post.nulling(folder)


def table(folder):
    rows = (folder / "nulling_table.txt").read_text().splitlines()[1:]
    return {float(row.split()[0]): [float(word) for word in row.split()[1:]] for row in rows}


def test_known_transconductor(tmp_path):
    figures = run(tmp_path)
    assert figures["rz_ohm"] == pytest.approx(400, rel=0.01)
    assert figures["rz_spread_ohm"] < 4
    assert figures["gm2_min_ms"] == pytest.approx(3.0, rel=0.01)
    assert figures["rz_gm2_min"] == pytest.approx(1.2, rel=0.01)
    assert figures["rz_gm2_min_out_v"] == pytest.approx(1.2)
    assert figures["quadrature_share"] == pytest.approx(2 * 3.14159 * 1e3 * 1.5e-12 / 3e-3, rel=0.05)

    # 3 mS + 1 mS (V - 1.2)^2 at the ends of the swing
    levels = table(tmp_path)
    assert len(levels) == 21
    assert levels[0.5][0] == pytest.approx(3.49, rel=0.01)
    assert levels[2.5][0] == pytest.approx(4.69, rel=0.01)


def test_gate_that_does_not_drive_the_output_reads_low(tmp_path):
    # the NMOS half cut off from gn: gm2 falls by the 1 mS that came through it
    figures = run(tmp_path, circuit=lambda text: text.replace("i = 1m * (v(gn, VSS) - 1.5)", "i = 0"))
    assert figures["gm2_min_ms"] == pytest.approx(2.0, rel=0.01)


def test_short_rz_fails_the_row(tmp_path):
    # a nulling resistor drawn at a sixth of its length, as in the planted fault
    figures = run(tmp_path, circuit=lambda text: text.replace("rz gp m 400", "rz gp m 66.7"))
    assert figures["rz_ohm"] == pytest.approx(66.7, rel=0.01)
    assert figures["rz_gm2_min"] == pytest.approx(0.2, rel=0.01)
