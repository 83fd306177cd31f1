# seine-drive

seine-drive is a trimmed class-AB buffer with a gain of 2 for the laser-bias and
modulation-set DAC outputs of an optical transceiver. It is built on IHP SG13G2 with
sg13_hv MOS devices, rppd resistors and cap_cmim capacitors, and runs from 3.0 to 3.6 V
over -40 to 105 C. The input range is 0.25 to 1.25 V and the output range 0.5 to 2.5 V,
into 10 kOhm parallel 20 pF returned to 1.5 V.

A PMOS-input folded cascode drives a common-source output pair. The two output gates are
held apart by a Monticelli floating class-AB pair, whose two translinear stacks set the
quiescent current of the output devices. One Miller branch, cap_cmim in series with an
rppd nulling resistor, compensates the loop. A beta-multiplier reference biases every
block through currents, and a 5-bit current-steering DAC on pins TRIM4 to TRIM0 trims the
input offset. The gain is set by a 20 kOhm and 20 kOhm rppd divider.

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
           ^ INN=FB       control, output pair, Cc+Rz   |
           |                                            |
           +---------- seine_divider (20k / 20k) -------+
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
runs between the gate bar and the drain band, so the gates see less of OUT.

The floating pairs with their stack tops are ABBA with end dummies, and the PMOS pair keeps
3 um or more from its well edge. The sinks put two fingers of xmn1 and two of xmn2 in each
of their two rows, crossed (AABB over BBAA), and the mirror is one diffusion in AABBBBAA
order. Each channel between rows is shared by the two rows beside it. FOLD_A and FOLD_B,
and sl and sr, run side by side between two shields of their rail over equal lengths, and
their extracted capacitances are 34.08 and 33.93 fF, and 26.71 and 25.82 fF. Seven Metal5
spines carry VDD, VSS, OUT, gp, gn, IB_CORE_P and IB_CORE_N; the four nets that join rows
further apart (vab_n, vab_p, vcn, vcp) take side tracks at the left end of the rows. Cc
sits beside the cascode rows with Rz above it at the gp spine.

Both output rows have a tie ring. The xmpo n-well is ringed again by a closed p-tap, the
channels between the PMOS rows carry p-tap strips, and Rz has a tie beside it, so every
n-well, channel and resistor body lies within 20 um of a substrate tie (`make rules`). Ports and the
probed nets gp, gn and m are labelled on metal in the top cell. The extracted capacitances
are the sums of every capacitor on the net in the extraction of run C
(`build/signoff/seine_core/netlists/seine_core.spice`): gp 107.6 fF, gn 67.3 fF and OUT
102.9 fF, against 171.3, 138.1 and 131.6 fF in the extraction of the earlier drawing
(commit 2b7a905).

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
| Open-loop DC gain A_d at 0.5, 1.5, 2.5 V out | 66 dB min | 79.6 dB | 80.1 dB | ff_hot, 0.5 V |
| Phase margin at 0.5, 1.5, 2.5 V out | 55 deg min | 74.8 deg | 73.2 deg | ff_hot, 2.5 V |
| THD at 100 kHz, 2 Vpp | -60 dB max | -87.6 dB | -87.5 dB | ff_hot |
| THD above its numerical floor | 20 dB min | 65.2 dB | 67.7 dB | ss_cold |
| Settling of a 1 V step to 0.1 % | 1000 ns max | 200 ns | 189 ns | ss_cold |
| Offset after trim, 30 samples | 0.6 mV max | 0.34 mV | 0.33 mV | tt |
| Offset sigma before trim | reported | 2.04 mV | 2.00 mV | tt |
| Quiescent current, divider included | 0.6 mA max | 0.457 mA | 0.474 mA | tt |
| Rz times the smallest output-stage gm | 1.0 min | 1.77 | 1.80 | ss_hot, 2.5 V |
| Closed-loop gain from power-up | 1.99 to 2.01 | 2.000004 | 2.000007 | tt |
| Tracking error over the input sweep | 20 mV max | 1.52 mV | 1.48 mV | ff_hot |
| Start-up after 2 us and 200 us ramps | 10 us max | 0.078 us | 0.098 us | ss_cold, 2 us |
| Restart of a held reference, supply up | 10 us max | 3.62 us | 3.73 us | ss_cold |
| Trim range, shorter side from code 16 | 10 mV min | 10.61 mV | 10.61 mV | tt |
| Mean trim step | 0.55 to 0.75 mV | 0.707 mV | 0.707 mV | tt |
| PSRR at 10 kHz (stretch) | 60 dB min | 63.3 dB | 63.4 dB | tt |
| Offset with every trim pin open, against code 16 | 0.35 mV max | | 0.000 mV | every corner |
| Model against transistors, THD at 100 kHz | 3 dB max | | 0.22 dB | ss_hot |
| Model's harmonic estimator against an FFT | 1 dB max | | 0.84 dB | ff_hot |
| THD at 20 kHz (stretch), model | -70 dB max | | -92.7 dB | ff_hot |

The restart, THD floor and model estimator rows are the project's own, beside the
specification's. The model rows come from the model bench, whose own runs use the
extracted core; run S does not run it. The offset figures of runs A and S differ because
the extracted core has its own mismatch draw. Both were measured on the same 30 seeds.
Run A is the clean-clone CI run of commit 76e9c4f, and run S is the record at commit
967d76a, before the loop and THD benches gained their nodesets on the reference (which
moved no figure of run A but the THD floor margin, by 0.1 dB). The open-pin row is from the
clean-clone CI run of commit 925f856, whose trim DAC carries the open-pin pulls. There every
other row reads as in run A except the offset's 30 samples, which draw their mismatch
afresh with the new devices: untrimmed sigma 2.06 mV, trimmed offset at most 0.328 mV.

The open-loop gain is the amplifier's differential gain A_d, read as -v(OUT) / v(INN) at
1 Hz from the loop bench's voltage injection with INP at AC ground. That reads
A_d - A_cm / 2, and the closed loop's OUT / (INP - INN), which the bench used to take,
reads (2 A_d + A_cm) / (2 - A_cm): 121.1 dB at ss_cold and 0.5 V out where A_d is 106.1 dB.
The known-answer decks in `tests/test_loop_bench.py` run the bench's own arithmetic on an
ideal amplifier. At 1.5 V out A_d is 105.5 dB at tt and 82.2 dB at ff_hot (run A).

The nulling bench holds OUT at each of 21 levels, 0.5 to 2.5 V in 0.1 V steps, through a
1 F short to ground, and reads gm2 as the real part of the short's current per volt at gp
at 1 kHz, with gn following through the floating pair. Cc's share of that current is about
2e-6 and in quadrature. Rz is the resistance between m and gp of the extraction, from a DC
transfer-function run, so a wrongly drawn Rz moves the row:

| Corner | Rz | Smallest gm2 | At | Rz gm2 |
|---|---|---|---|---|
| tt | 345.1 Ohm | 5.48 mS | 1.8 V | 1.89 |
| ss_cold | 371.5 Ohm | 5.04 mS | 1.6 V | 1.87 |
| ff_hot | 315.9 Ohm | 6.08 mS | 2.2 V | 1.92 |
| ss_hot | 315.9 Ohm | 5.68 mS | 2.5 V | 1.80 |

The restart bench holds both mirror gates off and the start-up node `kick` at VSS with
bench switches, with the supply up from the start, and lets go at 1 us. At ff_hot and
ss_hot the operating point of that held state converges only through ngspice's transient
fallback, which sign-off notes, and at ss_hot the held OUT sits 88 mV below its target.
The bench therefore releases the same held state a second time, 4 us later. The two
figures agree within 10 ns at every corner, and just before the release the reference
carries under 4e-6 of its nominal level, so the time is that of the release and not of
the fallback (run A, `restart_late_us`, `restart_shift_us`, `held_reference`).

At ss_cold one operating point of the nulling bench also converges through the transient
fallback. The nodesets that took the loop and THD benches off it there crash ngspice's
transfer-function run, so the nulling bench has none (`doc/failures.md`).

### Behavioural model

`seine_drive/model.py` holds the equations and `seine_drive/model_bench.py` fits them to
runs that it makes itself at the corner it is given, on the extracted core. The loop gain
is T(f) = beta(f) A(f), with A(f) a dominant pole, the output pole and a zero, and beta(f)
the divider into the input pair's capacitance, fitted to an AC run of the opened loop
within 0.03 dB rms. The output stage is a polynomial whose HD2 and HD3 are those of a
transient with Cc in place, so its Miller loop is closed. Each harmonic leaves the loop
divided by |1 + T(k f)|, and a time-domain run of the fitted loop with the polynomial in
it, on a coherent FFT of 2^16 points, gives THD and SFDR.

| Corner | THD 100 kHz, model | THD 100 kHz, transistors | Difference | THD 20 kHz, model | \|T\| at 200 kHz |
|---|---|---|---|---|---|
| tt | -90.19 dB | -90.30 dB | 0.10 dB | -104.6 dB | 30.9 dB |
| ss_cold | -90.66 dB | -90.66 dB | 0.00 dB | -106.9 dB | 29.7 dB |
| ff_hot | -87.28 dB | -87.50 dB | 0.22 dB | -92.7 dB | 32.3 dB |
| ss_hot | -90.58 dB | -90.80 dB | 0.22 dB | -98.8 dB | 32.3 dB |

The stage driven at FOLD_B alone, as the block bench drives it, misses the closed loop by
1 to 3.5 dB: it leaves out the mirror path and the input pair's common-mode swing. The
model therefore takes its closed-loop polynomial from the stage driven through the input
pair with the loop's common mode, at each test frequency. It still fits a stage term to
the FOLD_B drive, and the row `model_stage_estimator` holds that harmonic fit within 1 dB
of a plain FFT of the same run. That row checks the estimator and nothing else, since both
read one transient.

A stage term from runs that do not depend on frequency was tried as well. The output
pair's DC transfer against gp, with the stage deck's servo frozen, divided at each harmonic
by the Miller loop that two AC runs give (about 25.7 dB at 200 kHz, with Cc against the
gate's own capacitance), predicts what the pair alone puts into the stage transient:

| Corner | Pair HD2 through its Miller loop | Stage transient HD2 | Pair HD3 through its Miller loop | Stage transient HD3 |
|---|---|---|---|---|
| tt | -78.4 dBc | -58.4 dBc | -83.2 dBc | -81.0 dBc |
| ss_cold | -84.1 dBc | -57.6 dBc | -102.9 dBc | -79.1 dBc |
| ff_hot | -71.2 dBc | -58.5 dBc | -74.8 dBc | -80.0 dBc |
| ss_hot | -94.8 dBc | -62.7 dBc | -70.0 dBc | -68.1 dBc |

The stage's HD2 lies 13 to 32 dB above the pair's own, so it is made on the gate side of
the Miller loop, where the loop does not divide it, and not by the pair's transfer. Only
HD3 at ss_hot comes from the pair. A stage model built on the DC transfer would miss by
that much, so the model keeps its transient stage terms (run A, model bench).

The same bench gives the input noise density (57.2 nV/rtHz at 10 kHz at tt, the divider
6.7 % of the power), the offset sigma over 60 mismatch seeds (1.86 mV at tt), the trim
step from the bit currents, and the trim yield of the production procedure run against a
model instrument (100 % at every corner). `make spectra` and `make yield` run the long
versions (`doc/results/spectra.txt`, `doc/results/yield.txt`), and `doc/datasheet.md`
gives the rest.

### Offset over temperature

The trim is set at 27 C, and the specification holds the trimmed offset there. The offset
bench reads each sample again at -40 and 105 C at its production code (run A, 30 samples):

| Temperature | Trimmed offset | Samples above 0.6 mV |
|---|---|---|
| 27 C | 0.006 to 0.33 mV, as magnitudes | 0 |
| -40 C | -0.56 to +0.94 mV | 2 |
| 105 C | -0.99 to +1.24 mV | 8 |

The trim step follows the reference current over temperature while the offset it cancels
comes mostly from threshold mismatch, so a sample trimmed to a few tenths of a millivolt
drifts by up to a millivolt. This is open in the design review (R13). `make offset-drift`
repeats the run.

### Output stage

The output stage alone, with ideal bias and pair currents, driven at FOLD_B with Cc in
place, the divider's 40 kOhm and the rated load, and 1.0 V peak at 100 kHz on OUT
(`benches/core/output_stage.sp`). Run C uses the extracted core and run B the same stage
with the real bias and input blocks (`benches/blocks/output_stage.sp`, `doc/results/blocks.txt`):

| Corner | Larger of HD2 and HD3, C | HD2, B | HD3, B |
|---|---|---|---|
| tt | -58.3 dBc | -58.8 dBc | -82.5 dBc |
| ss_cold | -59.4 dBc | -57.8 dBc | -78.0 dBc |
| ff_hot | -57.4 dBc | -58.9 dBc | -79.0 dBc |
| ss_hot | | -63.3 dBc | -67.8 dBc |

The budget asks -44 dBc of the stage, and the closed loop divides each harmonic by the
loop gain at its own frequency.

Output pair overdrive, |Vgs| - |Vth| from the device's own threshold, with the rated load
(`benches/blocks/overdrive.sp`, run B, `doc/results/blocks.txt`):

| Output | Device | tt | ss_hot |
|---|---|---|---|
| 0.5 V | NMOS, sinking 0.30 mA at tt | 0.133 V | 0.178 V |
| 2.5 V | PMOS, sourcing 0.40 mA at tt | 0.141 V | 0.172 V |

### Capacitive load

The specification rates 20 pF. With heavier loads beside it the margin falls, because Cc
(1.5 pF) was halved for supply rejection (run L, extracted core):

| Corner | Margin with 100 pF more, worst of 0.5, 1.5, 2.5 V | Largest extra load for 45 deg |
|---|---|---|
| tt | 44.8 deg | 98 pF |
| ss_cold | 47.6 deg | 117 pF |
| ff_hot | 40.8 deg | 76 pF |
| ss_hot | 40.8 deg | 76 pF |

The margin is lowest at 2.5 V out, where the output pole falls with the load. The
load_margin row (45 degrees minimum with 100 pF more) is not built and stands on
`signoff/pending`.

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

The extracted core draws 18 uA more at tt (run A, 0.474 mA). Its floating pair and stack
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
1.1 uA at tt, a mirror of the DAC's reference) and TRIM3 to TRIM0 are pulled down by copies
of xmrd (80 to 162 nA). A pin left low by its keeper needs 310 to 367 nA to flip, so the
pull-up has better than twice that at ss_cold; a 250 nA version (l=6u) lost to the keeper
there. The open-pin bench drives code 16 through 1 kOhm with 10 ns edges, then reads the
offset with every pin open after a 2 us and a 200 us supply ramp and after pins driven to
code 15 are let go by bench switches; each reading equals code 16 within 0.001 mV at every
corner (run A).

### Device voltages

The stress benches take the terminal voltages of all 131 MOS devices of the buffer and
check them against the 3.3 V rating of the HV devices (`seine_drive.stress`, run B,
`doc/results/blocks.txt`). The
static bench covers 0.5, 1.5 and 2.5 V output at codes 0, 16 and 31 at the four corners.
The transient benches, at ff_hot, ramp the supply from 0 to 3.6 V in 2 us with the pins
low, and step the code from 16 to 15 and back with 1 ns pin edges through 200 Ohm.

| Case | Gate-source | Gate-drain | Drain-source | Gate-bulk |
|---|---|---|---|---|
| static, tt | 2.82 V (xdpo2) | 2.82 V (xdpo1) | 2.82 V | 3.30 V |
| static, ss_cold | 2.52 V (xdpo2) | 2.52 V (xdpo1) | 2.52 V | 3.00 V |
| static, ff_hot | 3.13 V (xdpo2) | 3.13 V (xdpo1) | 3.13 V | 3.60 V |
| static, ss_hot | 2.53 V (xdpo2) | 2.53 V (xdpo1) | 2.53 V | 3.00 V |
| supply ramp, ff_hot | 2.13 V (xdpo2) | 3.06 V (trim switch) | 3.49 V | 3.60 V |
| code change, ff_hot | 2.39 V (trim pin device) | 2.61 V (trim switch) | 2.97 V | 3.82 V |

No gate sees more than 3.3 V to its source or drain. The largest static gate voltages are those of the PMOS dummies beside xmsp1, whose gates sit at VDD while OUT is at 0.5 V, so they are off and their oxide sees VDD less OUT. These gates see more than 3.3 V to
their bulk with the channel formed, and are listed for that reason:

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
| Tracking error | 1.42 mV | 0.98 mV | 1.42 mV | 0.92 mV | 1.58 mV |
| Open-loop gain A_d | 79.6 dB | 105.8 dB | 107.4 dB | 106.8 dB | 87.1 dB |
| Phase margin | 72.8 deg | 73.4 deg | 79.0 deg | 73.6 deg | 78.0 deg |
| Rz times gm2 | 1.84 | 1.97 | 1.98 | 1.82 | 1.81 |
| Start-up | 0.027 us | 0.024 us | 0.040 us | 0.094 us | 0.046 us |
| Restart | 1.85 us | 2.08 us | 2.28 us | 3.16 us | 2.12 us |

Every row is met at every crossing (run X, `doc/results/crossings.txt`). The block benches
(bias, budget, class-AB minimum current, output stage, overdrive, supply rejection, stress,
trim DAC) also ran at each crossing and passed, the output stage at -57.8 dBc or better.
The rows held at tt only (quiescent current, trim range and step, PSRR) are not run there.
In the first run of the crossings, with the start-up bench at its old time step and the
restart bench starting from rest, the start-up and restart runs at ss_bcs_cold stopped on
a time step, and two block benches stopped on ngspice's singular matrix warning at
ff_low_cold. After the redraw the output-stage block bench lost its operating point at
ss_high_cold until it gained nodesets. `doc/failures.md` gives the fixes.

### Kit rules on the drawn core

`make rules` runs `tools/kit_rules.py` on the core and counts three things: the latch-up
tie distance (LU.b, every part of an N+ area outside an n-well within 20 um of a substrate
tie), the same reach for every part of each n-well, MOS channel and rppd body, and the
spacing beside wide metal (M1.e, M1.f, Mn.e, Mn.f, TM2.bR). It fails when any count is not
zero. On the drawn core all three are 0, with 21 N+ areas, 4 n-wells, 134 channels, one
rppd body and 9 substrate ties. The earlier drawing (commit 2b7a905), with no tie in its
PMOS half, counted 70 shapes out of reach. The kit's own DRC deck gives zero errors and LVS
a unique match (run C).

## Use

Two commands do all the set-up on a fresh machine. The main job draws the core and runs
every bench on the whole circuit at the typical corner:

```
make typical
```

The tests of the measurements, the trim procedure, the post-processing, the block runner,
the stress check and the kit rule script (they install numpy, pytest and klayout's Python
module when these are missing):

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
| `make load-margin` | phase margin with 100 pF beside the rated load and the largest load for 45 degrees, into `doc/results/load_margin.txt` |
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
clean clone with an empty HOME it took 586 s of wall time on 8 cores at commit 925f856,
with the planted faults included.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine, which is not
part of the project. Its last line decides, and only `SIGNOFF PASS` is signed off.
`signoff/seine_core.toml` signs off the drawn core alone (DRC, LVS, extraction and the
output-stage row) and ends in `SIGNOFF PASS`. `signoff/seine_drive.toml` signs off the
buffer, with the model, and ends in `SIGNOFF PASS` too: every row of the specification
is built and met. CI fails on any other verdict than `SIGNOFF PASS` or `SIGNOFF OPEN`, so a
row once met fails it when missed, and a row that is not met or not built stands in
`signoff/pending` with its reason.

`signoff/pending` holds five rows of the project's own that are not built: short_current
and short_release (the output current limit with its fold-back), supply_dip and
supply_recovery (the supply monitor), and load_margin (the isolation resistor with Cf and
Cg). The limit and the compensation are drawn and simulated on the git branch `limit`, but
with the limit in the core the model's open-loop stage decks find no operating point at
ss_cold, and the supply monitor broke the buffer's operating point at every corner
(`doc/failures.md`). Open trim pins, the fifth protection, are built and held by the
`open_pins` row.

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
