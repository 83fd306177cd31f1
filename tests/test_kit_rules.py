import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools/kit_rules.py"

ACTIV, GATPOLY, PSD, NWELL, IND = (1, 0), (5, 0), (14, 0), (31, 0), (27, 0)
SALBLOCK, EXTBLOCK, POLYRES = (28, 0), (111, 0), (128, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

# a substrate tie, an NMOS 8 um away, a PMOS in its n-well beside them, one lone Metal1 line
CLEAN = {
    ACTIV: [(0, 0, 2, 2), (10, 0, 12, 2), (4, 6, 8, 7)],
    GATPOLY: [(10.9, -0.5, 11.1, 2.5), (5.9, 5.5, 6.1, 7.5)],
    PSD: [(-0.5, -0.5, 2.5, 2.5), (3.5, 5.5, 8.5, 7.5)],
    NWELL: [(3, 4, 9, 9)],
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
                            capture_output=True, text=True)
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
    assert counts["substrate_tie_violations"] == 0
    assert counts["wide_spacing_violations"] == 0


# latch-up tie distance

@pytest.mark.parametrize("extra, parts, wells", [
    # N+ active 28 um from the tie
    ({ACTIV: [(30, 0, 32, 2)]}, 1, 0),
    # 15 um off in x and in y is 21 um away, which a square reach would miss
    ({ACTIV: [(17, 17, 18, 18)]}, 1, 0),
    # 13 um off in x and in y is 18.4 um away
    ({ACTIV: [(15, 15, 16, 16)]}, 0, 0),
    # one strip reaching from 12 um to 40 um, only its far end is out of reach
    ({ACTIV: [(14, 0, 40, 2)]}, 1, 0),
    # two far N+ areas
    ({ACTIV: [(30, 0, 32, 2), (0, 30, 2, 32)]}, 2, 0),
    # N+ inside NWell is a well tie, not a substrate transistor, but the well is far
    ({ACTIV: [(30, 0, 32, 2)], NWELL: [(28, -2, 34, 4)]}, 0, 1),
])
def test_lu_b(tmp_path, extra, parts, wells):
    code, counts = check(write_gds(tmp_path / "lu_b.gds", with_clean(extra)))
    assert counts["lu_b_violations"] == parts
    assert counts["substrate_tie_violations"] == wells
    assert code == (1 if parts or wells else 0)


def test_p_active_in_nwell_is_no_substrate_tie(tmp_path):
    # a PMOS in a well 26 um from the tie, and an NMOS 34 um from it
    shapes = {
        ACTIV: [(0, 0, 2, 2), (30, 0, 32, 2), (36, 0, 38, 2)],
        GATPOLY: [(30.9, -0.5, 31.1, 2.5), (36.9, -0.5, 37.1, 2.5)],
        PSD: [(-0.5, -0.5, 2.5, 2.5), (29.5, -0.5, 32.5, 2.5)],
        NWELL: [(28, -2, 34, 4)],
        METAL[1]: [(0, 10, 20, 12)],
    }
    code, counts = check(write_gds(tmp_path / "well.gds", shapes))
    assert counts["lu_b_violations"] == 1
    assert counts["substrate_ties.nwell"] == 1
    assert counts["substrate_ties.channel"] == 2
    assert counts["substrate_tie_violations"] == 3
    assert code == 1


# substrate ties beside wells, channels and rppd bodies

def rppd(left, right, bottom=0.0):
    """An rppd bar whose body runs from left to right, as the kit's PCell layers it."""
    return {
        GATPOLY: [(left - 0.5, bottom, right + 0.5, bottom + 1)],
        POLYRES: [(left, bottom, right, bottom + 1)],
        SALBLOCK: [(left, bottom - 0.2, right, bottom + 1.2)],
        PSD: [(left - 0.7, bottom - 0.2, right + 0.7, bottom + 1.2)],
        EXTBLOCK: [(left - 0.7, bottom - 0.2, right + 0.7, bottom + 1.2)],
    }


def nmos(left, right):
    """An NMOS whose channel ends at right, with its N+ ending there too."""
    return {ACTIV: [(left, 0, right, 2)], GATPOLY: [(right - 0.2, -0.5, right, 2.5)]}


@pytest.mark.parametrize("extra, kind, lu_b", [
    # n-well 30 um from the only tie
    ({NWELL: [(32, 0, 36, 4)]}, "nwell", 0),
    # NMOS channel 28 um away, whose N+ is out of LU.b reach too
    (nmos(26, 30.2), "channel", 1),
    # rppd body from 25 to 30 um
    (rppd(27, 32), "rppd", 0),
])
def test_one_shape_beyond_reach(tmp_path, extra, kind, lu_b):
    code, counts = check(write_gds(tmp_path / "ties.gds", with_clean(extra)))
    assert counts[f"substrate_ties.{kind}"] == 1
    assert counts["substrate_tie_violations"] == 1
    assert counts["lu_b_violations"] == lu_b
    assert code == 1


@pytest.mark.parametrize("extra, far", [
    # the tie's right edge is at x = 2, so the far ends lie 19.9 and 20.1 um away
    ({NWELL: [(10, 0, 21.9, 2)]}, 0),
    ({NWELL: [(10, 0, 22.1, 2)]}, 1),
    (nmos(20, 21.9), 0),
    (rppd(19, 21.9), 0),
    (rppd(19, 22.1), 1),
    # 13 um off in x and in y is 18.4 um away, 15 um off is 21.2 um
    ({NWELL: [(14, 14, 15, 15)]}, 0),
    ({NWELL: [(16, 16, 17, 17)]}, 1),
])
def test_reach_edge(tmp_path, extra, far):
    code, counts = check(write_gds(tmp_path / "edge.gds", with_clean(extra)))
    assert counts["substrate_tie_violations"] == far
    assert code == (1 if far else 0)


def test_channel_just_beyond_reach(tmp_path):
    code, counts = check(write_gds(tmp_path / "edge.gds", with_clean(nmos(20, 22.1))))
    assert counts["substrate_ties.channel"] == 1
    assert counts["lu_b_violations"] == 1
    assert code == 1


def test_poly_under_a_resistor_mark_is_no_channel(tmp_path):
    extra = nmos(26, 30.2)
    extra[POLYRES] = [(29.5, -1, 30.5, 3)]
    code, counts = check(write_gds(tmp_path / "marked.gds", with_clean(extra)))
    assert counts["substrate_ties.channel"] == 0


def test_rppd_needs_its_whole_recognition(tmp_path):
    # without SalBlock the bar is no rppd body
    extra = rppd(27, 32)
    del extra[SALBLOCK]
    code, counts = check(write_gds(tmp_path / "bar.gds", with_clean(extra)))
    assert counts["substrate_ties.rppd"] == 0
    assert code == 0


def test_positions_of_far_shapes_are_printed(tmp_path):
    path = write_gds(tmp_path / "far.gds", with_clean({NWELL: [(32, 0, 36, 4)], **rppd(27, 32, bottom=10)}))
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert "n-well at (32.00, 0.00) to (36.00, 4.00) um" in done.stdout
    assert "rppd body at (27.00, 10.00) to (32.00, 11.00) um" in done.stdout
    assert done.returncode == 1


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


def without(*layers):
    return {layer: boxes for layer, boxes in CLEAN.items() if layer not in layers}


ALL = ["lu_b_violations", "substrate_tie_violations", "wide_spacing_violations"]


@pytest.mark.parametrize("shapes, unmeasured", [
    ({}, ALL),
    ({METAL[1]: [(0, 10, 20, 12)]}, ALL[:2]),
    ({ACTIV: [(0, 0, 2, 2)], PSD: [(-0.5, -0.5, 2.5, 2.5)]}, ALL[1:]),
    (without(GATPOLY), ["substrate_tie_violations"]),
    (without(NWELL), ["substrate_tie_violations"]),
    (without(PSD), ["substrate_tie_violations"]),
])
def test_layers_missing(tmp_path, shapes, unmeasured):
    code, counts = check(write_gds(tmp_path / "bare.gds", shapes))
    assert code == 2
    for name in ALL:
        assert (name in counts) == (name not in unmeasured)
