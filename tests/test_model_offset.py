import math
import shutil
from statistics import NormalDist

import pytest

from seine_drive import model, trim
from seine_drive import model_noise_offset as glue

STEP = 0.7


def write_raw(path, plot, names, points):
    lines = ["Title: * test", "Date: today", f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, point in enumerate(points):
        lines.append(f" {number}\t{point[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in point[1:]]
    path.write_text("\n".join(lines) + "\n")


# model instrument

def test_tester_follows_known_step():
    tester = model.ModelTester(offset=1.0, step=STEP)
    for code, expected in ((16, 1.0), (0, 1.0 - 16 * STEP), (31, 1.0 + 15 * STEP), (13, 1.0 - 3 * STEP)):
        tester.write_code(code)
        assert tester.measure_offset_mv() == pytest.approx(expected)
    with pytest.raises(ValueError):
        tester.write_code(32)


def test_tester_bit_errors_at_the_major_carry():
    # 15 sets bits 0 to 3 and clears bit 4, which code 16 holds
    errors = [0.01, 0.02, -0.03, 0.04, -0.05]
    tester = model.ModelTester(offset=0.0, step=STEP, errors=errors)
    tester.write_code(15)
    assert tester.measure_offset_mv() == pytest.approx(-STEP + 0.01 + 0.02 - 0.03 + 0.04 + 0.05)


def test_weights_and_tester_agree_on_every_code():
    weights = [0.71, 1.40, 2.83, 5.62, 11.36]
    tester = model.ModelTester.from_weights(-0.4, weights)
    for code in range(32):
        tester.write_code(code)
        assert tester.measure_offset_mv() == pytest.approx(model.offset_at(code, -0.4, weights))
    assert model.offset_at(31, -0.4, weights) - model.offset_at(0, -0.4, weights) == pytest.approx(sum(weights))


def test_trim_gain_from_currents():
    unit = 51e-9
    currents = [unit * (1 << bit) for bit in range(5)]
    gain = model.trim_gain(-16 * STEP, 15 * STEP, currents)
    assert model.bit_weights(currents, gain) == pytest.approx([STEP * (1 << bit) for bit in range(5)])
    assert model.mean_step(model.bit_weights(currents, gain)) == pytest.approx(STEP)


def test_sample_gain_goes_as_one_over_gm():
    assert model.sample_gain(4e6, 160e-6, 150e-6) == pytest.approx(4e6 * 150 / 160)


def test_production_trim_on_the_tester():
    result = trim.trim(model.ModelTester(offset=2.0, step=STEP))
    assert result.code == 13
    assert result.offset_mv == pytest.approx(2.0 - 3 * STEP)


# yield

def statistics(mean, sigma, step=STEP):
    return model.MismatchStatistics(mean, sigma, step, 0.0, [0.0] * 5, 0)


def test_yield_without_spread():
    inside = model.trim_yield(model.drawn_testers(statistics(1.0, 0.0), 300, seed=1))
    assert inside.yield_pct == 100
    assert inside.residual_max == pytest.approx(abs(1.0 - 1 * STEP))

    # beyond the range at code 0, every sample stays 20 - 16 steps away
    outside = model.trim_yield(model.drawn_testers(statistics(20.0, 0.0), 300, seed=1))
    assert outside.yield_pct == 0
    assert outside.residual_max == pytest.approx(20.0 - 16 * STEP)


def test_yield_of_a_wide_spread():
    # Trimmed within 0.6 mV exactly when the offset lies between -15 steps - 0.6 and 16 steps + 0.6.
    sigma = 10.0
    normal = NormalDist(0.0, sigma)
    expected = normal.cdf(16 * STEP + 0.6) - normal.cdf(-15 * STEP - 0.6)
    result = model.trim_yield(model.drawn_testers(statistics(0.0, sigma), 10000, seed=3))
    assert result.yield_pct / 100 == pytest.approx(expected, abs=0.02)


def test_yield_rejects_no_samples():
    with pytest.raises(ValueError):
        model.trim_yield([])


def test_statistics_of_known_samples():
    weights = [[STEP * (1 << bit) for bit in range(5)]] * 3
    result = model.mismatch_statistics([-1.0, 0.0, 1.0], weights)
    assert result.offset_mean == pytest.approx(0.0)
    assert result.offset_sigma == pytest.approx(1.0)
    assert result.step_mean == pytest.approx(STEP)
    assert result.error_sigmas == pytest.approx([0.0] * 5)


# simulation output

def write_code16(folder, names=None, values=None):
    names = names or (["v(out0)", "v(inp0)"]
                      + [f"i({glue.switch_current(0, switch, bit)})" for bit in range(5) for switch in glue.SWITCHES]
                      + [glue.pair_gm(0, side) for side in glue.PAIR])
    values = values or ([1.5002, 0.75]
                        + [51e-9 * (1 << bit) if switch == "xmsa" else 0.0 for bit in range(5) for switch in glue.SWITCHES]
                        + [150e-6, 146e-6])
    write_raw(folder / "code16.raw", "Operating Point", names, [values])


def test_offsets_and_currents_read_back(tmp_path):
    write_code16(tmp_path)
    ((offsets, currents, gm),) = glue.buffer_samples(tmp_path, 1, (16,))
    assert offsets[16] == pytest.approx(0.1)
    assert currents == pytest.approx([51e-9 * (1 << bit) for bit in range(5)])
    assert gm == pytest.approx(148e-6)


def test_missing_output_fails(tmp_path):
    with pytest.raises(glue.ModelError, match="missing"):
        glue.buffer_samples(tmp_path, 1, (16,))


def test_missing_vector_fails(tmp_path):
    write_code16(tmp_path, ["v(out0)"], [1.5])
    with pytest.raises(glue.ModelError, match="v\\(inp0\\)"):
        glue.buffer_samples(tmp_path, 1, (16,))


@pytest.mark.parametrize("damage", ["truncate", "word", "nan", "plot", "variables"])
def test_garbled_output_fails(tmp_path, damage):
    write_code16(tmp_path)
    path = tmp_path / "code16.raw"
    text = path.read_text()
    if damage == "truncate":
        text = text[:text.rindex("\t")]
    elif damage == "word":
        text = text.replace("1.500200000000e+00", "1.5002e+00x")
    elif damage == "nan":
        text = text.replace("1.500200000000e+00", "nan")
    elif damage == "plot":
        text = text.replace("Operating Point", "DC transfer characteristic")
    else:
        text = text.replace("No. Variables: 14", "No. Variables: 16")
    path.write_text(text)
    with pytest.raises(glue.ModelError):
        glue.buffer_samples(tmp_path, 1, (16,))


def test_ngspice_error_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = "* broken\nv1 a 0 1\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(glue.ModelError, match="ngspice failed"):
        glue.simulate(tmp_path, "broken", deck)


# noise

def noise_point(frequency, temperature=27.0, negative=False, lost=False):
    """Output noise powers of a gain-of-2 buffer: the source, a divider of 10 kOhm, and a pair."""
    four_kt = 4 * model.BOLTZMANN * (temperature + model.ZERO_CELSIUS)
    powers = {
        "onoise_rsrc": four_kt * 1e3 * 4,
        "onoise_rsrc_thermal": four_kt * 1e3 * 4,
        "onoise_n.xdut.xdivider.xrf1.nr1": four_kt * 5e3 * 4,
        "onoise_n.xdut.xdivider.xrf1.nr1_body thermal noise": four_kt * 5e3 * 4,
        "onoise_n.xdut.xdivider.xrg1.nr1": four_kt * 5e3 * 4,
        "onoise_n.xdut.xdivider.xrg1.nr1_body thermal noise": four_kt * 5e3 * 4,
        "onoise_n.xdut.xinput.xmi_p.nsg13_hv_pmos": 4 * (20e-9) ** 2,
        "onoise_n.xdut.xinput.xmi_p.nsg13_hv_pmos_idid": 4 * (20e-9) ** 2,
    }
    if negative:
        powers["onoise_n.xdut.xtrim.xmsa4.nsg13_hv_pmos_idid"] = -1e-18
        powers["onoise_n.xdut.xtrim.xmsa4.nsg13_hv_pmos"] = 0.0
    total = sum(value for name, value in powers.items() if not glue.is_component(name, powers))
    if lost:
        total *= 1.5
    return {"frequency": frequency, "inoise_spectrum": total / 4, "onoise_spectrum": total, **powers}


def write_noise(folder, **damage):
    points = [noise_point(frequency, **damage) for frequency in glue.NOISE_FREQUENCIES]
    names = list(points[0])
    write_raw(folder / "noise.raw", glue.NOISE_PLOT, names, [[point[name] for name in names] for point in points])


def test_noise_shares_of_a_known_buffer(tmp_path):
    write_noise(tmp_path)
    figures = glue.noise_figures(tmp_path, 27.0, 10e3)
    source = model.thermal_density(1e3, 27.0)
    divider = model.thermal_density(10e3, 27.0)
    total = math.sqrt(source ** 2 + divider ** 2 + (20e-9) ** 2)
    assert figures["noise_10k_nv"] == pytest.approx(total * 1e9)
    assert figures["noise_source_share_pct"] == pytest.approx(100 * (source / total) ** 2)
    assert figures["noise_divider_share_pct"] == pytest.approx(100 * (divider / total) ** 2)
    assert figures["noise_divider_10k_nv"] == pytest.approx(12.87, abs=0.01)


def test_noise_of_the_wrong_divider_fails(tmp_path):
    write_noise(tmp_path)
    with pytest.raises(glue.ModelError, match="4kTR"):
        glue.noise_figures(tmp_path, 27.0, 20e3)


def test_negative_noise_fails(tmp_path):
    write_noise(tmp_path, negative=True)
    with pytest.raises(glue.ModelError, match="negative"):
        glue.noise_figures(tmp_path, 27.0, 10e3)


def test_noise_that_does_not_add_up_fails(tmp_path):
    write_noise(tmp_path, lost=True)
    with pytest.raises(glue.ModelError, match="adds up"):
        glue.noise_figures(tmp_path, 27.0, 10e3)


def test_noise_missing_fails(tmp_path):
    with pytest.raises(glue.ModelError, match="missing"):
        glue.noise_figures(tmp_path, 27.0, 10e3)


# header

def fake_kit(tmp_path):
    library = tmp_path / "cornerMOShv.lib"
    library.write_text(".LIB mos_tt\n.ENDL mos_tt\n.LIB mos_tt_mismatch\n.ENDL mos_tt_mismatch\n")
    diodes = tmp_path / "cornerDIO.lib"
    diodes.write_text(".LIB dio_tt\n.ENDL dio_tt\n")
    return f".lib {library} mos_tt\n.lib {diodes} dio_tt\n.option seed=1 \n.temp 27\n.param vdd=3.3\n"


def test_mismatch_header(tmp_path):
    header = glue.mismatch_header(fake_kit(tmp_path), 7)
    assert "mos_tt_mismatch" in header
    assert "dio_tt\n" in header
    assert ".option seed=7" in header
    assert glue.nominal_header(header).replace("seed=7", "seed=1 ") == fake_kit(tmp_path)
    assert glue.header_temperature(header) == 27
    assert glue.header_supply(header) == 3.3


def test_header_without_mismatch_fails(tmp_path):
    text = fake_kit(tmp_path).replace("mos_tt", "dio_tt")
    with pytest.raises(glue.ModelError, match="mismatch"):
        glue.mismatch_header(text, 1)
    with pytest.raises(glue.ModelError, match="seed"):
        glue.mismatch_header(fake_kit(tmp_path).replace(".option seed=1 \n", ""), 1)


# yield report

def test_transistor_samples_read_and_fail(tmp_path):
    from seine_drive import yield_report

    for sample, text in ((1, "trim_code = 18\noffset_untrimmed_mv = -1.2959\noffset_trimmed_mv = 0.14113\n"),
                         (2, "trim_code = 16\noffset_untrimmed_mv = garbled\noffset_trimmed_mv = 0.08\n"),
                         (3, "error: offset measurement at code 24 failed\n")):
        (tmp_path / f"tt_sample_{sample}").mkdir()
        (tmp_path / f"tt_sample_{sample}" / "command.log").write_text(text)
    results = yield_report.transistor_samples(tmp_path, 4)
    assert results[1] == {"trim_code": 18, "offset_untrimmed_mv": -1.2959, "offset_trimmed_mv": 0.14113}
    assert "no number" in results[2]
    assert "trim_code" in results[3]
    assert "no command.log" in results[4]
    lines = yield_report.summary(results, 0.6)
    assert lines[0] == "  yield: 25.0 % (1 of 4)"
