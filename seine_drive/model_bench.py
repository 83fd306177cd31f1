"""Model bench: fits the behavioural model to its own runs at one corner and sets its THD against the transistors'."""

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from seine_drive import instrument, measure, model, post
from seine_drive.bench import environment
from seine_drive import model_noise_offset as noise_offset

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import spice_corner  # noqa: E402

FREQUENCY = 100e3
SLOW_FREQUENCY = 20e3
POINTS = 2**16

# 2^16 points over 64 periods at 100 kHz and 16 at 20 kHz, so the discrete loop runs at 102
# and 82 MHz, more than ten times its crossover
PERIODS = {FREQUENCY: 64, SLOW_FREQUENCY: 16}

BLOCKS = """vsup vdd 0 {{vdd}}

* rated load
rload out mid 10k
cload out mid 20p
vmid mid 0 1.5
"""

LOOP = """* model loop: open-loop gain at 1.5 V out, Tian probe at FB
.include {header}
.include {netlist}
""" + BLOCKS + """
* input at half the output, through 1 kOhm
vsrc src 0 dc 0.75 ac 0
rsrc src inp 1k

* the top's blocks with the loop opened at FB, code 16
xbias    vdd 0 ib_input ib_core_p ib_core_n ib_trim seine_bias
xinput   vdd 0 ib_input inp inn fold_a fold_b seine_input
xcore    vdd 0 fold_a fold_b out drive ib_core_p ib_core_n seine_core
xtrim    vdd 0 vdd 0 0 0 0 ib_trim fold_a fold_b seine_trim
xdivider out fb 0 drive seine_divider

* voltage and current injection at the same break
vprobe fb inn dc 0 ac 1
iprobe 0 inn dc 0 ac 0

.option method=gear reltol=1e-4 rshunt=1e15
.control
ac dec 40 1 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 1g

* return ratios combined after Middlebrook, and the divider's own transfer
let return_v = -ac1.v(fb) / ac1.v(inn)
let return_i = -ac2.i(vprobe) / (1 + ac2.i(vprobe))
let loop_gain = (return_v * return_i - 1) / (return_v + return_i + 2)
let out_v = ac1.v(out)
let fb_v = ac1.v(fb)
let inn_v = ac1.v(inn)
let probe_i = ac1.i(vprobe)
wrdata {output} loop_gain out_v fb_v inn_v probe_i
.endc
.end
"""

# The output stage as the block bench holds it, with a DC servo onto FOLD_A that is open in
# the operating point and frozen through a transient
SERVOED_STAGE = """
* bias and a balanced input pair
xbias    vdd 0 ib_input ib_core_p ib_core_n ib_trim seine_bias
vtrim    vdd ib_trim 0
vin      inp 0 0.75
xinput   vdd 0 ib_input inp inp fold_a fold_b seine_input
xcore    vdd 0 fold_a fold_b out drive ib_core_p ib_core_n seine_core
xdivider out fb 0 drive seine_divider

* DC servo onto FOLD_A
eservo deviation 0 out mid 1000
rservo deviation hold 1meg
cservo hold 0 1
bservo fold_a 0 i = 5u * tanh(v(hold))

* The nodesets start the operating point at the idle state, which the transfer deck's
* stepping misses at tt and ss_cold once the isolation resistor is in.
.nodeset v(out)=1.5 v(drive)=1.5 v(hold)=0
.nodeset v(xbias.ref_res)=0.2 v(xbias.ref_gate_n)=1.0 v(xbias.ref_gate_p)={{vdd-1.2}}
"""

STAGE = """* model stage: the output stage driven at FOLD_B with Cc in place, as the output-stage block bench
.include {header}
.include {netlist}
""" + BLOCKS + SERVOED_STAGE + """
* Signal current into FOLD_B, starting as a cosine, because Cc integrates it.
* icancel takes the cosine's first value out of the operating point.
isig fold_b 0 dc 0 ac 1 sin(0 1u {frequency} 0 0 90)
icancel 0 fold_b pwl(0 1u 1n 0)

.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7 rshunt=1e15
.control
* drive sized for 1 V peak at OUT
ac lin 1 {frequency} {frequency}
let amplitude = 1 / mag(v(out))
alter @isig[sin] = [ 0 $&amplitude {frequency} 0 0 90 ]
alter @icancel[pwl] = [ 0 $&amplitude 1n 0 ]

save v(out)
tran {step} {stop} 0 {max_step}
wrdata {output} v(out)
.endc
.end
"""

TRANSFER = """* model transfer: the output stage of the block bench at DC, and its Miller loop in AC
.include {header}
.include {netlist}
""" + BLOCKS + SERVOED_STAGE + """
* drive at FOLD_B, a test current into OUT, and the servo's current once frozen
isig fold_b 0 dc 0 ac 0
iinject 0 out dc 0 ac 0
ifrozen fold_a 0 dc 0

.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7 rshunt=1e15
.control
* The servo centres OUT in the first operating point, then its current is frozen, because
* the DC sweep would otherwise see the servo cancel the drive.
op
let servo = 5u * tanh(v(hold))
alter ifrozen dc = $&servo
alter eservo gain = 0

* 1 V at OUT takes 0.3 nA at FOLD_B at ss_cold and 14 nA at ff_hot, where leakage loads the gates
dc isig -30n 30n 5p
wrdata {output} v(xcore.gp) v(out)

* The servo is back for the AC runs. Its 1 F filter holds it open at these frequencies, and
* with it their operating point is the first one, which the frozen servo leaves ill-posed.
alter ifrozen dc = 0
alter eservo gain = 1000
alter isig acmag = 1
ac dec 40 10k 10meg
let drive_ratio = v(out) / v(xcore.gp)
wrdata {drive} drive_ratio
alter isig acmag = 0
alter iinject acmag = 1
ac dec 40 10k 10meg
let inject_ratio = v(xcore.gp) / v(out)
wrdata {inject} inject_ratio
.endc
.end
"""

FORWARD = """* model forward: the loop opened at INN, driven through the input pair as the closed loop drives it
.include {header}
.include {netlist}
""" + BLOCKS + """
* Both inputs carry the closed loop's 0.5 V common mode, and INP the error voltage that gives 1 V
* peak at OUT. The error starts as a cosine for the same reason as the stage's drive.
vsrc src 0 dc 0.75 sin(0.75 0.5 {frequency} 0 0 0)
verror error src dc 0 ac 1 sin(0 1m {frequency} 0 0 90)
vcancel start error pwl(0 -1m 1n 0)
rsrc start inp 1k
vfb fb_level 0 dc 0.75 sin(0.75 0.5 {frequency} 0 0 0)

* DC servo onto INN, open in the operating point and frozen through the transient
eservo deviation 0 out mid 1000
rservo deviation hold 1meg
cservo hold 0 1
bservo inn fb_level v = 20m * tanh(v(hold))

* the top's blocks, code 16, with the divider a load on OUT and DRIVE and FB left open
xbias    vdd 0 ib_input ib_core_p ib_core_n ib_trim seine_bias
xinput   vdd 0 ib_input inp inn fold_a fold_b seine_input
xcore    vdd 0 fold_a fold_b out drive ib_core_p ib_core_n seine_core
xtrim    vdd 0 vdd 0 0 0 0 ib_trim fold_a fold_b seine_trim
xdivider out fb 0 drive seine_divider

.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7 rshunt=1e15
.control
* error voltage sized and phased for 1 V peak at OUT
ac lin 1 {frequency} {frequency}
let gain = v(out) / v(error, src)
let amplitude = 1 / mag(gain)
let phase = -cph(gain) * 180 / pi
let first = -amplitude * sin(phase * pi / 180)
alter @verror[sin] = [ 0 $&amplitude {frequency} 0 0 $&phase ]
alter @vcancel[pwl] = [ 0 $&first 1n 0 ]

save v(out)
tran {step} {stop} 0 {max_step}
wrdata {output} v(out)
.endc
.end
"""

BUFFER = """* model buffer: THD of the whole buffer at 2 Vpp output, as the thd bench
.include {header}
.include {netlist}
.include {top}
""" + BLOCKS + """
* 1 Vpp around 0.75 V through 1 kOhm
vsrc src 0 dc 0.75 sin(0.75 0.5 {frequency} 0 0 0)
rsrc src inp 1k

* code 16
xdut vdd 0 inp out vdd 0 0 0 0 seine_drive

* The 1 POhm shunt keeps the schematic divider off ngspice's singular-matrix path at ss_cold.
.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7 rshunt=1e15
.control
save v(out)
tran {step} {stop} 0 {max_step}
wrdata {output} v(out)
.endc
.end
"""


class BenchError(RuntimeError):
    pass


def timing(frequency, periods):
    """Transient settings that scale with the period: 2 ns print and 5 ns largest step at 100 kHz."""
    scale = FREQUENCY / frequency
    return dict(frequency=f"{frequency:g}", step=f"{2 * scale:g}n", max_step=f"{5 * scale:g}n",
                stop=f"{periods / frequency * 1e6:g}u")


def run_deck(folder, name, template, **fields):
    """Writes and runs one deck in batch mode. Any ngspice error voids the bench."""
    deck = folder / f"{name}.sp"
    output = folder / f"{name}.dat"
    output.unlink(missing_ok=True)
    deck.write_text(template.format(output=output, **fields))
    variables = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=variables, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    found = spice_corner.problems(done.stdout, done.stderr)
    if done.returncode != 0:
        found.insert(0, f"ngspice exited with {done.returncode}")
    if found:
        raise BenchError(f"{name} deck failed, see {folder / (name + '.log')}: " + " | ".join(found[:5]))
    if not output.is_file():
        raise BenchError(f"{name} deck wrote no {output.name}")
    return output


def read_loop(path):
    """Frequency, T(f) and the loaded divider's beta(f) from the loop deck's wrdata, which writes
    scale, real and imaginary columns for each of its five vectors."""
    if not Path(path).is_file():
        raise BenchError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is not a numeric table: {error}") from error
    if data.shape[1] != 15 or data.shape[0] < 100:
        raise BenchError(f"{path} has shape {data.shape}, 15 columns and 100 rows or more expected")
    if not np.all(np.isfinite(data)) or not all(np.allclose(data[:, 0], data[:, 3 * k]) for k in range(5)):
        raise BenchError(f"{path} holds non-finite values or different scales")
    loop_gain, out, fb, inn, probe = (data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(5))
    return data[:, 0], loop_gain, model.feedback_network(out, fb, inn, probe)


def read_complex(path):
    """Frequency and one complex vector from a wrdata file of scale, real and imaginary columns."""
    if not Path(path).is_file():
        raise BenchError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is not a numeric table: {error}") from error
    if data.shape[1] != 3 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} has shape {data.shape} or non-finite values, 3 finite columns expected")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def read_transient(path, stop):
    time, (signal,) = post.read_table(path, 1)
    if abs(time[-1] - stop) > 1e-3 * stop:
        raise measure.MeasurementError(f"{path} ends at {time[-1]:g} s, {stop:g} s expected")
    return time, signal


def magnitude_db(frequency, values, at):
    """|values| in dB at one frequency, interpolated on log frequency."""
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"{at:g} Hz is outside the AC run")
    return float(np.interp(math.log10(at), np.log10(frequency), 20 * np.log10(np.abs(values))))


def complex_at(frequency, values, at):
    """A complex AC record at one frequency, interpolated on log frequency."""
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"{at:g} Hz is outside the AC run")
    where = np.log10(frequency)
    return complex(np.interp(math.log10(at), where, values.real), np.interp(math.log10(at), where, values.imag))


class Runs:
    """The bench's own simulations at one corner, each in a deck of its own in one folder."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder).resolve()
        self.fields = dict(header=header, netlist=netlist, top=ROOT / "netlist/seine_drive.spice")
        instrument.spiceinit(self.folder)

    def transient(self, name, template, frequency, periods):
        path = run_deck(self.folder, name, template, **self.fields, **timing(frequency, periods))
        return read_transient(path, periods / frequency)

    def loop(self):
        frequency, measured, feedback = read_loop(run_deck(self.folder, "loop", LOOP, **self.fields))

        # above 50 MHz the mirror and cascode poles enter, which the model leaves out
        band = frequency <= 50e6
        return frequency, measured, model.fit_loop(frequency[band], measured[band], feedback[band])

    def stage(self, frequency=FREQUENCY):
        """The output-stage block bench: the stage driven at FOLD_B with Cc, six periods."""
        return self.transient(f"stage_{frequency / 1e3:g}k", STAGE, frequency, 6)

    def transfer(self):
        """The stage's DC transfer against its PMOS gate, and its Miller loop against frequency."""
        paths = {name: self.folder / f"transfer_{name}.dat" for name in ("drive", "inject")}
        for path in paths.values():
            path.unlink(missing_ok=True)
        transfer = run_deck(self.folder, "transfer", TRANSFER, **self.fields, **paths)
        _, (gate, out) = post.read_table(transfer, 2)
        frequency, drive = read_complex(paths["drive"])
        inject_frequency, inject = read_complex(paths["inject"])
        if not np.allclose(frequency, inject_frequency):
            raise BenchError("the two AC runs of the transfer deck have different frequencies")
        return gate, out, frequency, model.local_loop_gain(drive, inject)

    def forward(self, frequency=FREQUENCY):
        """The stage through the input pair, with the closed loop's drive and common mode, three periods."""
        return self.transient(f"forward_{frequency / 1e3:g}k", FORWARD, frequency, 3)

    def buffer(self, frequency=FREQUENCY):
        """The whole buffer in its loop, as the thd bench."""
        return self.transient(f"buffer_{frequency / 1e3:g}k", BUFFER, frequency, 6)


def polynomial_from(time, signal, frequency):
    """The stage polynomial from the last two periods of a transient."""
    harmonics = model.fitted_harmonics(time, signal, frequency, time[-1] - 2 / frequency)
    return model.stage_from_harmonics(harmonics, amplitude=abs(harmonics[0]))


def loop_figures(frequency, measured, fit):
    loop = fit.loop
    return {
        "loop_dc_db": model.db(abs(model.loop_gain(0.0, loop))),
        "dominant_pole_hz": loop.dominant_pole_hz,
        "output_pole_hz": loop.output_pole_hz,
        "zero_hz": loop.zero_hz,
        "feedback_pole_hz": loop.feedback_pole_hz,
        "beta": loop.beta,
        "loop_fit_residual_db": fit.residual_db,
        "loop_fit_residual_deg": fit.residual_deg,
        "feedback_fit_residual_db": fit.beta_residual_db,
        "loop_200k_db": magnitude_db(frequency, measured, 200e3),
        "loop_300k_db": magnitude_db(frequency, measured, 300e3),
        "loop_fit_200k_db": model.db(abs(model.loop_gain(200e3, loop))),
        "loop_fit_300k_db": model.db(abs(model.loop_gain(300e3, loop))),
    }


def model_spectrum(loop, stage, frequency, points=POINTS):
    periods = PERIODS[frequency] * points // POINTS
    record = model.simulate(loop, stage, frequency, amplitude=0.5, periods=periods, points=points)
    return model.coherent_spectrum(record, periods)


def evaluate(runs):
    frequency, measured, fit = runs.loop()
    loop = fit.loop
    figures = loop_figures(frequency, measured, fit)

    # Stage term against a plain FFT of the last four periods of the same run, which checks
    # the harmonic fit (it takes the frozen servo's drift out) and nothing else.
    time, signal = runs.stage()
    stage = polynomial_from(time, signal, FREQUENCY)
    stage_dbc = model.stage_harmonics_dbc(stage)
    block = measure.thd(time, signal, FREQUENCY, start=20e-6)
    figures.update({
        "stage_hd2_dbc": stage_dbc[0],
        "stage_hd3_dbc": stage_dbc[1],
        "block_hd2_dbc": block.harmonics_dbc[0],
        "block_hd3_dbc": block.harmonics_dbc[1],
        "stage_estimator_error_db": abs(max(stage_dbc) - max(block.harmonics_dbc[:2])),
    })

    # The output pair's own DC transfer around 1.5 V, where the stage deck's servo holds OUT,
    # divided by the Miller loop at each harmonic, predicts what the pair alone adds to the
    # stage transient. The gap is made on the gate side.
    gate, out, local_frequency, local = runs.transfer()
    pair_dbc = model.stage_harmonics_dbc(model.stage_from_transfer(gate, out, centre=1.5))
    local_at = [complex_at(local_frequency, local, k * FREQUENCY) for k in (2, 3)]
    pair_closed_dbc = model.miller_closed_harmonics_dbc(pair_dbc, local_at)
    figures.update({
        "pair_hd2_dbc": pair_dbc[0],
        "pair_hd3_dbc": pair_dbc[1],
        "miller_loop_200k_db": model.db(abs(local_at[0])),
        "miller_loop_300k_db": model.db(abs(local_at[1])),
        "pair_closed_hd2_dbc": pair_closed_dbc[0],
        "pair_closed_hd3_dbc": pair_closed_dbc[1],
        "stage_above_pair_hd2_db": block.harmonics_dbc[0] - pair_closed_dbc[0],
    })

    # The stage as the loop drives it, at each test frequency. Its harmonics at 20 kHz are not
    # those at 100 kHz, least of all at the hot corners, so each frequency has its own polynomial.
    forward = {frequency: polynomial_from(*runs.forward(frequency), frequency)
               for frequency in (FREQUENCY, SLOW_FREQUENCY)}
    forward_dbc = {frequency: model.stage_harmonics_dbc(stage) for frequency, stage in forward.items()}
    figures.update({
        "forward_hd2_dbc": forward_dbc[FREQUENCY][0],
        "forward_hd3_dbc": forward_dbc[FREQUENCY][1],
        "forward_20k_hd2_dbc": forward_dbc[SLOW_FREQUENCY][0],
        "forward_20k_hd3_dbc": forward_dbc[SLOW_FREQUENCY][1],
    })

    # closed loop, in closed form and in time
    closed = {frequency: model.total_dbc(model.closed_loop_harmonics_dbc(forward_dbc[frequency], frequency, loop))
              for frequency in forward}
    fast = model_spectrum(loop, forward[FREQUENCY], FREQUENCY)
    slow = model_spectrum(loop, forward[SLOW_FREQUENCY], SLOW_FREQUENCY)
    figures.update({
        "thd_from_block_db": model.total_dbc(model.closed_loop_harmonics_dbc(stage_dbc, FREQUENCY, loop)),
        "thd_closed_form_db": closed[FREQUENCY],
        "thd_model_db": fast.thd_db,
        "hd2_model_dbc": fast.harmonics_dbc[0],
        "hd3_model_dbc": fast.harmonics_dbc[1],
        "model_check_db": abs(fast.thd_db - closed[FREQUENCY]),
        "sfdr_100k_db": fast.sfdr_db,
        "thd_20k_closed_form_db": closed[SLOW_FREQUENCY],
        "thd_20k_db": slow.thd_db,
        "model_check_20k_db": abs(slow.thd_db - closed[SLOW_FREQUENCY]),
        "sfdr_20k_db": slow.sfdr_db,
    })

    # the transistors, as the thd bench reads them
    transistors = measure.thd(*runs.buffer(), FREQUENCY, start=20e-6)
    figures.update({
        "thd_transistor_db": transistors.thd_db,
        "hd2_transistor_dbc": transistors.harmonics_dbc[0],
        "hd3_transistor_dbc": transistors.harmonics_dbc[1],
        "thd_error_db": model.thd_error_db(fast.thd_db, transistors.thd_db),
    })
    return figures


def main():
    environment("SIGNOFF_CORNER")
    try:
        runs = Runs(environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
        figures = evaluate(runs)
        figures.update(noise_offset.run(Path(environment("SIGNOFF_DIR")) / "noise_offset", environment("SIGNOFF_HEADER"),
                                        environment("SIGNOFF_NETLIST"), float(environment("SIGNOFF_VDD"))))
    except (BenchError, instrument.SpiceError, model.ModelError, noise_offset.ModelError, measure.MeasurementError,
            ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    print("note: stage term from the stage driven at FOLD_B with Cc in place, checked against an FFT of the same "
          "run; the closed loop takes the stage driven through the input pair with the loop's common mode, "
          "at 100 and at 20 kHz")
    own, children = (resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"note: CPU time {own.ru_utime + own.ru_stime:.0f} s in Python, "
          f"{children.ru_utime + children.ru_stime:.0f} s in ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
