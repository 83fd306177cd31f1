"""Noise, offset and trim-yield figures of the model, from runs of the whole buffer at one corner."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from seine_drive import instrument, measure, model

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "netlist/seine_drive.spice"

NOISE_FREQUENCIES = (1e3, 10e3, 100e3)
TRIM_CODES = (16, 0, 15, 31)
MISMATCH_SAMPLES = 60
YIELD_SAMPLES = 1000
YIELD_SEED = 1
TRIM_LIMIT_MV = 0.6

# noise sources of the buffer's divider, as ngspice names them
DIVIDER_DEVICES = ".xdut.xdivider."

# spectral densities in V^2/Hz, as sqrnoise writes them
NOISE_PLOT = "Noise Spectral Density Curves - (V^2 or A^2)/Hz"

# sanity bounds on the noise run
SUM_TOLERANCE = 0.01
THERMAL_TOLERANCE = 0.1
# a sample beyond this is taken for a failed operating point
OFFSET_BOUND_MV = 25
# largest miss of the bit-current model on the nominal buffer, as a share of the step
CARRY_TOLERANCE = 0.05

# A singular matrix on the way through gmin stepping is not among these: every operating point
# at a new trim code passes through one, and the stepping then completes. Its failure is caught.
FAILURES = re.compile(r"error|failed|timestep too small|could not find|not found|aborted|iteration limit|"
                      r"no such vector|zero length|no convergence", re.I)

HEAD = """* {title}
.include {header}
.include {netlist}
.include {top}

vsup vdd 0 {supply}
vsrc src 0 dc 0.75 ac 1
vmid mid 0 1.5

* trim pins, at code 16
vtrim4 trim4 0 {supply}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

"""

# one buffer with the 1 kOhm source and the rated load, named by its suffix
BUFFER = """rsrc{k} src inp{k} 1k
xdut{k} vdd 0 inp{k} out{k} trim4 trim3 trim2 trim1 trim0 seine_drive
rload{k} out{k} mid 10k
cload{k} out{k} mid 20p
"""

# the divider alone at the output's mid-scale level, for its resistance
DIVIDER = """vcheck dout 0 1.5
xcheck dout dfb 0 dout seine_divider
"""

TAIL = """
.option method=gear reltol=1e-4{options}
.control
set filetype=ascii
{steps}
.endc
.end
"""

# The two switches of a bit carry its units' current to FOLD_A or FOLD_B.
SWITCHES = ("xmsa", "xmsb")
PAIR = ("xmi_p", "xmi_n")


class ModelError(RuntimeError):
    pass


@dataclass
class Nominal:
    """What the mismatch samples take from the nominal buffer: offset per amp (mV/A), pair gm and
    the nets at code 16 as their starting point."""

    gain: float
    gm: float
    nets: dict


# decks

def switch_current(k, switch, bit):
    return f"@n.xdut{k}.xtrim.{switch}{bit}.nsg13_hv_pmos[ids]"


def pair_gm(k, side):
    return f"@n.xdut{k}.xinput.{side}.nsg13_hv_pmos[gm]"


def noise_deck(header, netlist, supply):
    low, high = NOISE_FREQUENCIES[0], NOISE_FREQUENCIES[-1]
    # The noise run comes first, so its plots are noise1 and noise2.
    steps = ["set sqrnoise", f"noise v(out) vsrc dec 1 {low:g} {high:g} 1", "setplot noise1", "write noise.raw",
             "op", "write divider.raw"]
    head = HEAD.format(title="model: noise of the buffer at code 16", header=header, netlist=netlist, top=TOP,
                       supply=supply)
    return head + BUFFER.format(k="") + DIVIDER + TAIL.format(options="", steps="\n".join(steps))


def code_steps(code, supply):
    return [f"alter vtrim{bit} dc = {supply if code >> bit & 1 else 0}" for bit in range(4, -1, -1)]


def buffers_deck(title, header, netlist, supply, copies, codes, nodeset=None, everything=False):
    """Copies of the buffer on shared pins, an operating point at each code. Unless everything is
    asked for, only the offset nets and the switch currents are kept, to hold the files small."""
    head = HEAD.format(title=title, header=header, netlist=netlist, top=TOP, supply=supply)
    buffers = []
    for k in range(copies):
        saves = ["all"] if everything else [f"v(out{k})", f"v(inp{k})"]
        saves += [switch_current(k, switch, bit) for bit in range(model.TRIM_BITS) for switch in SWITCHES]
        saves += [pair_gm(k, side) for side in PAIR]
        buffers.append(BUFFER.format(k=k) + ".save " + " ".join(saves) + "\n")

    # A start from the nominal solution saves the gmin stepping. ngspice cannot take it with KLU,
    # and without KLU the time grows faster than the number of copies, so such a deck holds one.
    if nodeset:
        if copies != 1:
            raise ModelError("a deck with a nodeset holds one buffer")
        buffers += [f".nodeset v({net})={value:.9g}\n" for net, value in nodeset.items()]
    steps = []
    for code in codes:
        steps += code_steps(code, supply) + ["op", f"write code{code}.raw"]
    # The 1 POhm shunt keeps the nominal deck's code 15 off the transient fallback at ss_cold.
    options = " rshunt=1e15" if nodeset else " klu"
    return head + "".join(buffers) + TAIL.format(options=options, steps="\n".join(steps))


def library_sections(path):
    text = Path(path).read_text(errors="replace")
    return {name.lower() for name in re.findall(r"(?im)^\s*\.lib\s+(\S+)\s*$", text)}


def mismatch_header(text, seed):
    """The corner's header with each model library on its mismatch section, where it has one,
    and the given seed."""
    changed = []

    def section(match):
        path, name = match.group(2), match.group(3)
        if name.lower().endswith("_mismatch"):
            return match.group(0)
        if f"{name.lower()}_mismatch" not in library_sections(path):
            return match.group(0)
        changed.append(name)
        return f"{match.group(1)}{path} {name}_mismatch"

    text = re.sub(r"(?im)^(\.lib\s+)(\S+)\s+(\S+)[ \t]*$", section, text)
    if not any(name.lower().startswith("mos_") for name in changed):
        raise ModelError("the header has no MOS library with a mismatch section")
    text, seeds = re.subn(r"(?im)^\.option\s+seed\s*=\s*\S+.*$", f".option seed={seed}", text)
    if seeds != 1:
        raise ModelError(f"the header sets the seed {seeds} times, once expected")
    return text


def nominal_header(text):
    """A sample's header on the nominal sections of the same corner."""
    return re.sub(r"(?im)^(\.lib\s+\S+\s+\S+)_mismatch[ \t]*$", r"\1", text)


def header_value(text, pattern, name):
    found = re.findall(pattern, text)
    if len(found) != 1:
        raise ModelError(f"the header sets the {name} {len(found)} times, once expected")
    try:
        return float(found[0])
    except ValueError as error:
        raise ModelError(f"the header's {name} '{found[0]}' is not a number") from error


def header_temperature(text):
    return header_value(text, r"(?im)^\.temp\s+(\S+)", "temperature")


def header_supply(text):
    return header_value(text, r"(?im)^\.param\s+vdd\s*=\s*(\S+)", "supply")


# runs

def simulate(folder, name, deck):
    """Run one deck in batch. Any failure line, a non-zero exit or a stalled run fails."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True)
    except OSError as error:
        raise ModelError(f"{name}: ngspice did not run: {error}") from error
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    bad = [line.strip() for line in (done.stdout + done.stderr).splitlines() if FAILURES.search(line)]
    if done.returncode != 0 or bad:
        raise ModelError(f"{name}: ngspice failed (exit {done.returncode}): {' | '.join(bad[:5])}")


def read_raw(path, plot):
    """An ASCII raw file of the named plot as a list of points, each a dict of vector name to value."""
    try:
        vectors = measure.read_raw(path, plot)
    except measure.MeasurementError as error:
        raise ModelError(str(error)) from error
    points = len(next(iter(vectors.values())))
    return [{name: float(values[point]) for name, values in vectors.items()} for point in range(points)]


def vector(point, name, source):
    if name not in point:
        raise ModelError(f"{source}: vector {name} is missing")
    return point[name]


def operating_point(folder, code):
    name = f"code{code}.raw"
    table = read_raw(folder / name, "Operating Point")
    if len(table) != 1:
        raise ModelError(f"{name} has {len(table)} points, one expected")
    return table[0]


def offset_mv(point, k, source):
    return (vector(point, f"v(out{k})", source) / 2 - vector(point, f"v(inp{k})", source)) * 1000


def bit_currents(point, k, source):
    """Current of each bit's units, whichever way its switches send it, A."""
    # the raw file writes a saved device current as i(@...)
    return [sum(abs(vector(point, f"i({switch_current(k, switch, bit)})", source)) for switch in SWITCHES)
            for bit in range(model.TRIM_BITS)]


def transconductance(point, k, source):
    """Mean gm of the input pair, S."""
    return sum(vector(point, pair_gm(k, side), source) for side in PAIR) / len(PAIR)


def buffer_samples(folder, copies, codes):
    """Offset at each code, and bit currents and pair gm at code 16, of every copy."""
    points = {code: operating_point(folder, code) for code in codes}
    samples = []
    for k in range(copies):
        offsets = {code: offset_mv(point, k, f"code{code}.raw") for code, point in points.items()}
        samples.append((offsets, bit_currents(points[16], k, "code16.raw"), transconductance(points[16], k, "code16.raw")))
    return samples


def divider_resistance(folder):
    """Rf parallel Rg from the divider alone: 1.5 V across it, its current and its tap."""
    table = read_raw(folder / "divider.raw", "Operating Point")
    current = abs(vector(table[0], "i(vcheck)", "divider.raw"))
    tap = vector(table[0], "v(dfb)", "divider.raw") / 1.5
    if current <= 0 or not 0 < tap < 1:
        raise ModelError(f"the divider check reads {current:g} A and a tap at {tap:g}")
    return 1.5 / current * tap * (1 - tap)


# noise

def is_component(name, names):
    """ngspice lists each device's noise and then its parts, as the device's name plus a suffix."""
    stem = name
    while "_" in stem:
        stem = stem.rsplit("_", 1)[0]
        if stem in names:
            return True
    return False


def noise_figures(folder, temperature, divider_resistance):
    table = read_raw(folder / "noise.raw", NOISE_PLOT)
    if len(table) != len(NOISE_FREQUENCIES):
        raise ModelError(f"noise.raw has {len(table)} frequencies, {len(NOISE_FREQUENCIES)} expected")
    figures = {}
    for point, expected in zip(table, NOISE_FREQUENCIES):
        frequency = vector(point, "frequency", "noise.raw")
        if abs(frequency / expected - 1) > 1e-6:
            raise ModelError(f"noise.raw: frequency {frequency:g} Hz, {expected:g} Hz expected")
        output = vector(point, "onoise_spectrum", "noise.raw")
        referred = vector(point, "inoise_spectrum", "noise.raw")
        sources = {name for name in point if name.startswith("onoise_") and name != "onoise_spectrum"}
        devices = {name: point[name] for name in sources if not is_component(name, sources)}
        if "onoise_rsrc" not in devices or not any(DIVIDER_DEVICES in name for name in devices):
            raise ModelError("noise.raw lacks the source resistor or the divider")

        # A device with negative noise power would pull the total down unseen.
        negative = sorted(name for name in sources if point[name] < 0)
        if negative:
            raise ModelError(f"negative noise power at {frequency:g} Hz: {', '.join(negative[:5])}")
        if abs(sum(devices.values()) / output - 1) > SUM_TOLERANCE:
            raise ModelError(f"the devices' noise adds up to {sum(devices.values()) / output:.4f} of the total "
                             f"at {frequency:g} Hz")
        gain = math.sqrt(output / referred)
        groups = {"divider": lambda name: DIVIDER_DEVICES in name, "source": lambda name: name == "onoise_rsrc"}
        breakdown = model.noise_breakdown(frequency, devices, gain, groups)
        thermal = sum(point[name] for name in sources if DIVIDER_DEVICES in name and "thermal" in name)
        thermal_density = math.sqrt(thermal) / gain
        if abs(breakdown.total / math.sqrt(referred) - 1) > SUM_TOLERANCE:
            raise ModelError(f"input-referred total {breakdown.total:g} against ngspice's {math.sqrt(referred):g}")

        # shares are of the input-referred noise power, the plain names at 10 kHz
        label = f"{frequency / 1e3:g}k"
        suffix = "" if frequency == 10e3 else f"_{label}"
        figures[f"noise_{label}_nv"] = breakdown.total * 1e9
        figures[f"noise_divider_share{suffix}_pct"] = 100 * breakdown.share("divider")
        figures[f"noise_source_share{suffix}_pct"] = 100 * breakdown.share("source")
        if frequency != 10e3:
            continue

        # Both resistors must give 4kTR through the same referral, else the shares are wrong.
        source_expected = model.thermal_density(1e3, temperature)
        divider_expected = model.thermal_density(divider_resistance, temperature)
        if abs(breakdown.groups["source"] / source_expected - 1) > THERMAL_TOLERANCE:
            raise ModelError(f"the 1 kOhm source gives {breakdown.groups['source'] * 1e9:.3f} nV/sqrt(Hz), "
                             f"4kTR gives {source_expected * 1e9:.3f}")
        if abs(thermal_density / divider_expected - 1) > THERMAL_TOLERANCE:
            raise ModelError(f"the divider's thermal noise is {thermal_density * 1e9:.3f} nV/sqrt(Hz), "
                             f"4kTR of {divider_resistance:.0f} Ohm gives {divider_expected * 1e9:.3f}")
        figures["noise_divider_10k_nv"] = breakdown.groups["divider"] * 1e9
        figures["noise_source_10k_nv"] = breakdown.groups["source"] * 1e9
        figures["noise_divider_thermal_10k_nv"] = thermal_density * 1e9
        figures["divider_parallel_kohm"] = divider_resistance / 1e3
    return figures


# figures

def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    instrument.spiceinit(folder)
    return folder


def noise_run(folder, header, netlist, supply):
    simulate(prepare(folder), "noise", noise_deck(header, netlist, supply))
    return noise_figures(folder, header_temperature(header.read_text()), divider_resistance(folder))


def idle_nets(supply):
    """The nominal buffer's loop and reference near their levels at code 16. Without them gmin
    stepping fails at ff_hot once the isolation resistor is in, though source stepping then solves."""
    return {"out0": 1.5, "xdut0.drive": 1.5, "xdut0.fb": 0.75, "xdut0.xbias.ref_res": 0.2,
            "xdut0.xbias.ref_gate_n": 1.0, "xdut0.xbias.ref_gate_p": supply - 1.2}


def trim_run(folder, header, netlist, supply):
    """The nominal buffer at several codes: the mV per amp of steered current, the pair gm and nets
    at code 16, and a check of the bit-current model at the major carry, where all five bits change."""
    title = "model: nominal buffer at several trim codes"
    deck = buffers_deck(title, header, netlist, supply, 1, TRIM_CODES, nodeset=idle_nets(supply), everything=True)
    simulate(prepare(folder), "trim", deck)
    ((offsets, currents, gm),) = buffer_samples(folder, 1, TRIM_CODES)
    gain = model.trim_gain(offsets[0], offsets[31], currents)
    weights = model.bit_weights(currents, gain)
    step = model.mean_step(weights)
    carry_error = max(abs(offsets[code] - model.offset_at(code, offsets[16], weights)) for code in TRIM_CODES)
    if carry_error > CARRY_TOLERANCE * step:
        raise ModelError(f"the bit-current model misses the nominal offset by {carry_error:.4f} mV, "
                         f"step {step:.4f} mV")
    figures = {
        "trim_step_mv": step,
        "trim_step_15_16_mv": offsets[16] - offsets[15],
        "trim_model_error_mv": carry_error,
        "offset_nominal_mv": offsets[16],
    }
    point = operating_point(folder, 16)
    nets = {name[2:-1]: value for name, value in point.items()
            if name.startswith("v(") and (name.startswith("v(xdut0.") or name in ("v(out0)", "v(inp0)"))}
    return Nominal(gain, gm, nets), figures


def mismatch_sample(folder, header, netlist, supply, seed, nominal):
    """One mismatch sample of the buffer, drawn from its seed as sign-off draws it: its offset at
    code 16 and its bit weights from its own bit currents and pair gm."""
    prepare(folder)
    (folder / "header.spice").write_text(mismatch_header(header.read_text(), seed))
    deck = buffers_deck(f"model: mismatch sample {seed} of the buffer at code 16", folder / "header.spice",
                        netlist, supply, 1, (16,), nodeset=nominal.nets)
    simulate(folder, "mismatch", deck)
    ((offsets, currents, gm),) = buffer_samples(folder, 1, (16,))
    if abs(offsets[16]) > OFFSET_BOUND_MV:
        raise ModelError(f"mismatch sample {seed} has an offset of {offsets[16]:.3f} mV, "
                         f"its operating point is suspect")
    return offsets[16], model.bit_weights(currents, model.sample_gain(nominal.gain, gm, nominal.gm))


def mismatch_run(folder, header, netlist, supply, seeds, nominal):
    return [mismatch_sample(folder / f"seed{seed}", header, netlist, supply, seed, nominal) for seed in seeds]


def statistics_figures(statistics):
    figures = {
        "offset_mean_mv": statistics.offset_mean,
        "offset_sigma_mv": statistics.offset_sigma,
        "offset_samples": statistics.samples,
        "trim_step_sigma_mv": statistics.step_sigma,
    }
    for bit, sigma in enumerate(statistics.error_sigmas):
        figures[f"trim_bit{bit}_error_sigma_mv"] = sigma
    return figures


def yield_figures(result, prefix="trim"):
    return {
        f"{prefix}_yield_pct": result.yield_pct,
        f"{prefix}_residual_max_mv": result.residual_max,
        f"{prefix}_yield_samples": result.samples,
    }


def run(folder, header, netlist, supply, samples=MISMATCH_SAMPLES, draws=YIELD_SAMPLES):
    folder = Path(folder).resolve()
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    figures = noise_run(folder / "noise", header, netlist, supply)
    nominal, trim_figures = trim_run(folder / "trim", header, netlist, supply)
    figures.update(trim_figures)

    samples = mismatch_run(folder / "mismatch", header, netlist, supply, range(1, samples + 1), nominal)
    statistics = model.mismatch_statistics(*zip(*samples))
    figures.update(statistics_figures(statistics))

    # the drawn samples, and the simulated ones themselves
    testers = model.drawn_testers(statistics, draws, YIELD_SEED)
    figures.update(yield_figures(model.trim_yield(testers, TRIM_LIMIT_MV)))
    testers = [model.ModelTester.from_weights(offset, weights) for offset, weights in samples]
    figures.update(yield_figures(model.trim_yield(testers, TRIM_LIMIT_MV), "trim_simulated"))
    return figures
