"""Behavioural model of seine-drive: equations whose parameters come from runs at one corner."""

import math
from dataclasses import dataclass, field

import numpy as np

from seine_drive import trim

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


# noise

def thermal_density(resistance, celsius):
    """Thermal noise of a resistor, V/sqrt(Hz)."""
    return math.sqrt(4 * BOLTZMANN * (celsius + ZERO_CELSIUS) * resistance)


@dataclass
class NoiseBreakdown:
    """Input-referred noise at one frequency, with the density of each group of sources."""

    frequency: float
    total: float
    groups: dict

    def share(self, name):
        return (self.groups[name] / self.total) ** 2


def noise_breakdown(frequency, contributions, gain, groups):
    """contributions: each noise source's power density at the output (V^2/Hz); gain: magnitude
    from the input source to the output; groups: name -> test on the source's name. Powers add,
    and each is referred to the input through the same gain."""
    total = sum(contributions.values())
    densities = {}
    for name, belongs in groups.items():
        power = sum(value for source, value in contributions.items() if belongs(source))
        densities[name] = math.sqrt(power) / gain
    return NoiseBreakdown(frequency, math.sqrt(total) / gain, densities)


# offset and trim yield

TRIM_BITS = 5
TRIM_ZERO = 16


def code_bits(code):
    return [code >> bit & 1 for bit in range(TRIM_BITS)]


def bits_moved(code):
    """Each bit's change from the zero code: +1 set, -1 cleared, 0 alike."""
    return [now - zero for now, zero in zip(code_bits(code), code_bits(TRIM_ZERO))]


def trim_gain(offset_low, offset_high, currents):
    """Input-referred offset per amp steered, mV/A, from the offsets at codes 0 and 31 and the
    current of each bit. Every bit's current moves from FOLD_B to FOLD_A between the two codes."""
    return (offset_high - offset_low) / sum(currents)


def sample_gain(gain, pair_gm, nominal_pair_gm):
    """A sample's offset per amp from the nominal one. The input pair takes up the steered current,
    so the offset it needs goes as one over its transconductance."""
    return gain * nominal_pair_gm / pair_gm


def bit_weights(currents, gain):
    """Offset that each bit adds when it is set, mV."""
    return [gain * current for current in currents]


def offset_at(code, offset, weights):
    """Offset at a code, from the offset at the zero code and the bit weights."""
    return offset + sum(weight * change for weight, change in zip(weights, bits_moved(code)))


def mean_step(weights):
    """The straight line's step through codes 0 and 31."""
    return sum(weights) / ((1 << TRIM_BITS) - 1)


def bit_errors(weights):
    """Each bit's departure from its binary share of the straight line."""
    step = mean_step(weights)
    return [weight - (1 << bit) * step for bit, weight in enumerate(weights)]


class ModelTester:
    """The trim procedure's instrument on a model sample: the offset at the zero code, a step a
    code, and an error on each bit that the code switches on or off."""

    def __init__(self, offset, step, errors=None):
        self.offset = offset
        self.step = step
        self.errors = list(errors) if errors is not None else [0.0] * TRIM_BITS
        self.code = TRIM_ZERO

    @classmethod
    def from_weights(cls, offset, weights):
        return cls(offset, mean_step(weights), bit_errors(weights))

    def write_code(self, code):
        if not 0 <= code < 1 << TRIM_BITS:
            raise ValueError(f"trim code {code} is outside 0 to {(1 << TRIM_BITS) - 1}")
        self.code = code

    def measure_offset_mv(self):
        errors = sum(error * change for error, change in zip(self.errors, bits_moved(self.code)))
        return self.offset + self.step * (self.code - TRIM_ZERO) + errors


@dataclass
class MismatchStatistics:
    """Offset at the zero code and trim DAC of a set of mismatch samples, in mV."""

    offset_mean: float
    offset_sigma: float
    step_mean: float
    step_sigma: float
    error_sigmas: list
    samples: int


def mismatch_statistics(offsets, weights):
    """offsets: each sample's offset at the zero code; weights: each sample's bit weights."""
    offsets = np.asarray(offsets, float)
    weights = np.asarray(weights, float)
    steps = np.array([mean_step(row) for row in weights])
    errors = np.array([bit_errors(row) for row in weights])
    return MismatchStatistics(float(offsets.mean()), float(offsets.std(ddof=1)), float(steps.mean()),
                              float(steps.std(ddof=1)), [float(value) for value in errors.std(axis=0, ddof=1)],
                              len(offsets))


def drawn_testers(statistics, count, seed):
    """Model samples drawn from normal distributions with the statistics' means and sigmas."""
    rng = np.random.default_rng(seed)
    for _ in range(count):
        offset = rng.normal(statistics.offset_mean, statistics.offset_sigma)
        step = rng.normal(statistics.step_mean, statistics.step_sigma)
        errors = rng.normal(0.0, statistics.error_sigmas)
        yield ModelTester(offset, step, errors)


@dataclass
class TrimYield:
    limit: float
    residuals: list = field(default_factory=list)
    codes: list = field(default_factory=list)

    @property
    def samples(self):
        return len(self.residuals)

    @property
    def passed(self):
        return sum(residual <= self.limit for residual in self.residuals)

    @property
    def yield_pct(self):
        return 100 * self.passed / self.samples

    @property
    def residual_max(self):
        return max(self.residuals)


def trim_yield(testers, limit=0.6):
    """Run the production trim on every sample and count those left within the limit (mV)."""
    result = TrimYield(limit)
    for tester in testers:
        trimmed = trim.trim(tester)
        result.residuals.append(abs(trimmed.offset_mv))
        result.codes.append(trimmed.code)
    if not result.residuals:
        raise ValueError("no samples to trim")
    return result
