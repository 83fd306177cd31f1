"""Production offset trim: binary search on the trim DAC code, then the better of the two bracketing codes."""

import math
from dataclasses import dataclass, field
from typing import Protocol


class TrimError(RuntimeError):
    pass


class Instrument(Protocol):
    def write_code(self, code: int) -> None: ...

    def measure_offset_mv(self) -> float: ...


@dataclass
class TrimResult:
    code: int
    offset_mv: float
    untrimmed_mv: float
    at_limit: bool
    measurements: list = field(default_factory=list)


def trim(instrument, sign=+1, bits=5, start=16):
    if sign not in (+1, -1):
        raise ValueError(f"sign must be +1 or -1, got {sign}")
    top = (1 << bits) - 1
    measurements = []
    last_good = start

    def fail(message, cause=None):
        # Put the pins back at the last good code. A failure there must not hide the first one.
        try:
            instrument.write_code(last_good)
        except Exception:
            pass
        raise TrimError(message) from cause

    def measure(code):
        nonlocal last_good
        try:
            instrument.write_code(code)
            value = float(instrument.measure_offset_mv())
        except Exception as error:
            fail(f"offset measurement at code {code} failed: {error}", error)
        if not math.isfinite(value):
            fail(f"offset measurement at code {code} returned {value}")
        last_good = code
        measurements.append((code, value))
        return value

    untrimmed = measure(start)

    # successive approximation, a bit stays set while the offset is still on the low side
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        value = untrimmed if trial == start else measure(trial)
        if sign * value < 0:
            code = trial

    # compare both codes around the crossing
    low = measure(code)
    candidates = [(code, low)]
    if code < top:
        candidates.append((code + 1, measure(code + 1)))
    chosen, offset = min(candidates, key=lambda pair: abs(pair[1]))
    at_limit = (code == 0 and sign * low > 0) or (code == top and sign * low < 0)

    try:
        instrument.write_code(chosen)
    except Exception as error:
        fail(f"writing the final code {chosen} failed: {error}", error)
    return TrimResult(chosen, offset, untrimmed, at_limit, measurements)
