import re
from pathlib import Path

import pytest

import deck_runner

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"


# the first measurement of the loop bench before it read A_d, kept to show what it gave
CLOSED_LOOP_CONTROL = """.control
alter vprobe acmag=0
alter vsrc acmag=1
ac lin 1 1 1
let open_loop_db = db(v(out) / (v(inp) - v(inn)))
print open_loop_db
.endc
"""


def deck_with(case, vout=1.5, control=None, amplifier=None):
    """benches/loop.sp with its block instances replaced by an ideal circuit, its own arithmetic kept."""
    lines = (ROOT / "benches/loop.sp").read_text().splitlines()
    kept = [line for line in lines[1:] if not line.lower().startswith(("x", ".nodeset"))]
    circuit = (CASES / case).read_text()
    if amplifier is not None:
        circuit = amplifier(circuit)
    text = "\n".join([lines[0], ".param vdd=3.3", f".param vout={vout}", circuit] + kept) + "\n"
    if control is not None:
        text = re.sub(r"\.control.*\.endc\n", control, text, flags=re.S)
    return text


def run(tmp_path, text):
    return deck_runner.run(tmp_path, "loop", text)


def test_ideal_loop_bench_is_wired_like_the_deck():
    text = deck_with("loop_common_mode.spice")
    assert "xcore" not in text and "bamplifier first 0" in text
    assert ".control" in text and "dc_gain_db" in text


@pytest.mark.parametrize("vout", [0.5, 2.5])
def test_dc_gain_reads_the_differential_gain(tmp_path, vout):
    figures, problems = run(tmp_path, deck_with("loop_common_mode.spice", vout=vout))
    assert problems == []
    assert figures["dc_gain_db"] == pytest.approx(100.0, abs=0.1)


def test_closed_loop_ratio_reads_the_common_mode_term(tmp_path):
    figures, problems = run(tmp_path, deck_with("loop_common_mode.spice", control=CLOSED_LOOP_CONTROL))
    assert problems == []
    assert figures["open_loop_db"] == pytest.approx(112.04, abs=0.05)
    assert abs(figures["open_loop_db"] - 100.0) > 0.1


def test_phase_margin_of_two_poles(tmp_path):
    figures, problems = run(tmp_path, deck_with("loop_two_pole.spice"))
    assert problems == []
    assert figures["phase_margin_deg"] == pytest.approx(60.0, abs=0.5)
    assert figures["dc_gain_db"] == pytest.approx(100.0, abs=0.1)
    assert figures["loop_dc_db"] == pytest.approx(100.0 - 6.02, abs=0.1)
    assert (tmp_path / "loop_gain.dat").is_file()


def with_output_resistance(text):
    return text.replace("eoutput out 0", "eoutput inner 0") + "routput inner out 100\n"


def test_extra_load_lowers_the_phase_margin(tmp_path):
    # 100 Ohm into 20 pF adds a pole at 79.6 MHz, 3.1 degrees at the 4.33 MHz crossover
    figures, problems = run(tmp_path, deck_with("loop_two_pole.spice", amplifier=with_output_resistance))
    assert problems == []
    assert figures["phase_margin_deg"] == pytest.approx(56.9, abs=0.5)

    # a second definition, as a run with the parameter set writes it after the deck, must win
    text = deck_with("loop_two_pole.spice", amplifier=with_output_resistance)
    figures, problems = run(tmp_path, text.replace(".param cextra=0", ".param cextra=0\n.param cextra=1n"))
    assert problems == []
    assert figures["phase_margin_deg"] < 45


def test_amplifier_of_the_wrong_sign_voids_the_run(tmp_path):
    figures, problems = run(tmp_path, deck_with("loop_common_mode.spice",
                                                amplifier=lambda text: text.replace("= 1e5 *", "= -1e5 *")))
    assert "dc_gain_db" not in figures
    assert problems
