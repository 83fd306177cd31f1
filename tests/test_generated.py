import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_trim_netlist_matches_its_generator(tmp_path):
    typed = tmp_path / "seine_trim.spice"
    subprocess.run([sys.executable, str(ROOT / "tools/make_trim_netlist.py"), str(typed)], check=True)
    assert typed.read_text() == (ROOT / "netlist/seine_trim.spice").read_text()


def test_stress_saves_match_the_netlists(tmp_path):
    typed = tmp_path / "stress_saves.spice"
    subprocess.run([sys.executable, "-m", "seine_drive.stress", "--write-saves", str(typed)], cwd=ROOT, check=True)
    assert typed.read_text() == (ROOT / "benches/blocks/stress_saves.spice").read_text()
