import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools/kit_rules.py"

ACTIV, PSD, NWELL, IND = (1, 0), (14, 0), (31, 0), (27, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

# a substrate tie with a transistor's N+ active 8 um away, and one lone Metal1 line
CLEAN = {
    ACTIV: [(0, 0, 2, 2), (10, 0, 12, 2)],
    PSD: [(-0.5, -0.5, 2.5, 2.5)],
    METAL[1]: [(0, 10, 20, 12)],
}


def write_gds(path, shapes, cells=("seine_core",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for (layer, datatype), boxes in shapes.items():
            index = layout.layer(layer, datatype)
            for shape in boxes:
                if len(shape) == 4:
                    cell.shapes(index).insert(db.DBox(*shape))
                else:
                    cell.shapes(index).insert(db.DPolygon([db.DPoint(*point) for point in shape]))
    layout.write(str(path))
    return path


def check(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True, timeout=60)
    counts = {}
    for line in result.stdout.splitlines():
        name, _, value = line.removeprefix("note: ").partition(" = ")
        if value:
            counts[name] = int(value.split()[0])
    return result.returncode, counts


def with_clean(extra):
    shapes = {layer: list(boxes) for layer, boxes in CLEAN.items()}
    for layer, boxes in extra.items():
        shapes.setdefault(layer, []).extend(boxes)
    return shapes


def test_clean_layout_passes(tmp_path):
    code, counts = check(write_gds(tmp_path / "clean.gds", CLEAN), "--cell", "seine_core")
    assert code == 0
    assert counts["lu_b_violations"] == 0
    assert counts["wide_spacing_violations"] == 0


# latch-up tie distance

@pytest.mark.parametrize("extra, parts", [
    # N+ active 28 um from the tie
    ({ACTIV: [(30, 0, 32, 2)]}, 1),
    # 15 um off in x and in y is 21 um away, which a square reach would miss
    ({ACTIV: [(17, 17, 18, 18)]}, 1),
    # 13 um off in x and in y is 18.4 um away
    ({ACTIV: [(15, 15, 16, 16)]}, 0),
    # one strip reaching from 12 um to 40 um, only its far end is out of reach
    ({ACTIV: [(14, 0, 40, 2)]}, 1),
    # two far N+ areas
    ({ACTIV: [(30, 0, 32, 2), (0, 30, 2, 32)]}, 2),
    # N+ inside NWell is a well tie, not a substrate transistor
    ({ACTIV: [(30, 0, 32, 2)], NWELL: [(28, -2, 34, 4)]}, 0),
])
def test_lu_b(tmp_path, extra, parts):
    code, counts = check(write_gds(tmp_path / "lu_b.gds", with_clean(extra)))
    assert counts["lu_b_violations"] == parts
    assert code == (1 if parts else 0)


def test_p_active_in_nwell_is_no_substrate_tie(tmp_path):
    shapes = {
        ACTIV: [(0, 0, 2, 2), (30, 0, 32, 2)],
        PSD: [(-0.5, -0.5, 2.5, 2.5), (29.5, -0.5, 32.5, 2.5)],
        NWELL: [(28, -2, 34, 4)],
        METAL[1]: [(0, 10, 20, 12)],
    }
    shapes[ACTIV].append((36, 0, 38, 2))
    code, counts = check(write_gds(tmp_path / "well.gds", shapes))
    assert counts["lu_b_violations"] == 1
    assert code == 1


# wide-line spacing

def pair(wide, narrow, space, run, y=20.0, x=0.0):
    """A wide line and a narrow line beside it, both running along x."""
    return [(x, y, x + run, y + wide), (x, y + wide + space, x + run, y + wide + space + narrow)]


@pytest.mark.parametrize("layer, boxes, rule", [
    (METAL[1], pair(1.0, 0.2, 0.2, 3.0), "M1.e"),
    (METAL[2], pair(0.5, 0.2, 0.22, 3.0), "M2.e"),
    (METAL[5], pair(0.5, 0.2, 0.22, 3.0), "M5.e"),
    (METAL[1], pair(12.0, 0.5, 0.4, 12.0), "M1.f"),
    (METAL[3], pair(12.0, 0.5, 0.4, 12.0), "M3.f"),
    (TOPMETAL2, pair(6.0, 2.0, 4.0, 60.0), "TM2.bR"),
])
def test_wide_spacing_violation(tmp_path, layer, boxes, rule):
    code, counts = check(write_gds(tmp_path / "wide.gds", with_clean({layer: boxes})))
    assert counts[rule] == 1
    assert counts["wide_spacing_violations"] == 1
    assert code == 1


@pytest.mark.parametrize("layer, boxes", [
    # run of 0.8 um, or exactly 1 um
    (METAL[1], pair(1.0, 0.2, 0.2, 0.8)),
    (METAL[1], pair(1.0, 0.2, 0.2, 1.0)),
    # neither line wider than 0.3 um
    (METAL[1], pair(0.3, 0.2, 0.2, 3.0)),
    # wide Metal2 at 0.24 um
    (METAL[2], pair(0.5, 0.2, 0.24, 3.0)),
    # 10 um wide plate only (not wider than 10 um)
    (METAL[1], pair(10.0, 0.5, 0.4, 12.0)),
    # TopMetal2 run of 40 um
    (TOPMETAL2, pair(6.0, 2.0, 4.0, 40.0)),
])
def test_wide_spacing_pass(tmp_path, layer, boxes):
    code, counts = check(write_gds(tmp_path / "wide.gds", with_clean({layer: boxes})))
    assert counts["wide_spacing_violations"] == 0
    assert code == 0


def test_topmetal2_inside_inductor_is_not_checked(tmp_path):
    extra = {TOPMETAL2: pair(6.0, 2.0, 4.0, 60.0), IND: [(-5, 10, 70, 40)]}
    code, counts = check(write_gds(tmp_path / "ind.gds", with_clean(extra)))
    assert counts["TM2.bR"] == 0
    assert code == 0


def test_narrow_arm_of_a_wide_line(tmp_path):
    # a U of Metal1: wide left arm, 0.2 um notch, 0.2 um right arm, 3 um run
    outline = [(0, 20), (1.4, 20), (1.4, 24), (1.2, 24), (1.2, 21), (1.0, 21), (1.0, 24), (0, 24)]
    code, counts = check(write_gds(tmp_path / "notch.gds", with_clean({METAL[1]: [outline]})))
    assert counts["M1.e"] == 1
    assert code == 1


def test_gap_beside_two_wide_lines_counts_once(tmp_path):
    boxes = [(0, 20, 5, 21), (0, 21.2, 5, 22.2)]
    code, counts = check(write_gds(tmp_path / "twice.gds", with_clean({METAL[1]: boxes})))
    assert counts["M1.e"] == 1


# a check that cannot run fails

def test_missing_file(tmp_path):
    code, counts = check(tmp_path / "absent.gds")
    assert code == 2
    assert counts == {}


def test_missing_cell(tmp_path):
    code, counts = check(write_gds(tmp_path / "clean.gds", CLEAN), "--cell", "no_such_cell")
    assert code == 2
    assert counts == {}


def test_two_top_cells_need_a_name(tmp_path):
    path = write_gds(tmp_path / "two.gds", CLEAN, cells=("seine_core", "spare"))
    assert check(path)[0] == 2
    assert check(path, "--cell", "spare")[0] == 0


def test_unreadable_file(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"not a layout")
    assert check(path)[0] == 2


@pytest.mark.parametrize("shapes, unmeasured", [
    ({}, ["lu_b_violations", "wide_spacing_violations"]),
    ({METAL[1]: [(0, 10, 20, 12)]}, ["lu_b_violations"]),
    ({ACTIV: [(0, 0, 2, 2)], PSD: [(-0.5, -0.5, 2.5, 2.5)]}, ["wide_spacing_violations"]),
])
def test_layers_missing(tmp_path, shapes, unmeasured):
    code, counts = check(write_gds(tmp_path / "bare.gds", shapes))
    assert code == 2
    for name in unmeasured:
        assert name not in counts
