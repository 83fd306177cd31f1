# seine-drive datasheet

seine-drive is a non-inverting buffer with a gain of 2 for the laser-bias and
modulation-set DAC outputs of an optical transceiver, on IHP SG13G2 with sg13_hv MOS
devices. It takes 0.25 to 1.25 V from a DAC and drives 0.5 to 2.5 V into 10 kOhm in
parallel with 20 pF, and stays stable with up to 1 nF, though a step then overshoots and
rings. A class-AB output stage with Monticelli floating control keeps THD at -87 dB or
better at 100 kHz at every corner while drawing 0.475 mA at typical, and a 5-bit trim on
pins brings the input offset under 0.6 mV at 27 C.

Every figure below names where it comes from: the extracted core with the other blocks
as schematic (extracted), the schematic of every block (schematic), or the behavioural
model (model), and the run that made it.

| Run | Command | Netlist | Record |
|---|---|---|---|
| A | `signoff run signoff/seine_drive.toml`, the clean-clone CI run of commit 16be39f | extracted core, 30 fixed-seed mismatch samples for the offset rows | the CI log |
| C | `signoff run signoff/seine_core.toml`, the same CI run | extracted core alone | the CI log |
| B | `make blocks` | schematic | `doc/results/blocks.txt` |
| X | `make crossings` | extracted core | `doc/results/crossings.txt` |
| L | `make load-margin` | extracted core | `doc/results/load_margin.txt` |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground |
| INP | input | signal input, 0.25 to 1.25 V |
| OUT | output | 2 x INP, 0.5 to 2.5 V |
| TRIM4 to TRIM0 | digital input | offset trim code, TRIM4 the most significant bit; code 16 is the zero, and open pins read code 16 |

A high trim pin passes into the bit logic through a PMOS, so it must come within that
device's threshold of VDD, which static CMOS levels from the same supply meet. TRIM4 is
pulled up with 0.83 to 1.69 uA and TRIM3 to TRIM0 are pulled down with 80 to 162 nA, so a
driver must sink or source that much, and every pin left open reads code 16.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage | 3.0 | 3.3 | 3.6 | V |
| Temperature | -40 | 27 | 105 | C |
| Input voltage | 0.25 | | 1.25 | V |
| Source resistance | | 1 | | kOhm |
| Load resistance, returned to 1.5 V | | 10 | | kOhm |
| Load capacitance | | 20 | 1000 | pF |

The corners are tt (typical, 3.3 V, 27 C), ss_cold (slow MOS and passives, 3.0 V,
-40 C), ff_hot (fast MOS and passives, 3.6 V, 105 C) and ss_hot (slow MOS with fast
passives, 3.0 V, 105 C).

## Electrical characteristics

At the rated source and load, code 16 unless trimmed. Min, typ and max are over the four
corners, typ at tt. The limit is the specification's; every row is met.

| Parameter | Condition | Limit | Min | Typ | Max | Unit | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Closed-loop gain | input 0.25 to 1.25 V, from power-up, tt | 1.99 to 2.01 | | 2.000007 | | V/V | extracted | A |
| Tracking error, OUT - 2 INP | 10 kHz sweep of the input range, untrimmed | 20 max | 1.24 | 1.39 | 1.55 | mV | extracted | A |
| Open-loop differential gain A_d | OUT at 0.5, 1.5 and 2.5 V | 66 min | 80.0 | 105.4 | 111.6 | dB | extracted | A |
| Phase margin | gain-of-2 loop, OUT at 0.5, 1.5 and 2.5 V | 55 min | 76.9 | 80.9 | 85.8 | deg | extracted | A |
| Phase margin with 100 pF beside the rated load | OUT at 0.5, 1.5 and 2.5 V | 45 min | 64.0 | 67.5 | 71.8 | deg | extracted | A |
| Unity-gain crossover of the loop | tt, OUT at 1.5 V | | | 6.4 | | MHz | extracted | A |
| THD | 100 kHz, 2 Vpp out | -60 max | -90.4 | -89.9 | -87.2 | dB | extracted | A |
| THD | 20 kHz, 2 Vpp out (stretch) | -70 max | -106.5 | -104.3 | -92.6 | dB | model | A |
| Model against transistors, THD | 100 kHz | 3 max | 0.04 | 0.16 | 0.30 | dB | model | A |
| Settling to 0.1 % | 1 V output step | 1000 max | 286 | 334 | 381 | ns | extracted | A |
| Input offset, untrimmed | OUT/2 - INP at 0.75 V in, code 16, 30 samples, tt | reported | | 1.61 (sigma) | | mV | extracted | A |
| Input offset, trimmed | OUT/2 - INP at 0.75 V in, 27 C, 3.3 V, 30 samples | 0.6 max | 0.014 | | 0.339 | mV | extracted | A |
| Trim range, shorter side from code 16 | 27 C, 3.3 V | 10 min | | 10.61 | | mV | extracted | A |
| Trim step, mean | 27 C, 3.3 V | 0.55 to 0.75 | | 0.707 | | mV | extracted | A |
| Quiescent current, divider included | 1.5 V out, tt | 0.6 max | | 0.475 | | mA | extracted | A |
| Rz times the smallest output-stage gm | 21 levels over the 0.5 to 2.5 V swing | 1.0 min | 1.79 | 1.89 | 1.92 | | extracted | A |
| Start-up after a 2 us or 200 us supply ramp | to within 10 mV of 2 INP | 10 max | 0 | 0.039 | 0.143 | us | extracted | A |
| Restart of a held reference | supply up, the slower of two releases | 10 max | 1.24 | 2.36 | 3.72 | us | extracted | A |
| PSRR, input-referred | 10 kHz, tt (stretch) | 60 min | | 63.4 | | dB | extracted | A |
| Output-stage HD2 and HD3, the larger | stage alone, 100 kHz, 1 V peak | -44 max | -59.4 | -58.2 | -57.3 | dBc | extracted | C |
| Model's stage fit against an FFT of the same run | 100 kHz, 1 V peak | 1 max | 0.10 | 0.18 | 0.79 | dB | model | A |
| THD floor margin of the bench | 100 kHz | 20 min | 70.7 | 76.5 | 80.3 | dB | extracted | A |
| Offset with every trim pin open, against code 16 | from power-up and after driven pins are let go | 0.35 max | 0.000 | 0.000 | 0.000 | mV | extracted | A |

The restart, THD floor, model estimator, open-pin and load-margin rows are the project's
own, beside the specification's. Every corner's figure of each row is in `spec/values.csv` of run A.

![Loop gain and phase](loop_gain.png)

![1 V output step](step_response.png)

## Distortion

The THD at 100 kHz comes from a transient of the whole buffer, 2 Vpp out, read on an FFT
after two periods (run A). The behavioural model (below) predicts it within 0.30 dB at
every corner. The long spectra, 2^18 points on the schematic netlists (`make spectra`,
`doc/results/spectra.txt`):

| Corner | THD 100 kHz, transistors | THD 100 kHz, model | SFDR 100 kHz, model | THD 20 kHz, transistors | THD 20 kHz, model |
|---|---|---|---|---|---|
| tt | -90.8 dB | -90.7 dB | 91.0 dB | -105.9 dB | -105.6 dB |
| ss_cold | -91.8 dB | -91.9 dB | 92.1 dB | -111.7 dB | -112.4 dB |
| ff_hot | -87.3 dB | -87.0 dB | 87.8 dB | -92.4 dB | -92.4 dB |
| ss_hot | -90.5 dB | -90.3 dB | 93.2 dB | -98.8 dB | -98.5 dB |

HD2 dominates at every corner. The output stage alone, driven at its gate with Cc in
place, gives -57 to -59 dBc (run C), and the loop gain of 30 to 32 dB at 200 kHz divides it.

![THD spectrum at 100 kHz](thd_spectrum.png)

## Offset and trim

The offset is trimmed once in production at 27 C and 3.3 V. The offset is read as OUT/2 -
INP at 0.75 V input with the rated load. That reading holds the divider's ratio error at
mid-scale as well as the amplifier's own offset, and the trim cancels both there. Away
from 0.75 V the ratio error adds in proportion to the distance, so the intercept of the
transfer line is not trimmed. The procedure measures the offset, runs a binary search over
the code, then measures both codes that bracket zero and keeps the smaller. Bit k steers
2^k units of 51.3 nA into FOLD_A, and one fixed unit flows into FOLD_B, so code 16 is the
zero and the offset rises with the code.

| Offset, 30 mismatch samples, tt (run A) | Mean | Sigma | Min | Max | Above 0.6 mV |
|---|---|---|---|---|---|
| untrimmed, code 16, 27 C | +0.03 mV | 1.61 mV | -3.22 mV | +3.66 mV | |
| trimmed, 27 C | +0.06 mV | 0.19 mV | -0.32 mV | +0.34 mV | 0 |
| trimmed, read at -40 C | +0.06 mV | 0.34 mV | -0.62 mV | +0.77 mV | 3 |
| trimmed, read at 105 C | +0.03 mV | 0.47 mV | -0.89 mV | +0.99 mV | 8 |

The sigmas are sample standard deviations (n - 1) of the per-sample figures, which `make
datasheet-data` reads from the same 30 runs (`doc/results/datasheet_data.txt`).

The production codes run from 11 to 21 (`make datasheet-data`, `doc/results/datasheet_data.txt`). The trim step follows the reference current over
temperature (0.55 mV at ss_cold, 0.95 mV at ff_hot, from the model bench of run A) while
the offset it cancels comes mostly from threshold mismatch, so a part trimmed at 27 C
drifts by up to about 1 mV at 105 C. The specification holds the trimmed offset at
27 C only.

The trim yield, from the model's Monte Carlo of the same procedure over 300 mismatch
samples at tt (`make yield`, `doc/results/yield.txt`), is 100 %, with the largest residual
0.362 mV. On the 30 seeds that both share, the model and the transistors pick the same
code every time and their trimmed offsets differ by at most 10.5 uV.

### Open trim pins

With every pin open the offset equals that of code 16 driven, within 0.001 mV at every
corner, both from a 2 us and a 200 us supply ramp and after pins driven to code 15 are let
go (`open_pins` bench, run A). Code 16 driven reads -0.17 mV at tt, -0.12 mV at ss_cold,
-0.30 mV at ff_hot and -0.17 mV at ss_hot, and one step (15 to 16) is 0.71 mV at tt.

The pins' level shift is slowest at ss_cold, where a pin edge reaches the switch gates in
4.8 to 6.4 ns when it rises and 142 to 210 ns when it falls. A 1 MHz toggle of a pin pumps
the local rail vlo from 0.91 to 1.69 V there, and bit 4 then stops following until the
toggling ends, so the pins must be static while the buffer is in use, as the production
trim holds them. When driven pins are let go, TRIM4 rises in about 3 us and TRIM3 to
TRIM0 fall in about 8 us, so for about 5 us the code passes through 31 (+10.5 mV at the
input) before it settles at 16. No row covers these; they come from the open-pin bench's
own runs at the four corners (`signoff sim signoff/seine_drive.toml open_pins`).

![Offset before and after trim](offset_histogram.png)

![Trim transfer](trim_transfer.png)

## Noise

Input-referred noise density of the whole buffer, code 16, from a `.noise` run in the
model bench (run A, extracted core). The divider's and the 1 kOhm source's shares are
shares of the noise power at 10 kHz.

| Corner | 1 kHz | 10 kHz | 100 kHz | Divider | Source |
|---|---|---|---|---|---|
| tt | 175 nV/rtHz | 57.2 nV/rtHz | 33.1 nV/rtHz | 6.7 % | 0.5 % |
| ss_cold | 148 nV/rtHz | 49.1 nV/rtHz | 29.2 nV/rtHz | 8.0 % | 0.5 % |
| ff_hot | 209 nV/rtHz | 66.8 nV/rtHz | 36.8 nV/rtHz | 5.4 % | 0.5 % |
| ss_hot | 228 nV/rtHz | 71.5 nV/rtHz | 37.8 nV/rtHz | 4.7 % | 0.4 % |

Flicker noise dominates at these frequencies, and the input pair is its largest source.

## Supply rejection

Input-referred, code 16, 1.5 V out, rated load, schematic core (`make datasheet-data`,
`doc/results/datasheet_data.txt`). At 10 kHz and tt the extracted core gives 63.4 dB
(run A).

| Frequency | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| 100 Hz | 78.8 dB | 81.5 dB | 78.5 dB | 83.0 dB |
| 1 kHz | 77.5 dB | 78.9 dB | 77.6 dB | 80.9 dB |
| 10 kHz | 63.3 dB | 62.3 dB | 64.7 dB | 64.8 dB |
| 100 kHz | 43.4 dB | 42.3 dB | 44.9 dB | 44.9 dB |
| 1 MHz | 23.5 dB | 22.4 dB | 24.9 dB | 24.9 dB |
| 10 MHz | 3.8 dB | 2.9 dB | 5.2 dB | 5.1 dB |

![Supply rejection](psrr.png)

## Supply current

Whole buffer, divider included, code 16, 1.5 V out, rated load, schematic core (`make
datasheet-data`). The specification holds the quiescent current at tt, where the
extracted core draws 0.475 mA (run A).

| Corner | 3.0 V | 3.3 V | 3.6 V |
|---|---|---|---|
| tt | 446 uA | 457 uA | 467 uA |
| ss_cold | 345 uA | 355 uA | 364 uA |
| ff_hot | 620 uA | 632 uA | 644 uA |
| ss_hot | 644 uA | 657 uA | 669 uA |

The reference current rises with temperature, so at 105 C the buffer draws up to
0.67 mA, above the 0.6 mA that the specification holds at tt.

## Output stage

The output pair never turns off. The smallest current of the device that is not driving
the load at full swing, with the rated load (`make datasheet-data`, schematic core):

| Corner | PMOS at 0.5 V out | NMOS at 2.5 V out |
|---|---|---|
| tt | 210 uA | 235 uA |
| ss_cold | 145 uA | 168 uA |
| ff_hot | 320 uA | 345 uA |
| ss_hot | 308 uA | 323 uA |

## Capacitive load

The rated load is 20 pF. A 180 Ohm isolation resistor between the output pair and OUT,
with the divider's capacitive twin taking the feedback from the pair side, holds the phase
margin with heavier loads, though not the damping of a step (below the table). The
smallest margin of 0.5, 1.5 and 2.5 V out, with the rated 10 kOhm beside the load (run L,
`doc/results/load_margin.txt`, extracted core):

| Load | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| 20 pF | 79.6 deg | 81.2 deg | 76.9 deg | 77.0 deg |
| 120 pF | 67.1 deg | 69.0 deg | 64.6 deg | 64.0 deg |
| 520 pF | 65.5 deg | 70.7 deg | 61.0 deg | 59.1 deg |
| 1 nF | 56.5 deg | 63.0 deg | 51.6 deg | 49.7 deg |
| Largest load beside the rated 20 pF for 45 deg | 1.83 nF | 2.38 nF | 1.44 nF | 1.30 nF |

The margin does not describe the closed-loop step with these loads. Cf with Rf and the
isolation resistor with the load put a lightly damped pair in the feedback path, so a step
into 120 pF to 1 nF overshoots and rings although the margin holds. The settling row holds
at the rated 20 pF.

![Phase margin against load capacitance](load_margin.png)

## Device voltages

No gate sees more than 3.3 V to its source or drain over the static points, a 2 us supply
ramp to 3.6 V and a code change with 1 ns pin edges (`make blocks`, `doc/results/blocks.txt`).
The largest, 3.15 V at ff_hot, is the oxide of the off PMOS dummies beside xmsp1, whose
gates sit at VDD while the output pair's drains are at 0.5 V. The pull-downs of TRIM3 to
TRIM0 carry the whole supply from drain to source while a driver holds their pin high. The NMOS of the trim
bit inverters and keepers see up to 3.60 V gate to bulk at 3.6 V, and up to 3.82 V while
a pin edge overshoots, with their channel formed and about 2 V gate to source; the README
lists them.

## Layout

The core (`seine_core`) is drawn by script and measures 116.2 x 145.3 um (16,893 um2),
the isolation resistor included. It passes the kit's DRC deck with zero errors and matches
its schematic in LVS (run C). Each output row is one diffusion with its translinear
replica on the centre finger, and every n-well, channel and resistor body lies within 20 um
of a substrate tie (`make rules`). Cf and Cg sit in the divider, which stays schematic.

![seine_core layout](seine_core_layout.png)
