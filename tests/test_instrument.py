import ctypes
import math

import pytest

from seine_drive import instrument


class FakeLibrary:
    """libngspice as the session sees it: commands print lines, vectors hold their last value."""

    def __init__(self, session, vectors, printed=None, status=0):
        self.session = session
        self.vectors = vectors
        self.printed = printed or {}
        self.status = status
        self.commands = []
        self._kept = []

    def ngSpice_Command(self, text):
        text = text.decode()
        self.commands.append(text)
        for line in self.printed.get(text.split()[0], []):
            self.session._on_text(line.encode())
        return self.status

    def ngGet_Vec_Info(self, name):
        name = name.decode()
        if name not in self.vectors:
            return None
        values = (ctypes.c_double * 1)(self.vectors[name])
        info = instrument._VectorInfo(name=name.encode(), type=0, flags=0, real=values, complex=None, length=1)
        self._kept.append((values, info))
        return ctypes.pointer(info)


def session(vectors, printed=None, status=0):
    fake = instrument.SpiceSession.__new__(instrument.SpiceSession)
    fake.output, fake.log, fake.exited = [], None, False
    fake.library = FakeLibrary(fake, vectors, printed, status)
    return fake


@pytest.mark.parametrize("out, expected", [(1.5012, 0.6), (1.4988, -0.6)])
def test_offset_is_half_the_output_less_the_input(out, expected):
    tester = instrument.BufferTester(session({"v(out)": out, "v(inp)": 0.75}), 3.3)
    assert tester.measure_offset_mv() == pytest.approx(expected, abs=1e-9)
    assert tester.session.library.commands == ["op"]


def test_code_reaches_the_pins():
    tester = instrument.BufferTester(session({}), 3.3)
    tester.write_code(0b10110)
    assert tester.session.library.commands == [
        "alter vtrim4 dc = 3.3", "alter vtrim3 dc = 0.0", "alter vtrim2 dc = 3.3",
        "alter vtrim1 dc = 3.3", "alter vtrim0 dc = 0.0"]
    with pytest.raises(ValueError):
        tester.write_code(32)


@pytest.mark.parametrize("printed, status", [
    ({"op": ["stderr Error: no convergence in gmin stepping", "stderr op simulation(s) aborted"]}, 0),
    ({"op": ["stdout doAnalyses: iteration limit reached"]}, 0),
    ({}, 1),
])
def test_failed_operating_point_raises(printed, status):
    tester = instrument.BufferTester(session({"v(out)": 1.5, "v(inp)": 0.75}, printed, status), 3.3)
    with pytest.raises(instrument.SpiceError):
        tester.measure_offset_mv()


@pytest.mark.parametrize("vectors", [{"v(inp)": 0.75}, {"v(out)": math.nan, "v(inp)": 0.75}])
def test_missing_or_garbled_output_raises(vectors):
    tester = instrument.BufferTester(session(vectors), 3.3)
    with pytest.raises(instrument.SpiceError):
        tester.measure_offset_mv()
