import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import load_margin  # noqa: E402


def straight_line(slope, worst):
    """A phase margin falling by slope per pF from 75 degrees at the worst level, 5 degrees more elsewhere."""
    def measure(corner, extra_pf):
        margins = {level: 80 - slope * extra_pf for level in load_margin.LEVELS}
        margins[worst] = 75 - slope * extra_pf
        return margins
    return measure


@pytest.mark.parametrize("worst", ["0.5", "2.5"])
@pytest.mark.parametrize("slope, crossing", [(0.4, 75.0), (0.2, 150.0), (0.05, 600.0)])
def test_bisection_brackets_the_crossing(slope, crossing, worst):
    measure = straight_line(slope, worst)
    low, high = load_margin.largest_load("tt", measure("tt", 100.0), measure)
    assert low <= crossing < high
    assert high - low < 0.01 * crossing + 0.8


def test_load_that_never_falls_to_45_degrees():
    measure = straight_line(0.001, "1.5")
    low, high = load_margin.largest_load("tt", measure("tt", 100.0), measure)
    assert high is None and low == 100.0 * 2 ** load_margin.DOUBLINGS


def test_a_run_without_every_level_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(load_margin, "RUNS", tmp_path)
    monkeypatch.setattr(load_margin, "ROOT", tmp_path.parent)
    monkeypatch.setattr(load_margin.subprocess, "run", lambda *args, **kwargs: type(
        "Done", (), {"returncode": 1, "stdout": "", "stderr": "ngspice: Error"})())
    folder = tmp_path / "tt_100p/spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n"
                                       "phase_margin,tt cextra=100p vout=0.5,48.1,deg,schematic\n")
    with pytest.raises(load_margin.Failed):
        load_margin.phase_margins("tt", 100.0)
