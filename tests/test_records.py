import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402
import records  # noqa: E402
from records import Run  # noqa: E402

MET = "row closed_loop_gain, met on the schematic: 2.000004 (1.99 to 2.01) at tt; 4 values from 2 to 2.000004"
MISSED = "row phase_margin, missed on the schematic: 41.2 deg (at least 55) at ff_hot vout=2.5"


def fake_runs():
    return [
        records.read_rows(Run("function", "tt"), MET + "\n", 0),
        records.read_rows(Run("loop", "tt"), MISSED + "\n", 1),
        records.read_rows(Run("settle", "tt"), "", 3),
    ]


def test_met_missed_and_broken_are_all_recorded(tmp_path):
    runs = fake_runs()
    path = tmp_path / "record.txt"
    status = records.write(path, "Benches", "`make schematic` (test)", "abc1234", [],
                           records.rows(runs), runs)
    text = path.read_text()
    assert status == 1
    assert "Written by `make schematic` (test) at commit abc1234." in text
    assert "| function | closed_loop_gain | met: 2.000004 (1.99 to 2.01) at tt" in text
    assert "| loop | phase_margin | missed: 41.2 deg" in text
    assert "- loop at tt: phase_margin missed: 41.2 deg (at least 55) at ff_hot vout=2.5" in text
    assert "- settle at tt: cannot run: no row printed (exit 3)" in text
    assert "3 runs, 1 could not run, 2 with a failure." in text
    assert "Failures: none" not in text


def test_every_row_met_passes(tmp_path):
    runs = [records.read_rows(Run("function", "tt"), MET + "\n", 0)]
    path = tmp_path / "record.txt"
    assert records.write(path, "Benches", "`make schematic`", "abc1234", [], records.rows(runs), runs) == 0
    assert "Failures: none" in path.read_text()


def test_no_run_is_a_failure(tmp_path):
    path = tmp_path / "record.txt"
    status = records.write(path, "Benches", "`make crossings`", "abc1234", [], [], [], problems=["signoff is missing"])
    text = path.read_text()
    assert status == 1
    assert "- signoff is missing" in text and "- no run was made" in text


def test_a_row_without_a_limit_is_recorded():
    line = "row offset_sigma_untrimmed, measured on the schematic: 1.67234 mV (no limit) at tt, sigma of 30 samples"
    run = records.read_rows(Run("offset", "tt"), line + "\n", 0)
    assert run.cells == {"offset_sigma_untrimmed": ("measured", "1.67234 mV (no limit) at tt, sigma of 30 samples")}
    assert not run.failures()


@pytest.mark.parametrize("stdout, status, broken", [
    ("row gain, passed somehow: 2\n", 0, "unparsed line"),
    ("nothing\n", 1, "no row printed"),
    (MET + "\n", 2, "every row met"),
])
def test_unreadable_sign_off_runs_are_broken(stdout, status, broken):
    run = records.read_rows(Run("function", "tt"), stdout, status)
    assert broken in run.broken
    assert run.failures()


def test_block_figures_and_failures():
    passed = records.read_figures(Run("bias", "tt"), "ib_ua = 1.0015860000e+01\nib_ua = 2\n", "", 0)
    assert passed.cells == {"ib_ua": ("", "10.016"), "ib_ua #2": ("", "2"), "run": ("passed", "")}
    assert not passed.failures()

    failed = records.read_figures(Run("bias", "tt"), "ib_ua = 10\n",
                                  "spice_corner: bias at tt failed, see run.log:\n  stdout: vector v(x) not found\n", 1)
    assert failed.cells["run"][0] == "failed"
    assert "vector v(x) not found" in failed.failures()[0]

    broken = records.read_figures(Run("bias", "nokit"), "", "spice_corner: unknown corner nokit\n", 2)
    assert "unknown corner" in broken.broken


def test_grid_puts_corners_across():
    runs = [records.read_rows(Run("startup", corner), line + "\n", 0) for corner, line in
            (("tt", "row startup, met: 0.035 us (at most 10) at tt"),
             ("ss_cold", "row startup, met: 0.087 us (at most 10) at ss_cold"))]
    runs.append(records.read_rows(Run("startup", "ff_hot"), "", 2))
    lines = records.grid(runs, ["tt", "ss_cold", "ff_hot"], "Row")
    assert "| startup | met 0.035 us | met 0.087 us | - |" in lines
    assert "| run | - | - | CANNOT RUN |" in lines


# the commit

def git(folder, *arguments):
    subprocess.run(["git", *arguments], cwd=folder, check=True, capture_output=True)


def test_commit_and_uncommitted_changes(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "doc/results").mkdir(parents=True)
    (tmp_path / "deck.sp").write_text("* deck\n")
    (tmp_path / "doc/results/blocks.txt").write_text("old\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "-c", "user.name=test", "-c", "user.email=test@localhost", "commit", "-q", "-m", "first")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tmp_path, capture_output=True,
                          text=True).stdout.strip()

    assert records.commit(tmp_path) == head
    # a record of an earlier run is an output, not a change to what ran
    (tmp_path / "doc/results/blocks.txt").write_text("new\n")
    assert records.commit(tmp_path) == head
    (tmp_path / "deck.sp").write_text("* changed deck\n")
    assert records.commit(tmp_path) == f"{head} with uncommitted changes"


def test_commit_outside_a_repository(tmp_path):
    assert records.commit(tmp_path).startswith("unknown")


# make schematic

def test_schematic_record_from_logs(tmp_path):
    folder = tmp_path / "schematic"
    records.start(folder)
    (folder / "function.log").write_text(MET + "\n")
    (folder / "function.status").write_text("0\n")
    (folder / "loop.log").write_text(MISSED + "\n")
    (folder / "loop.status").write_text("1\n")
    (folder / "thd.log").write_text("signoff: ngspice stopped\n")
    (folder / "thd.status").write_text("1\n")
    output = tmp_path / "schematic.txt"

    done = subprocess.run([sys.executable, str(ROOT / "tools/records.py"), "schematic", str(folder),
                           "function", "loop", "thd", "settle", "--output", str(output)],
                          capture_output=True, text=True)
    text = output.read_text()
    assert done.returncode == 1
    assert "Written by `make schematic`" in text
    assert "| function | closed_loop_gain | met: 2.000004" in text
    assert "loop at every corner" in text and "phase_margin missed" in text
    assert "thd at every corner" in text and "signoff: ngspice stopped" in text
    assert "settle at every corner" in text and "no log or exit status" in text


def test_schematic_record_without_start(tmp_path):
    folder = tmp_path / "schematic"
    folder.mkdir()
    (folder / "function.log").write_text(MET + "\n")
    (folder / "function.status").write_text("0\n")
    output = tmp_path / "schematic.txt"
    assert records.main(["schematic", str(folder), "function", "--output", str(output)]) == 0
    assert "at commit unknown (no start record" in output.read_text()


# make blocks

DECK = """* {title}
v1 a 0 dc 1
r1 a b 1k
r2 b 0 1k
.control
op
{control}
.endc
.end
"""


def test_blocks_batch_records_every_run(tmp_path):
    passing = tmp_path / "passing.sp"
    passing.write_text(DECK.format(title="passing", control="let half = v(b)\nprint half"))
    failing = tmp_path / "failing.sp"
    failing.write_text(DECK.format(title="failing", control="print v(gone)"))
    output = tmp_path / "blocks.txt"

    done = subprocess.run([sys.executable, str(ROOT / "tools/spice_corner.py"), "--jobs", "2",
                           "--record", str(output), "--written-by", "make blocks", "--dir", str(tmp_path / "runs"),
                           f"{passing}@tt", f"{passing}@ff_hot", f"{failing}@tt", f"{tmp_path / 'absent.sp'}@tt"],
                          capture_output=True, text=True)
    text = output.read_text()
    assert done.returncode == 1
    assert done.stdout.index("== passing tt") < done.stdout.index("== passing ff_hot") < done.stdout.index("== failing tt")
    assert "Written by `make blocks` (python3 tools/spice_corner.py)" in text
    assert "| half | 0.5 | 0.5 |" in text
    assert "- failing at tt" in text and "gone" in text
    assert "- absent at tt" in text and "cannot run" in text
    assert "4 runs, 1 could not run, 2 with a failure" in text


# make crossings

def test_crossings_without_signoff_writes_its_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings.shutil, "which", lambda name: None)
    output = tmp_path / "crossings.txt"
    assert crossings.main(["--record", str(output)]) == 1
    text = output.read_text()
    assert "Written by `make crossings`" in text
    assert "- signoff is not installed" in text


def test_crossings_with_a_garbled_table_writes_its_failure(tmp_path, monkeypatch):
    table = tmp_path / "crossings.toml"
    table.write_text("[[corner]]\nname = \"ff_low_hot\"\nvdd = \n")
    monkeypatch.setattr(crossings, "TABLE", table)
    output = tmp_path / "crossings.txt"
    assert crossings.main(["--record", str(output)]) == 1
    assert "crossings.toml does not read" in output.read_text()
