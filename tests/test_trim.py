import math

import pytest

from seine_drive.trim import TrimError, trim

STEP = 0.7


class Bench:
    """Stand-in for the tester: offset is a function of the code on the trim pins."""

    def __init__(self, offset, broken=None, fault=None):
        self.offset = offset
        self.broken = broken
        self.fault = fault
        self.pins = None
        self.writes = []

    def write_code(self, code):
        assert 0 <= code <= 31 and len(self.writes) < 40
        self.writes.append(code)
        self.pins = code

    def measure_offset_mv(self):
        if self.pins == self.broken:
            self.broken = None
            if self.fault == "nan":
                return math.nan
            raise OSError("SMU compliance")
        return self.offset(self.pins)


def linear(zero, sign=+1):
    return lambda code: sign * STEP * (code - zero)


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("zero, expected", [(20.9, 21), (20.1, 20)])
def test_nearer_bracket(sign, zero, expected):
    bench = Bench(linear(zero, sign))
    result = trim(bench, sign=sign)
    assert result.code == expected
    assert abs(result.offset_mv) == pytest.approx(0.1 * STEP)
    assert result.untrimmed_mv == pytest.approx(sign * STEP * (16 - zero))
    assert not result.at_limit
    assert bench.pins == expected


def test_wrong_sign_is_flagged():
    bench = Bench(linear(20.9, -1))
    result = trim(bench, sign=+1)
    assert result.at_limit
    assert abs(result.offset_mv) > 10


def test_residual_picks_smaller_bracket():
    # sign-only search stops on code 20 at +0.62 mV, code 21 sits at -0.08 mV
    bench = Bench(lambda code: 0.62 - STEP * (code - 20))
    result = trim(bench, sign=-1)
    assert result.measurements[-2] == (20, pytest.approx(0.62))
    assert result.code == 21
    assert abs(result.offset_mv) < 0.6


def major_carry(lower, upper):
    # DNL at the 15 to 16 carry moves code 16 below code 15
    return lambda code: STEP * (code - 15) + lower if code <= 15 else STEP * (code - 16) + upper


@pytest.mark.parametrize("lower, upper, expected", [(-0.1, -0.5, 17), (0.5, 0.3, 14)])
def test_non_monotonic_carry(lower, upper, expected):
    offset = major_carry(lower, upper)
    assert offset(16) < offset(15)

    bench = Bench(offset)
    result = trim(bench)

    (first, first_mv), (second, second_mv) = result.measurements[-2:]
    assert second == first + 1
    assert result.code == expected
    assert result.code in (first, second)
    assert abs(result.offset_mv) == min(abs(first_mv), abs(second_mv))
    assert bench.pins == result.code
    assert len(bench.writes) <= 8


@pytest.mark.parametrize("untrimmed, end", [(15.0, 0), (-15.0, 31)])
def test_outside_span(untrimmed, end):
    bench = Bench(lambda code: untrimmed + STEP * (code - 16))
    result = trim(bench)
    assert result.code == end
    assert result.at_limit
    assert bench.pins == end
    assert result.offset_mv == pytest.approx(untrimmed + STEP * (end - 16))


def test_zero_at_end_code_is_not_a_limit():
    result = trim(Bench(lambda code: STEP * code))
    assert result.code == 0 and result.offset_mv == 0
    assert not result.at_limit


# Sequence for a zero at 20.9: 16, 24, 20, 22, 21, then 20 and 21 compared.
@pytest.mark.parametrize("fault", ["raise", "nan"])
@pytest.mark.parametrize("broken, last_good", [(24, 16), (21, 22)])
def test_failed_measurement(fault, broken, last_good):
    bench = Bench(linear(20.9), broken=broken, fault=fault)
    with pytest.raises(TrimError, match=f"code {broken}"):
        trim(bench)
    assert bench.pins == last_good


def test_failed_final_write_is_a_trim_error():
    class Stuck(Bench):
        def write_code(self, code):
            if len(self.writes) >= 7:
                raise OSError("pin driver stuck")
            super().write_code(code)

    bench = Stuck(linear(20.4))
    with pytest.raises(TrimError, match="final code"):
        trim(bench)
