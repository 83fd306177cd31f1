"""Behavioural model of seine-drive: loop gain, output stage, closed-loop distortion, noise, offset and trim yield."""

import math
from dataclasses import dataclass, field

import numpy as np

from seine_drive import trim

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


class ModelError(ValueError):
    pass


def _laplace(frequency):
    return 2j * np.pi * np.asarray(frequency, dtype=float)


# Loop gain
#
# T(f) = beta(f) A(f), with
#   A(f) = A0 (1 + s/wz) / ((1 + s/w1) (1 + s/w2))   dominant pole, output pole, class-AB zero
#   beta(f) = beta0 / (1 + s/wf)                      divider into the input pair's capacitance
# A zero frequency below 0 stands for a right-half-plane zero.

@dataclass
class Loop:
    dc_gain: float
    dominant_pole_hz: float
    output_pole_hz: float
    zero_hz: float
    beta: float
    feedback_pole_hz: float


def first_order(frequency, zero_hz, pole_hz):
    """(1 + s/wz) / (1 + s/wp); an infinite frequency drops its term."""
    s = _laplace(frequency)
    numerator = 1 + s / (2 * np.pi * zero_hz) if math.isfinite(zero_hz) else 1
    denominator = 1 + s / (2 * np.pi * pole_hz) if math.isfinite(pole_hz) else 1
    return numerator / denominator


def open_loop_gain(frequency, loop):
    return (loop.dc_gain * first_order(frequency, loop.zero_hz, loop.dominant_pole_hz)
            * first_order(frequency, math.inf, loop.output_pole_hz))


def feedback_factor(frequency, loop):
    return loop.beta * first_order(frequency, math.inf, loop.feedback_pole_hz)


def loop_gain(frequency, loop):
    return feedback_factor(frequency, loop) * open_loop_gain(frequency, loop)


def closed_loop_gain(frequency, loop):
    return open_loop_gain(frequency, loop) / (1 + loop_gain(frequency, loop))


# Loop fit

@dataclass
class Fit:
    loop: Loop
    residual_db: float
    residual_deg: float
    beta_residual_db: float


def _levenberg_marquardt(function, start, iterations=200):
    """Least squares of a real residual vector over real parameters, numerical Jacobian."""
    def residual(parameters):
        try:
            with np.errstate(all="ignore"):
                return function(parameters)
        except (OverflowError, ZeroDivisionError, ValueError):
            return np.full(size, np.inf)

    size = function(np.array(start, dtype=float)).size
    parameters = np.array(start, dtype=float)
    error = residual(parameters)
    cost = error @ error
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((error.size, parameters.size))
        for k in range(parameters.size):
            step = 1e-6 * max(1.0, abs(parameters[k]))
            shifted = parameters.copy()
            shifted[k] += step
            jacobian[:, k] = (residual(shifted) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        improved = False
        while damping < 1e12:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = parameters + change
            trial_error = residual(trial)
            trial_cost = trial_error @ trial_error
            if np.isfinite(trial_cost) and trial_cost < cost:
                parameters, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 10, 1e-12)
                improved = True
                break
            damping *= 10
        if not improved or np.max(np.abs(change)) < 1e-10:
            break
    return parameters, cost


def _log_ratio(model, measured):
    ratio = np.log(model / measured)
    return np.concatenate([ratio.real, ratio.imag])


def feedback_network(out, fb, inn, probe_current):
    """beta(f) of the divider loaded by INN, from the voltage-injection run of the Tian probe.
    There FB = beta0 OUT - Rth i, with i the probe current into INN, which fixes beta0 and the
    divider's Thevenin resistance Rth by least squares. With the loop closed INN is FB, so
    beta(f) = beta0 / (1 + Rth Y), Y = i / INN."""
    columns = np.stack([out, -probe_current], axis=1)
    matrix = np.concatenate([columns.real, columns.imag])
    vector = np.concatenate([fb.real, fb.imag])
    (beta, thevenin), *_ = np.linalg.lstsq(matrix, vector, rcond=None)
    return beta / (1 + thevenin * probe_current / inn)


def fit_feedback(frequency, feedback):
    """beta0 / (1 + s/wf) to the loaded divider's transfer."""
    beta = float(abs(feedback[0]))
    phase = -np.angle(feedback[-1])
    pole = frequency[-1] / math.tan(phase) if 1e-6 < phase < math.pi / 2 else 1e12

    def residual(parameters):
        model = math.exp(parameters[0]) * first_order(frequency, math.inf, math.exp(parameters[1]))
        return _log_ratio(model, feedback)

    parameters, _ = _levenberg_marquardt(residual, [math.log(beta), math.log(pole)])
    return math.exp(parameters[0]), math.exp(parameters[1])


def fit_loop(frequency, measured_loop_gain, feedback):
    """Loop parameters from an AC run of the open loop: T(f) from the Tian probe and beta(f) = FB/OUT
    of the same run. A(f) = T/beta is fitted on log magnitude and phase."""
    frequency = np.asarray(frequency, dtype=float)
    measured_loop_gain = np.asarray(measured_loop_gain, dtype=complex)
    feedback = np.asarray(feedback, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 8 or measured_loop_gain.shape != frequency.shape \
            or feedback.shape != frequency.shape:
        raise ModelError("the loop fit needs at least 8 frequencies and equal-length records")
    if not all(np.all(np.isfinite(array)) for array in (frequency, measured_loop_gain, feedback)):
        raise ModelError("the loop fit input is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("the loop fit frequencies do not increase")

    beta, feedback_pole = fit_feedback(frequency, feedback)
    beta_fitted = beta * first_order(frequency, math.inf, feedback_pole)
    beta_residual = float(np.sqrt(np.mean((20 * np.log10(np.abs(beta_fitted / feedback))) ** 2)))
    gain = measured_loop_gain / beta_fitted

    # starting points: DC gain, the -3 dB point and a few guesses for the pole and zero above crossover
    dc_gain = float(abs(gain[0]))
    below = np.flatnonzero(np.abs(gain) < dc_gain / math.sqrt(2))
    dominant = float(frequency[below[0]]) if below.size else float(frequency[0])
    unity = dc_gain * dominant

    def unpack(parameters, sign):
        return Loop(math.exp(parameters[0]), math.exp(parameters[1]), math.exp(parameters[2]),
                    sign * math.exp(parameters[3]), beta, feedback_pole)

    best = None
    for output_pole in (0.5 * unity, unity, 3 * unity):
        for zero in (unity, 5 * unity):
            for sign in (1.0, -1.0):
                def residual(parameters, sign=sign):
                    return _log_ratio(open_loop_gain(frequency, unpack(parameters, sign)), gain)

                start = [math.log(dc_gain), math.log(dominant), math.log(output_pole), math.log(zero)]
                parameters, cost = _levenberg_marquardt(residual, start)
                if best is None or cost < best[0]:
                    best = (cost, unpack(parameters, sign))
    loop = best[1]

    ratio = loop_gain(frequency, loop) / measured_loop_gain
    return Fit(loop,
               residual_db=float(np.sqrt(np.mean((20 * np.log10(np.abs(ratio))) ** 2))),
               residual_deg=float(np.sqrt(np.mean(np.degrees(np.angle(ratio)) ** 2))),
               beta_residual_db=beta_residual)


# Output stage
#
# The stage, with its Miller loop closed by Cc, is taken as the polynomial
#   y = x + a2 x^2 + a3 x^3   (x and y in volts about the operating point, a1 = 1)
# whose HD2 and HD3 at the test amplitude and frequency are those of a transient with Cc in
# place. For x = X cos(wt), HD2 = a2 X / 2 and HD3 = a3 X^2 / 4 to first order.
# A DC transfer leaves Cc open, so its harmonics are the output pair's alone and must still be
# divided by the Miller loop. The model bench fits the polynomial to the stage driven at FOLD_B,
# as the block bench, and to the stage driven through the input pair with the loop's common
# mode, which the loop divides; the DC transfer shows how much of the stage is the pair's.

@dataclass
class Stage:
    a2: float
    a3: float
    amplitude: float


def stage_from_harmonics(harmonics, amplitude):
    """The stage polynomial from complex harmonics [H1, H2, H3, ...] of a transient. The sign of each
    coefficient follows the part of the harmonic in phase with the fundamental's own harmonic."""
    harmonics = np.asarray(harmonics, dtype=complex)
    if harmonics.size < 3 or not abs(harmonics[0]) > 0:
        raise ModelError("the stage needs a fundamental, HD2 and HD3")
    fundamental_phase = np.angle(harmonics[0])
    signs = [1.0 if math.cos(np.angle(harmonics[k - 1]) - k * fundamental_phase) >= 0 else -1.0 for k in (2, 3)]
    hd2, hd3 = abs(harmonics[1]) / abs(harmonics[0]), abs(harmonics[2]) / abs(harmonics[0])
    return Stage(a2=signs[0] * 2 * hd2 / amplitude, a3=signs[1] * 4 * hd3 / amplitude**2, amplitude=amplitude)


def stage_from_transfer(gate, out, centre, amplitude=1.0):
    """The output pair's polynomial, in volts at OUT, from a DC transfer of OUT against the PMOS
    gate, fitted as a cubic over the points within 5 % beyond +-amplitude of OUT's centre level."""
    gate, out = (np.asarray(values, dtype=float) for values in (gate, out))
    if gate.ndim != 1 or gate.shape != out.shape or not (np.all(np.isfinite(gate)) and np.all(np.isfinite(out))):
        raise ModelError("the transfer needs two finite records of equal length")
    middle = int(np.argmin(np.abs(out - centre)))
    x, y = gate - gate[middle], out - out[middle]
    keep = np.abs(y) <= 1.05 * amplitude
    if keep.sum() < 20 or y[keep].min() > -0.95 * amplitude or y[keep].max() < 0.95 * amplitude:
        raise ModelError(f"the transfer does not cover +-{amplitude:g} V at OUT with 20 points or more")
    _, b1, b2, b3 = np.polynomial.polynomial.polyfit(x[keep], y[keep], 3)
    return Stage(a2=b2 / b1**2, a3=b3 / b1**3, amplitude=amplitude)


def local_loop_gain(drive_ratio, inject_ratio):
    """The Miller loop around the output pair, from v(out) / v(gp) with the stage driven at its
    input and v(gp) / v(out) with a current driven into OUT, so that Cc and the gate's own
    capacitance divide as they do in the loop."""
    return -np.asarray(drive_ratio) * np.asarray(inject_ratio)


def miller_closed_harmonics_dbc(stage_dbc, local_at_harmonics):
    """The output pair's own harmonics, each divided by the Miller loop at its frequency."""
    return [value - db(abs(1 + local)) for value, local in zip(stage_dbc, local_at_harmonics)]


def polynomial(stage, x):
    return x + stage.a2 * x**2 + stage.a3 * x**3


def stage_harmonics_dbc(stage, amplitude=None):
    """HD2 and HD3 of the polynomial driven for the given output amplitude, exactly."""
    amplitude = stage.amplitude if amplitude is None else amplitude
    fundamental = amplitude + 0.75 * stage.a3 * amplitude**3
    return (db(abs(0.5 * stage.a2 * amplitude**2) / abs(fundamental)),
            db(abs(0.25 * stage.a3 * amplitude**3) / abs(fundamental)))


# Closed loop, closed form
#
# Each harmonic that the stage makes inside the loop leaves it divided by |1 + T(k f)|.

def closed_loop_harmonics_dbc(stage_dbc, frequency, loop):
    """Closed-loop HD2, HD3, ... from the stage's, in dBc."""
    return [value - db(abs(1 + loop_gain(k * frequency, loop))) for k, value in enumerate(stage_dbc, start=2)]


def total_dbc(harmonics_dbc):
    return 10 * math.log10(sum(10 ** (value / 10) for value in harmonics_dbc))


def thd_error_db(model_db, transistor_db):
    """Agreement of the model with the transistors, as a magnitude."""
    return abs(model_db - transistor_db)


def db(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


# Closed loop, time domain
#
# The fitted loop in discrete time (bilinear, one first-order section a pole), with the
# stage polynomial at the output of A(f). The divider and A(f) both pass a share of their
# input straight through, so each step solves out = P(x), x = A(vin - beta out) by Newton.

class _Section:
    """(1 + s/wz) / (1 + s/wp) by the bilinear transform at sample rate fs."""

    def __init__(self, zero_hz, pole_hz, rate):
        k = 2 * rate
        n = k / (2 * math.pi * zero_hz) if math.isfinite(zero_hz) else 0.0
        d = k / (2 * math.pi * pole_hz) if math.isfinite(pole_hz) else 0.0
        self.b0 = (1 + n) / (1 + d)
        self.b1 = (1 - n) / (1 + d)
        self.a1 = (1 - d) / (1 + d)
        self.state = 0.0

    def update(self, u, y):
        self.state = self.b1 * u - self.a1 * y


def simulate(loop, stage, frequency, amplitude, periods, points, settle_periods=2):
    """Output of the closed loop driven by amplitude sin(2 pi f t) at the input, sampled at points / periods
    per period, after settle_periods periods. Returns the last `points` samples."""
    if points % periods:
        raise ModelError("points must hold a whole number of periods")
    rate = frequency * points / periods
    forward = [_Section(loop.zero_hz, loop.dominant_pole_hz, rate), _Section(math.inf, loop.output_pole_hz, rate)]
    divider = _Section(math.inf, loop.feedback_pole_hz, rate)
    gain, beta, a2, a3 = loop.dc_gain, loop.beta, stage.a2, stage.a3
    first, second = forward
    total = points + settle_periods * points // periods
    phase = 2 * math.pi * frequency / rate
    out = np.empty(total)
    x = 0.0
    for n in range(total):
        vin = amplitude * math.sin(phase * n)
        # x = gain * (first.b0 * second.b0 * e + second.b0 * first.state + second.state),
        # e = vin - beta * (divider.b0 * y + divider.state)
        through = gain * first.b0 * second.b0
        offset = gain * (second.b0 * first.state + second.state)
        feedback_through = beta * divider.b0
        error_offset = vin - beta * divider.state
        for _ in range(20):
            y = x + a2 * x * x + a3 * x * x * x
            g = x - through * (error_offset - feedback_through * y) - offset
            slope = 1 + through * feedback_through * (1 + 2 * a2 * x + 3 * a3 * x * x)
            delta = g / slope
            x -= delta
            if abs(delta) < 1e-15:
                break
        y = x + a2 * x * x + a3 * x * x * x
        e = error_offset - feedback_through * y

        # section states after the step
        y1 = first.b0 * e + first.state
        first.update(e, y1)
        y2 = second.b0 * y1 + second.state
        second.update(y1, y2)
        divider.update(y, divider.b0 * y + divider.state)
        out[n] = y
    return out[-points:]


# Spectra

@dataclass
class Spectrum:
    harmonics_dbc: list
    thd_db: float
    sfdr_db: float
    fundamental: float


def coherent_spectrum(record, periods, harmonics=9):
    """THD and SFDR of a record that holds exactly `periods` periods, uniformly sampled."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or not np.all(np.isfinite(record)):
        raise ModelError("the record is not a finite 1-D array")
    count = record.size
    if count < 2 * periods * (harmonics + 1):
        raise ModelError(f"{count} points are too few for {harmonics} harmonics over {periods} periods")
    amplitudes = np.abs(np.fft.rfft(record)) * 2 / count
    fundamental = amplitudes[periods]
    if not fundamental > 0:
        raise ModelError("no fundamental in the record")
    bins = periods * np.arange(2, harmonics + 1)
    ratios = amplitudes[bins] / fundamental
    with np.errstate(divide="ignore"):
        dbc = [float(value) for value in 20 * np.log10(ratios)]
    spurs = np.delete(amplitudes[1:], periods - 1)
    return Spectrum(dbc, float(10 * np.log10(max(np.sum(ratios**2), 1e-300))),
                    float(20 * np.log10(fundamental / max(spurs.max(), 1e-300))), float(fundamental))


def fitted_harmonics(time, signal, frequency, start, count=5, trend=2):
    """Complex harmonics 1..count of a transient from `start` on, by least squares with a polynomial trend.
    An open-loop bench drifts by a few millivolts over the record, and a plain FFT of a drift
    leaks into every bin at -75 dBc or so, so the trend is fitted with the harmonics."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    keep = time >= start
    time, signal = time[keep], signal[keep]
    if time.size < 4 * (count + trend + 1):
        raise ModelError(f"{time.size} samples after {start:g} s are too few")
    if (time[-1] - time[0]) * frequency < 1.5:
        raise ModelError(f"the window holds {(time[-1] - time[0]) * frequency:.2f} periods, at least 1.5 are needed")

    # samples weighted by their share of the window, since the steps are uneven
    weight = np.sqrt(np.gradient(time))
    centred = (time - time.mean()) / (time[-1] - time[0])
    columns = [centred**power for power in range(trend + 1)]
    for k in range(1, count + 1):
        angle = 2 * np.pi * k * frequency * time
        columns += [np.cos(angle), np.sin(angle)]
    matrix = np.stack(columns, axis=1)
    solution, *_ = np.linalg.lstsq(matrix * weight[:, None], signal * weight, rcond=None)
    cosine, sine = solution[trend + 1::2], solution[trend + 2::2]
    return cosine - 1j * sine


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
