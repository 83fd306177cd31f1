# seine-drive

seine-drive is a trimmed class-AB buffer with a gain of 2 for the laser-bias and
modulation-set DAC outputs of an optical transceiver. It is built on IHP SG13G2 with
sg13_hv MOS devices, rppd resistors and cap_cmim capacitors, and runs from 3.0 to 3.6 V
over -40 to 105 C. The input range is 0.25 to 1.25 V and the output range 0.5 to 2.5 V,
into 10 kOhm parallel 20 pF returned to 1.5 V.

A PMOS-input folded cascode drives a common-source output pair. The two output gates are
held apart by a Monticelli floating class-AB pair, whose two translinear stacks set the
quiescent current of the output devices. One Miller branch, cap_cmim in series with an
rppd nulling resistor, compensates the loop. The output pair drives OUT through a 180 Ohm
rppd isolation resistor, and the divider's capacitive twin (Cf and Cg, 4 pF each) takes
the feedback from the pair side above about 2 MHz, so a heavy capacitive load stays out of
the loop's high-frequency path. A beta-multiplier reference biases every block through
currents, and a 5-bit current-steering DAC on pins TRIM4 to TRIM0 trims the input offset.
The gain is set by a 20 kOhm and 20 kOhm rppd divider.

```
            VDD
             |
   +---------+----------+-------------------------------+
   |         |          |                               |
 seine_bias  |     seine_trim <-- TRIM4..TRIM0          |
   | IB_*    |          | steered currents              |
   v         v          v                               v
 INP --> seine_input --FOLD_A/FOLD_B--> seine_core -----+--> OUT
 (1k src)  PMOS pair      summing stage, class-AB       |
           ^ INN=FB       control, output pair, Cc+Rz,  |
           |              Riso from DRIVE to OUT        |
           |                                            |
           +------ seine_divider (20k / 20k on OUT, ----+
                   4p / 4p on DRIVE)
                              |
                             VSS
```

Every block is transistors and kit passives. The core, `seine_core`, is drawn by
`layout/seine_core.py` and every sign-off bench simulates its extraction (capacitance
only). The reference, the input pair, the trim DAC and the divider stay schematic.

![seine_core layout](doc/seine_core_layout.png)

The core measures 116.2 x 145.3 um (16,893 um2) in nine rows. From the bottom they hold
the NMOS output row, the NMOS class-AB device with its stack top, the folding sinks in two
rows that face each other, the NMOS cascodes with their gate replica, the PMOS cascodes
with theirs, the PMOS mirror with the PMOS reference, the PMOS class-AB device with its
stack top and the PMOS copies of the reference, and the PMOS output row. Each output row is
one diffusion of 37 fingers: two dummies, 15 output fingers, a dummy, the replica (xmsp1
or xmsn1), a dummy, 15 output fingers and two dummies, so the replica sits on the output
fingers' centroid and sees their surroundings. The two dummies beside each replica join
different nets and stand in the netlist (xdpo1, xdpo2, xdno1, xdno2); the other dummies
have every terminal on the rail, and LVS drops them. In the output rows the source band
runs between the gate bar and the drain band, so the gates see less of DRIVE, the drains'
net.

The floating pairs with their stack tops are ABBA with end dummies, and the PMOS pair keeps
3 um or more from its well edge. The sinks put two fingers of xmn1 and two of xmn2 in each
of their two rows, crossed (AABB over BBAA), and the mirror is one diffusion in AABBBBAA
order. Each channel between rows is shared by the two rows beside it. FOLD_A and FOLD_B,
and sl and sr, run side by side between two shields of their rail over equal lengths, and
their extracted capacitances are 34.08 and 33.93 fF, and 26.71 and 25.82 fF. Seven Metal5
spines carry VDD, VSS, DRIVE, gp, gn, IB_CORE_P and IB_CORE_N; the four nets that join rows
further apart (vab_n, vab_p, vcn, vcp) take side tracks at the left end of the rows. Cc
sits beside the cascode rows with Rz above it at the gp spine and returns to the DRIVE
spine.

The isolation resistor xriso (rppd, w=12u l=8u) lies on its side below Cc, level with the
NMOS output row, so the current runs straight from the DRIVE spine to the OUT pad. The
PCell's contact bars span its whole width at both ends, each end climbs to Metal5 through
125 cuts on every via level, and DRIVE reaches it through a Metal5 strap 12 um wide. Only
xriso and its own feeds are sized for a 10 mA short so far. The output rows' drain bands
(Metal2, about 2 um) and the 2 um Metal5 spines carry the buffer's own currents and must be
widened with the current limit.

Both output rows have a tie ring. The xmpo n-well is ringed again by a closed p-tap, the
channels between the PMOS rows carry p-tap strips, and Rz and xriso each have a p-tap
strip beside them, so every n-well, channel and resistor body lies within 20 um of a
substrate tie (`make rules`). The ports, DRIVE among them, and the probed nets gp, gn and m
are labelled on metal in the top cell. The extracted capacitances are the sums of every
capacitor on the net in the extraction of run C
(`build/signoff/seine_core/netlists/seine_core.spice`): gp 107.6 fF, gn 67.3 fF, DRIVE
109.2 fF and OUT 6.7 fF. Before xriso the drains' net was OUT, with 102.9 fF, and in the
extraction of the earlier drawing (commit 2b7a905) gp, gn and OUT carried 171.3, 138.1 and
131.6 fF.

The datasheet, with every row, its condition, source and run, is `doc/datasheet.md`.

## Results

Figures are the worst over the four corners unless a corner is named. The runs:

| Run | Command | What it simulates | Record |
|---|---|---|---|
| A | `signoff run signoff/seine_drive.toml`, as CI runs it | extracted core, 30 fixed-seed mismatch samples for the offset rows | `build/signoff/seine_drive/` of the CI run |
| S | `make schematic` | the same benches with the schematic core | `doc/results/schematic.txt` |
| C | `signoff run signoff/seine_core.toml`, as CI runs it | the extracted core alone | `build/signoff/seine_core/` of the CI run |
| B | `make blocks` | block benches on the schematic, outside sign-off | `doc/results/blocks.txt` |
| X | `make crossings` | the short benches at five crossings, outside sign-off | `doc/results/crossings.txt` |
| L | `make load-margin` | the loop bench with heavier loads | `doc/results/load_margin.txt` |

| Row | Limit | Schematic (S) | Extracted (A) | Worst at |
|---|---|---|---|---|
| Open-loop DC gain A_d at 0.5, 1.5, 2.5 V out | 66 dB min | 79.4 dB | 80.0 dB | ff_hot, 0.5 V |
| Phase margin at 0.5, 1.5, 2.5 V out | 55 deg min | 78.2 deg | 76.9 deg | ff_hot, 2.5 V |
| Phase margin with 100 pF beside the rated load | 45 deg min | 64.2 deg | 64.0 deg | ss_hot, 2.5 V |
| THD at 100 kHz, 2 Vpp | -60 dB max | -87.3 dB | -87.2 dB | ff_hot |
| THD above its numerical floor | 20 dB min | 70.3 dB | 70.7 dB | ss_hot |
| Settling of a 1 V step to 0.1 % | 1000 ns max | 383 ns | 381 ns | ss_cold |
| Offset after trim, 30 samples (OUT/2 - INP at 0.75 V in) | 0.6 mV max | 0.35 mV | 0.34 mV | tt |
| Offset sigma before trim (OUT/2 - INP at 0.75 V in) | reported | 2.04 mV | 1.61 mV | tt |
| Quiescent current, divider included | 0.6 mA max | 0.457 mA | 0.475 mA | tt |
| Rz times the smallest output-stage gm | 1.0 min | 1.77 | 1.79 | ss_hot, 2.5 V |
| Closed-loop gain from power-up | 1.99 to 2.01 | 2.000003 | 2.000007 | tt |
| Tracking error over the input sweep | 20 mV max | 1.60 mV | 1.55 mV | ff_hot |
| Start-up after 2 us and 200 us ramps | 10 us max | 0.115 us | 0.143 us | ss_cold, 2 us |
| Restart of a held reference, supply up | 10 us max | 3.62 us | 3.72 us | ss_cold |
| Trim range, shorter side from code 16 | 10 mV min | 10.61 mV | 10.61 mV | tt |
| Mean trim step | 0.55 to 0.75 mV | 0.707 mV | 0.707 mV | tt |
| PSRR at 10 kHz (stretch) | 60 dB min | 63.3 dB | 63.4 dB | tt |
| Offset with every trim pin open, against code 16 | 0.35 mV max | 0.000 mV | 0.000 mV | every corner |
| Model against transistors, THD at 100 kHz | 3 dB max | | 0.30 dB | ff_hot |
| Model's harmonic estimator against an FFT | 1 dB max | | 0.79 dB | ff_hot |
| THD at 20 kHz (stretch), model | -70 dB max | | -92.6 dB | ff_hot |

The restart, THD floor, model estimator, open-pin and load-margin rows are the project's
own, beside the specification's. The model rows come from the model bench, whose own runs
use the extracted core; run S does not run it. The offset figures of runs A and S differ
because the extracted core has its own mismatch draw. Both were measured on the same 30
seeds. Run A is the clean-clone CI run of commit 16be39f, which took 562 s of wall time on
8 cores, and run S is the record of `make schematic` at the same commit. The commits after
it change documents, records and one comment, and fold two tie straps of the drawing script
into one helper, which leaves the drawn geometry unchanged (compared layer by layer).

The isolation network raised the settling time from 189 to 381 ns, because above about
2 MHz the feedback comes from DRIVE and below it from OUT, and the handover through the
divider and the 8 pF of Cf and Cg settles at the divider's pace. The phase margin with the
rated load rose from 73.2 to 76.9 degrees at its worst. The earlier figures are those of
the clean-clone CI run of commit 925f856, before the network.

The open-loop gain is the amplifier's differential gain A_d, read as -v(OUT) / v(INN) at
1 Hz from the loop bench's voltage injection with INP at AC ground. That reads
A_d - A_cm / 2, while the closed loop's OUT / (INP - INN) would read
(2 A_d + A_cm) / (2 - A_cm). The known-answer decks in `tests/test_loop_bench.py` run the
bench's own arithmetic on an ideal amplifier. At 1.5 V out A_d is 105.4 dB at tt and
82.1 dB at ff_hot (run A).

The nulling bench holds DRIVE, the output pair's drains, at each of 21 levels of OUT, 0.5
to 2.5 V in 0.1 V steps, through a 1 F short to ground, and reads gm2 as the real part of
the short's current per volt at gp at 1 kHz, with gn following through the floating pair.
The quadrature share of that current (Cc, Cf and the gate-drain capacitance) is under
5e-5. Rz is the resistance between m and gp of the extraction, read by a 1 Hz AC run in
which a 1 A source pushes current from gp into m and every other source is off. At 1 Hz
Cc is open across Rz, so v(m) - v(gp) is Rz in ohms, and a wrongly drawn Rz moves the row.
The bench reads Rz this way and not by a transfer-function run, because `tf` is wrong in
this ngspice after an operating point that ngspice reached by a transient. Its
known-answer test reads a 400 Ohm resistor between m and gp of an ideal stand-in within
1 % (`tests/test_nulling_bench.py`).

| Corner | Rz | Smallest gm2 | At | Rz gm2 |
|---|---|---|---|---|
| tt | 345.1 Ohm | 5.48 mS | 1.8 V | 1.89 |
| ss_cold | 375.1 Ohm | 5.04 mS | 1.6 V | 1.89 |
| ff_hot | 315.9 Ohm | 6.08 mS | 2.2 V | 1.92 |
| ss_hot | 315.9 Ohm | 5.68 mS | 2.5 V | 1.79 |

The restart bench holds both mirror gates off and the start-up node `kick` at VSS with
bench switches, with the supply up from the start, and lets go at 1 us. At ff_hot and
ss_hot the operating point of that held state converges only through ngspice's transient
fallback, which sign-off notes. The bench therefore releases the same held state a second
time, 4 us later, from a hold that the transient itself has settled, and the row takes the
slower of the two releases. At tt, ss_cold and ff_hot they agree within 10 ns. At ss_hot
the later release takes 2.98 us against 2.69 us, because the fallback's held state there
(OUT 90 mV below its target) has not settled by 1 us. Just before the first release the
reference carries under 4e-6 of its nominal level, so both times are those of a real
restart (run A, `restart_first_us`, `restart_late_us`, `restart_shift_us`,
`held_reference`, `held_out_error_mv`).

No other bench takes the transient fallback at any corner, and no deck of the model bench
does either. The loop, THD, start-up and nulling benches start their operating point from
nodesets on the reference's three nodes, and the loop, THD and start-up benches from
nodesets on OUT, DRIVE and FB at their levels as well, without which every stepping failed
at ss_cold once xriso was in (`doc/failures.md`). The transients of the start-up benches
still start from 0 V with no help.

### Behavioural model

`seine_drive/model.py` holds the equations and `seine_drive/model_bench.py` fits them to
runs that it makes itself at the corner it is given, on the extracted core. The loop gain
is T(f) = beta(f) A(f), with A(f) a dominant pole, the output pole and a zero, and beta(f)
the divider into the input pair's capacitance, fitted to an AC run of the opened loop
within 0.17 dB rms. The fit was within 0.03 dB before the isolation network, whose handover
of the feedback from OUT to DRIVE is not one pole. The loop gain at 200 and 300 kHz, which
the distortion needs, still lies within 0.05 dB of the AC run. The output stage is a
polynomial whose HD2 and HD3 are those of a transient with Cc in place, so its Miller loop
is closed. Each harmonic leaves the loop divided by |1 + T(k f)|, and a time-domain run of
the fitted loop with the polynomial in it, on a coherent FFT of 2^16 points, gives THD and
SFDR.

| Corner | THD 100 kHz, model | THD 100 kHz, transistors | Difference | THD 20 kHz, model | \|T\| at 200 kHz |
|---|---|---|---|---|---|
| tt | -89.77 dB | -89.93 dB | 0.16 dB | -104.3 dB | 30.7 dB |
| ss_cold | -90.32 dB | -90.36 dB | 0.04 dB | -106.5 dB | 29.5 dB |
| ff_hot | -86.88 dB | -87.18 dB | 0.30 dB | -92.6 dB | 32.2 dB |
| ss_hot | -90.06 dB | -90.33 dB | 0.28 dB | -98.7 dB | 32.1 dB |

The stage driven at FOLD_B alone, as the block bench drives it, misses the closed loop by
1 to 3.5 dB: it leaves out the mirror path and the input pair's common-mode swing. The
model therefore takes its closed-loop polynomial from the stage driven through the input
pair with the loop's common mode, at each test frequency. It still fits a stage term to
the FOLD_B drive, and the row `model_stage_estimator` holds that harmonic fit within 1 dB
of a plain FFT of the same run. That row checks the estimator and nothing else, since both
read one transient.

A stage term from runs that do not depend on frequency was tried as well. The output
pair's DC transfer against gp, with the stage deck's servo frozen, divided at each harmonic
by the Miller loop that two AC runs give (about 21 dB at 200 kHz, with Cc against the
gate's own capacitance), predicts what the pair alone puts into the stage transient:

| Corner | Pair HD2 through its Miller loop | Stage transient HD2 | Pair HD3 through its Miller loop | Stage transient HD3 |
|---|---|---|---|---|
| tt | -73.7 dBc | -58.2 dBc | -77.3 dBc | -79.7 dBc |
| ss_cold | -79.9 dBc | -57.6 dBc | -87.3 dBc | -78.3 dBc |
| ff_hot | -66.8 dBc | -58.3 dBc | -70.1 dBc | -78.4 dBc |
| ss_hot | -85.2 dBc | -62.8 dBc | -65.2 dBc | -67.1 dBc |

The stage's HD2 lies 8.5 to 22 dB above the pair's own, so it is made on the gate side of
the Miller loop, where the loop does not divide it, and not by the pair's transfer. The
pair's HD3 comes close to the stage's at tt and ss_hot and overstates it by 8 dB at
ff_hot. A stage model built on the DC transfer would miss by that much, so the model keeps
its transient stage terms (run A, model bench).

The same bench gives the input noise density (57.2 nV/rtHz at 10 kHz at tt, the divider
6.7 % of the power), the offset sigma over 60 mismatch seeds (1.54 mV at tt), the trim
step from the bit currents, and the trim yield of the production procedure run against a
model instrument (100 % at every corner). `make spectra` and `make yield` run the long
versions (`doc/results/spectra.txt`, `doc/results/yield.txt`), and `doc/datasheet.md`
gives the rest.

### Offset over temperature

The trim is set at 27 C, and the specification holds the trimmed offset there. The offset
bench reads each sample again at -40 and 105 C at its production code (run A, 30 samples):

| Temperature | Trimmed offset | Samples above 0.6 mV |
|---|---|---|
| 27 C | 0.014 to 0.34 mV, as magnitudes | 0 |
| -40 C | -0.62 to +0.77 mV | 3 |
| 105 C | -0.89 to +0.99 mV | 8 |

The trim step follows the reference current over temperature while the offset it cancels
comes mostly from threshold mismatch, so a sample trimmed to a few tenths of a millivolt
drifts by up to a millivolt. This is open in the design review (R13). `make offset-drift`
repeats the run.

### Output stage

The output stage alone, with ideal bias and pair currents, driven at FOLD_B with Cc in
place, the divider's 40 kOhm and its 2 pF (Cf in series with Cg) and the rated load, and
1.0 V peak at 100 kHz on OUT (`benches/core/output_stage.sp`). Run C uses the extracted core and run B the same stage
with the real bias and input blocks (`benches/blocks/output_stage.sp`, `doc/results/blocks.txt`):

| Corner | Larger of HD2 and HD3, C | HD2, B | HD3, B |
|---|---|---|---|
| tt | -58.2 dBc | -58.6 dBc | -81.1 dBc |
| ss_cold | -59.4 dBc | -57.8 dBc | -78.3 dBc |
| ff_hot | -57.3 dBc | -58.8 dBc | -77.5 dBc |
| ss_hot | | -63.5 dBc | -66.9 dBc |

The budget asks -44 dBc of the stage, and the closed loop divides each harmonic by the
loop gain at its own frequency.

Output pair overdrive, |Vgs| - |Vth| from the device's own threshold, with the rated load
(`benches/blocks/overdrive.sp`, run B, `doc/results/blocks.txt`):

| Output | Device | tt | ss_hot |
|---|---|---|---|
| 0.5 V | NMOS, sinking 0.30 mA at tt | 0.133 V | 0.178 V |
| 2.5 V | PMOS, sourcing 0.40 mA at tt | 0.142 V | 0.172 V |

### Capacitive load

The specification rates 20 pF. The isolation network keeps the margin with heavier loads,
though not the damping of a step (below the table): xriso parts the load from the output
pair, so the load's capacitance no longer sits inside the Miller loop, and Cf with Cg
takes the feedback from DRIVE at high frequency, so the pole that xriso forms with the
load stays out of the loop as well. xriso alone makes the margin worse: with Cf and Cg
taken out of a copy of the divider, a schematic loop run gives 34.6 degrees with 100 pF at
ff_hot and 2.5 V out. The load_margin row holds 45 degrees with 100 pF beside the rated
load at every corner, and reads 64.0 degrees at worst (ss_hot, 2.5 V out, run A).

Smallest phase margin of 0.5, 1.5 and 2.5 V out against the whole load, the rated 10 kOhm
beside it (run L, extracted core):

| Load | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| 20 pF | 79.6 deg | 81.2 deg | 76.9 deg | 77.0 deg |
| 70 pF | 69.1 deg | 71.0 deg | 66.4 deg | 66.1 deg |
| 120 pF | 67.1 deg | 69.0 deg | 64.6 deg | 64.0 deg |
| 220 pF | 67.2 deg | 69.6 deg | 64.5 deg | 63.3 deg |
| 520 pF | 65.5 deg | 70.7 deg | 61.0 deg | 59.1 deg |
| 1 nF | 56.5 deg | 63.0 deg | 51.6 deg | 49.7 deg |
| Largest extra load for 45 deg | 1.83 nF | 2.38 nF | 1.44 nF | 1.30 nF |

The margin does not describe the closed-loop step with these loads. Cf with Rf and the
isolation resistor with the load put a lightly damped pair in the feedback path, so a step
into 120 pF to 1 nF overshoots and rings although the margin holds. The settling row holds
at the rated 20 pF.

![Phase margin against load capacitance](doc/load_margin.png)

Before the network the margin with 100 pF more was 40.8 degrees at ff_hot and ss_hot, and
45 degrees held only up to 76 pF more there (the same record at commit 5bd97f0).

### Operating point

Supply current of each block at tt, 3.3 V and 1.5 V output (`benches/blocks/budget.sp`,
run B, schematic core, `doc/results/blocks.txt`):

| Block | Current | Budget |
|---|---|---|
| seine_bias (reference, start-up, IB_CORE_N) | 20.0 uA | 20 uA |
| seine_input (tail and its reference diode) | 50.2 uA | 50 uA |
| seine_core | 382 uA | 380 uA |
| of which the output pair | 295 uA | 300 uA |
| seine_trim (reference, units, local rail) | 4.1 uA | under 5 uA |
| total, divider included | 457 uA | about 520 uA |

The extracted core draws 18 uA more at tt (run A, 0.475 mA). Its floating pair and stack
tops are drawn as two fingers of half the width for the ABBA placement, which moves the
translinear loop's quiescent current a little. The reference gives 10.0 uA on each of
IB_INPUT, IB_CORE_P and IB_CORE_N and 2.0 uA on IB_TRIM at tt, 7.5 uA and 1.5 uA at
ss_cold, and 14.4 uA and 2.9 uA at ff_hot (`benches/blocks/bias.sp`, run B).

### Trim DAC

Bit k steers 2^k unit currents of 51.3 nA to FOLD_A when its pin is high, and one fixed
unit always flows into FOLD_B, so code 16 is the zero. The step is 0.707 mV at the input
(run A), and the offset rises with the code. The switch gates swing between VDD and a
local rail 1.5 to 2.2 V below it, and the pins reach the bit logic through PMOS pass
devices, so no gate sees the whole supply. Because a pin passes into the VDD-to-rail
domain through a PMOS, a high pin must come within that device's threshold of VDD, which
static CMOS levels from the same supply meet.

Open pins read code 16. TRIM4 is pulled up by xmpu4 (w=2u l=2u, 0.83 uA at ss_cold and
1.1 uA at tt, a mirror of the DAC's reference, behind the cascode xmpc4 with its gate on
vlo) and TRIM3 to TRIM0 are pulled down by copies
of xmrd (80 to 162 nA). A pin left low by its keeper needs 310 to 367 nA to flip, so the
pull-up has better than twice that at ss_cold; a 250 nA version (l=6u) lost to the keeper
there. The open-pin bench drives code 16 through 1 kOhm with 10 ns edges, then reads the
offset with every pin open after a 2 us and a 200 us supply ramp and after pins driven to
code 15 are let go by bench switches; each reading equals code 16 within 0.001 mV at every
corner (run A).

### Device voltages

The stress benches take the terminal voltages of all 136 MOS devices of the buffer and
check them against the 3.3 V rating of the HV devices (`seine_drive.stress`, run B,
`doc/results/blocks.txt`). The static bench covers 0.5, 1.5 and 2.5 V output at codes 0, 16 and 31 at the four corners.
The transient benches, at ff_hot, ramp the supply from 0 to 3.6 V in 2 us with the pins
low, and step the code from 16 to 15 and back with 1 ns pin edges through 200 Ohm.

| Case | Gate-source | Gate-drain | Drain-source | Gate-bulk |
|---|---|---|---|---|
| static, tt | 2.84 V (xdpo2) | 2.84 V (xdpo1) | 3.30 V (xmpd3) | 3.30 V |
| static, ss_cold | 2.55 V (xdno2) | 2.55 V (xdno1) | 3.00 V (xmpd3) | 3.00 V |
| static, ff_hot | 3.15 V (xdpo2) | 3.15 V (xdpo1) | 3.60 V (xmpd3) | 3.60 V |
| static, ss_hot | 2.56 V (xdno2) | 2.56 V (xdno1) | 3.00 V (xmpd3) | 3.00 V |
| supply ramp, ff_hot | 2.16 V (xmpin4) | 3.06 V (xmsa0) | 3.52 V (xmrc) | 3.60 V |
| code change, ff_hot | 2.37 V (xmpin4) | 2.95 V (xmpd0) | 3.60 V (xmpd2) | 3.82 V |

No gate sees more than 3.3 V to its source or drain. The largest static gate voltages are
those of the dummies beside the replicas, whose gates sit on their rail while DRIVE is at
the other end of the swing, so they are off and their oxide sees the supply less DRIVE.
The whole supply across drain and source falls on the pull-downs of TRIM3 to TRIM0 while
a pin is driven high. TRIM4's pull-up xmpu4 sits behind a cascode, xmpc4, whose gate is on
vlo: without it a pin held low during a supply ramp put 3.35 V across xmpu4's gate and
drain at the slow, cold crossing at 3.6 V, where the DAC's reference was not yet up. These gates see more
than 3.3 V to their bulk with the channel formed, and are listed for that reason:

| Devices | Gate-bulk | Where | Why |
|---|---|---|---|
| xtrim.xmi1n0 to xmi1n4, xmi2n0 to xmi2n4, xmkeep0 to xmkeep4 | 3.60 V | static and supply ramp, ff_hot | NMOS of the bit inverters and keepers, whose sources sit on the local rail vlo while their bulk is VSS and their gate at VDD |
| xtrim.xmi2n0 to xmi2n4, xmkeep0 to xmkeep4 | 3.70 to 3.82 V | code change, ff_hot | the same devices, while the switch gates overshoot VDD by up to 0.22 V on a 1 ns pin edge |

Their gate-source voltage stays near VDD - vlo, about 2 V, and with the channel formed
the oxide sees about that.

### Crossings

`make crossings` runs the short benches at the crossings that the specification's ranges
allow and the four corners skip (run X, extracted core, schematic blocks):

| Crossing | MOS | Passives | Supply | Temperature |
|---|---|---|---|---|
| ff_low_hot | ff | bcs | 3.0 V | 105 C |
| ff_low_cold | ff | bcs | 3.0 V | -40 C |
| ss_high_cold | ss | wcs | 3.6 V | -40 C |
| ss_bcs_cold | ss | bcs | 3.0 V | -40 C |
| ff_wcs_hot | ff | wcs | 3.0 V | 105 C |

| Row | ff_low_hot | ff_low_cold | ss_high_cold | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|
| Closed-loop gain | 1.9998 | 2.0000 | 2.0000 | 2.0000 | 1.9999 |
| Tracking error | 1.49 mV | 1.12 mV | 1.58 mV | 1.06 mV | 1.70 mV |
| Open-loop gain A_d | 79.4 dB | 105.6 dB | 107.2 dB | 106.7 dB | 86.9 dB |
| Phase margin | 76.5 deg | 77.4 deg | 81.8 deg | 77.4 deg | 80.6 deg |
| Phase margin with 100 pF more | 63.7 deg | 66.5 deg | 70.1 deg | 66.1 deg | 67.0 deg |
| Rz times gm2 | 1.84 | 1.97 | 1.98 | 1.90 | 1.81 |
| Start-up | 0.031 us | 0.028 us | 0.045 us | 0.125 us | 0.053 us |
| Restart | 1.87 us | 2.15 us | 2.27 us | 3.22 us | 2.14 us |

Every row is met at every crossing (run X, `doc/results/crossings.txt`). The block benches
(bias, budget, class-AB minimum current, output stage, overdrive, supply rejection, stress,
trim DAC) also ran at each crossing and passed, the output stage at -57.7 dBc or better.
The rows held at tt only (quiescent current, trim range and step, PSRR) are not run there.
In the first run of the crossings, with the start-up bench at its old time step and the
restart bench starting from rest, the start-up and restart runs at ss_bcs_cold stopped on
a time step, and two block benches stopped on ngspice's singular matrix warning at
ff_low_cold. After the redraw the output-stage block bench lost its operating point at
ss_high_cold until it gained nodesets. With the open-pin pulls in, the supply-ramp stress
bench failed at ss_high_cold until TRIM4's pull-up gained its cascode. `doc/failures.md`
gives the fixes.

### Kit rules on the drawn core

`make rules` runs `tools/kit_rules.py` on the core and counts three things: the latch-up
tie distance (LU.b, every part of an N+ area outside an n-well within 20 um of a substrate
tie), the same reach for every part of each n-well, MOS channel and rppd body, and the
spacing beside wide metal (M1.e, M1.f, Mn.e, Mn.f, TM2.bR). It fails when any count is not
zero. On the drawn core all three are 0, with 21 N+ areas, 4 n-wells, 134 channels, two
rppd bodies (Rz and xriso) and 10 substrate ties. The earlier drawing (commit 2b7a905), with no tie in its
PMOS half, counted 70 shapes out of reach. The kit's own DRC deck gives zero errors and LVS
a unique match (run C).

## Use

Two commands do all the set-up on a fresh machine. The main job draws the core and runs
every bench of the buffer at the typical corner, the open-pin bench and the model bench
included:

```
make typical
```

The tests of the measurements, the trim procedure, the post-processing, the block runner,
the stress check, the kit rule script and the commits that the documents cite (they
install numpy, pytest and klayout's Python module when these are missing, and need the
clone's whole history):

```
make test
```

| Target | Does |
|---|---|
| `make layout` | draws `build/gds/seine_core.gds` with KLayout and the kit's PCells |
| `make layout-png` | renders `doc/seine_core_layout.png` from it |
| `make rules` | counts LU.b, substrate-tie reach and wide-metal spacing violations on the drawn core |
| `make signoff` | the whole sign-off of the buffer at every corner (run A) |
| `make schematic` | every bench at every corner with the schematic core (run S), into `doc/results/schematic.txt` |
| `make blocks` | block benches at the four corners and the transient stress cases (run B), into `doc/results/blocks.txt` |
| `make crossings` | the short benches at the five crossings (run X), into `doc/results/crossings.txt` |
| `make load-margin` | phase margin against the load from 20 pF to 1 nF and the largest load for 45 degrees, into `doc/results/load_margin.txt` and `doc/load_margin.png` |
| `make offset-drift` | the 30 trimmed samples read again at -40 and 105 C |
| `make spectra` | model and transistor THD at 20 and 100 kHz on long FFTs, into `doc/results/spectra.txt` |
| `make yield` | the model's trim yield over 300 mismatch samples beside the 30 transistor samples, into `doc/results/yield.txt` |
| `make datasheet-data` | the datasheet's extra figures into `doc/results/datasheet_data.txt`, then `make plots` |
| `make plots` | the datasheet's PNGs from the run folders |

The targets that write to `doc/results/` record the commit they ran on and every failure,
and a failed run is recorded and still fails the target. `JOBS` (2 unless set) gives the
cores that `make schematic`, `make blocks` and `make crossings` use.

`.ci/run` installs what it needs, runs `make test`, draws the core, runs `make rules`, then
`signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. On a
clean clone with an empty HOME it took 562 s of wall time on 8 cores at commit
16be39f, with the planted faults included (run A).

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine, which is not
part of the project. Its last line decides, and only `SIGNOFF PASS` is signed off.
`signoff/seine_core.toml` signs off the drawn core alone (DRC, LVS, extraction and the
output-stage row) and ends in `SIGNOFF PASS`. `signoff/seine_drive.toml` signs off the
buffer, with the model, and ends in `SIGNOFF PASS` too: every row of the specification
is built and met. CI fails on any other verdict than `SIGNOFF PASS` or `SIGNOFF OPEN`, so a
row once met fails it when missed, and a row that is not met or not built stands in
`signoff/pending` with its reason.

`signoff/pending` holds six items of the project's own that are not built, all of them
protections at the pins: short_current and short_release (the output current limit with
its fold-back) with its planted layout fault sense_gate_on_rail, and supply_dip,
supply_recovery and monitor_release (the supply monitor). A first build of both, on a side
branch that was not kept, broke the buffer's operating point, and `doc/failures.md`
describes those circuits and why. The isolation network with its load_margin row and the
open trim pins with their open_pins row are built and met.

Planted faults, each a patch that sign-off applies to a copy of the project:

| Fault | Slip it stands for | Caught by |
|---|---|---|
| `wrong_bracket` | a min written as max in the trim procedure | `offset_trimmed` |
| `dropped_rz_digit` | Rz drawn 0.4 um long instead of 2.4 um, in the layout script | `rz_above_inverse_gm2` on the extraction, and LVS of `seine_core` |
| `swapped_divider_digits` | one divider segment 4.9 um long instead of 9.4 um | `function_typical` |
| `doubled_trim_reference` | the IB_TRIM sink with four fingers instead of two | `trim_step`; the model's trim step and yield move |

With `doubled_trim_reference` applied, the trim bench reads a step of 1.415 mV against
0.707 mV (the row asks 0.55 to 0.75), and at tt the model's trim step goes from 0.707 to
1.415 mV and its trim yield from 100 % to 87.9 %, the largest residual from 0.37 to
0.72 mV (the model bench at tt on a patched clone of commit 76e9c4f, beside run A).

## Files

| Path | Contents |
|---|---|
| `netlist/` | one subcircuit a file; `seine_drive.spice` only wires the blocks |
| `layout/` | the drawing script of `seine_core` and its picture script |
| `benches/` | the sign-off decks, one a row group |
| `benches/core/` | the bench of `seine_core` alone |
| `benches/blocks/` | block benches, run with `tools/spice_corner.py` |
| `seine_drive/` | measurements, trim procedure, instrument, stress check, bench post-processing and the behavioural model with its bench |
| `tests/` | pytest tests and planted faults |
| `tests/cases/` | ideal circuits that the known-answer tests put behind the loop and nulling decks |
| `tools/` | block-bench runner, crossings, records of the make targets, load margin, trim netlist generator, kit rule counts |
| `signoff/` | configurations, locked limits, pending list |
| `doc/` | datasheet, design review table, design failures, plots, records of the make targets (`doc/results/`) |
