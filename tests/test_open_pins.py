from pathlib import Path

import pytest

import deck_runner

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"


# offset of the stand-in at code 16 and its step, in mV
BASE = 0.25
STEP = 0.7


def offset(code):
    return BASE + STEP * (code - 16)


def deck_with(*swaps):
    """benches/open_pins.sp with the buffer replaced by the ideal stand-in, its own arithmetic kept.
    Each swap is an (old, new) replacement in the stand-in's text."""
    lines = (ROOT / "benches/open_pins.sp").read_text().splitlines()
    kept = [line for line in lines[1:] if not line.lower().startswith(("x", ".include"))]
    circuit = (CASES / "open_pins_ideal.spice").read_text()
    for old, new in swaps:
        assert old in circuit
        circuit = circuit.replace(old, new)
    return "\n".join([lines[0], ".param vdd=3.3", circuit] + kept) + "\n"


def run(tmp_path, text):
    return deck_runner.run(tmp_path, "open_pins", text)


# a pin that is pulled the wrong way, or that only its stand-in's 1 nF holds
TRIM4_DOWN = ("rpull4 TRIM4 VDD 1meg", "rpull4 TRIM4 VSS 1meg")
TRIM1_UP = ("rpull1 TRIM1 VSS 1meg", "rpull1 TRIM1 VDD 1meg")
TRIM3_HELD = ("rpull3 TRIM3 VSS 1meg", "chold3 TRIM3 VSS 1n")
TRIM0_HELD = ("rpull0 TRIM0 VSS 1meg", "chold0 TRIM0 VSS 1n")

# TRIM2 pulled towards a level that comes up at 240.5 us, which only the 200 us ramp reaches
TRIM2_LATE = ("rpull2 TRIM2 VSS 1meg", "rpull2 TRIM2 late 1meg\nvlate late VSS pwl(0 0 240.5u 0 240.51u 3.3)")


def test_stand_in_replaces_the_buffer():
    text = deck_with()
    assert "seine_drive" not in text and "xdut vdd 0 inp out t4 t3 t2 t1 t0 open_pins_ideal" in text
    assert "open_pin_error_mv" in text


def test_right_pulls_read_code_16(tmp_path):
    figures, problems = run(tmp_path, deck_with())
    assert problems == []
    for name in ("offset_code16_mv", "offset_open_mv", "offset_open_slow_mv", "offset_released_mv"):
        assert figures[name] == pytest.approx(BASE, abs=0.005)
    assert figures["step_15_16_mv"] == pytest.approx(STEP, abs=0.005)
    assert figures["open_pin_error_mv"] == pytest.approx(0.0, abs=0.005)

    # level shift and rail
    assert figures["shift_delay_ns"] == pytest.approx(69.31, abs=0.5)
    assert figures["toggle_code_error_mv"] == pytest.approx(0.0, abs=0.005)
    assert figures["after_toggle_error_mv"] == pytest.approx(0.0, abs=0.005)
    assert figures["vlo_before_v"] == pytest.approx(1.4, abs=1e-3)
    assert figures["vlo_pumped_v"] == pytest.approx(1.6, abs=1e-3)
    assert figures["vlo_pump_v"] == pytest.approx(0.2, abs=1e-3)


def test_released_pin_worse_than_open(tmp_path):
    # open reads 18 from both ramps, the released pins 19 because TRIM0 stays high
    figures, problems = run(tmp_path, deck_with(TRIM1_UP, TRIM0_HELD))
    assert problems == []
    assert figures["offset_code16_mv"] == pytest.approx(BASE, abs=0.005)
    assert figures["offset_open_mv"] == pytest.approx(offset(18), abs=0.005)
    assert figures["offset_open_slow_mv"] == pytest.approx(offset(18), abs=0.005)
    assert figures["offset_released_mv"] == pytest.approx(offset(19), abs=0.005)
    assert figures["open_pin_error_mv"] == pytest.approx(2.1, abs=0.005)


def test_open_pin_worse_than_the_rest(tmp_path):
    # open reads code 0 (-10.95 mV) from the fast ramp and 4 from the slow one, the released pins 8
    # because TRIM3 stays high
    figures, problems = run(tmp_path, deck_with(TRIM4_DOWN, TRIM3_HELD, TRIM2_LATE))
    assert problems == []
    assert figures["offset_open_mv"] == pytest.approx(-10.95, abs=0.005)
    assert figures["offset_open_slow_mv"] == pytest.approx(-8.15, abs=0.005)
    assert figures["offset_released_mv"] == pytest.approx(-5.35, abs=0.005)
    assert figures["open_pin_error_mv"] == pytest.approx(11.2, abs=0.005)


def test_slow_ramp_worse_than_the_rest(tmp_path):
    # the slow ramp reads 20, the fast one 16 and the released pins 17
    figures, problems = run(tmp_path, deck_with(TRIM2_LATE, TRIM0_HELD))
    assert problems == []
    assert figures["offset_open_mv"] == pytest.approx(BASE, abs=0.005)
    assert figures["offset_open_slow_mv"] == pytest.approx(offset(20), abs=0.005)
    assert figures["offset_released_mv"] == pytest.approx(offset(17), abs=0.005)
    assert figures["open_pin_error_mv"] == pytest.approx(2.8, abs=0.005)


# the stand-in without the node that the bench reads
WITHOUT = {
    "gb4": ("rgb4 gb4_step gb4 50k\ncgb4 gb4 VSS 1p", "rgb4 gb4_step gate4 50k\ncgb4 gate4 VSS 1p"),
    "vlo": ("vlo", "rail"),
}


@pytest.mark.parametrize("node", sorted(WITHOUT))
def test_missing_vector_voids_the_run(tmp_path, node):
    _, problems = run(tmp_path, deck_with(WITHOUT[node]))
    assert problems


def test_dead_output_gives_no_figure(tmp_path):
    # OUT then sits at 1.5 V on the load, twice the input, and every case would read 0 mV
    figures, problems = run(tmp_path, deck_with(("bout OUT VSS", "bout dead VSS")))
    assert "open_pin_error_mv" not in figures
    assert problems


def test_step_of_the_wrong_sign_gives_no_figure(tmp_path):
    figures, problems = run(tmp_path, deck_with(("0.7 * (v(code) - 16)", "-0.7 * (v(code) - 16)")))
    assert "open_pin_error_mv" not in figures
    assert problems
