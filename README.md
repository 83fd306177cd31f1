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

Every block is transistors and kit passives. Nothing is drawn yet, so every figure below
comes from the schematic netlists, with estimated wire loads (`cparasitic`) and the
junction areas that IHP's sg13_hv subcircuits compute from w and ng (checked once at tt:
the output NMOS gets as = 27 um2 and pd = 146 um).

## Results

Figures are the worst over the four corners unless a corner is named. Run A is
`signoff run signoff/seine_drive.toml` on the schematic, the run that CI makes, with 30
fixed-seed mismatch samples for the offset rows. Run B is `make blocks`, the block
benches at the same four corners outside sign-off.

| Row | Limit | Result | Where | Source | Run |
|---|---|---|---|---|---|
| Open-loop DC gain at 0.5, 1.5, 2.5 V out | 66 dB min | 78.6 dB | ff_hot, 0.5 V | schematic | A |
| Phase margin at 0.5, 1.5, 2.5 V out | 55 deg min | 87.9 deg | ff_hot, 2.5 V | schematic | A |
| THD at 100 kHz, 2 Vpp | -60 dB max | -83.9 dB | ss_cold | schematic | A |
| Settling of a 1 V step to 0.1 % | 1000 ns max | 420 ns | ss_cold | schematic | A |
| Offset after trim, 30 samples | 0.6 mV max | 0.35 mV | tt | schematic | A |
| Offset sigma before trim | reported | 1.80 mV | tt | schematic | A |
| Quiescent current, divider included | 0.6 mA max | 0.456 mA | tt | schematic | A |
| Rz times the smallest output-stage gm | 1.0 min | 1.39 | ss_cold | schematic | A |
| Closed-loop gain from power-up | 1.99 to 2.01 | 2.000004 | tt | schematic | A |
| Tracking error over the input sweep | 20 mV max | 2.25 mV | ss_cold | schematic | A |
| Start-up after 2 us and 200 us ramps | 10 us max | 5.46 us | ss_cold, 2 us | schematic | A |
| Trim range, shorter side from code 16 | 10 mV min | 10.61 mV | tt | schematic | A |
| Mean trim step | 0.55 to 0.75 mV | 0.707 mV | tt | schematic | A |
| Model against transistors, THD at 100 kHz | 3 dB max | not built | | model | |
| THD at 20 kHz (stretch) | -70 dB max | not built | | model | |
| PSRR at 10 kHz (stretch) | 60 dB min | 57.6 dB, missed | tt | schematic | A |

The THD bench also prints its numerical floor, the harmonics of the difference between
the run and a second run at half the step and a tenth of the tolerance. In run A the floor
lies 70.7 to 74.7 dB below the figure at the four corners (-157.8 dB at tt).

### Output stage (block benches, run B)

The output stage alone, driven at FOLD_B by a current as the pair drives it, with Cc in
place, the divider and the rated load, and 1.0 V peak at 100 kHz on OUT
(`benches/blocks/output_stage.sp`):

| Corner | HD2 | HD3 |
|---|---|---|
| tt | -57.0 dBc | -82.5 dBc |
| ss_cold | -54.2 dBc | -75.1 dBc |
| ff_hot | -60.2 dBc | -76.0 dBc |
| ss_hot | -62.3 dBc | -69.6 dBc |

Each harmonic is divided by the loop gain at its own frequency, and the stage meets the
-44 dBc that the budget asks of it at ss_cold by 10 dB.

Output pair overdrive, |Vgs| - |Vth| from the device's own threshold, with the rated load
(`benches/blocks/overdrive.sp`):

| Output | Device | tt | ss_hot |
|---|---|---|---|
| 0.5 V | NMOS, sinking 0.30 mA at tt | 0.133 V | 0.178 V |
| 2.5 V | PMOS, sourcing 0.40 mA at tt | 0.141 V | 0.172 V |

Both stay under the 0.15 V asked at tt, and the loop, THD and nulling rows hold at
ss_hot with the larger overdrive.

### Operating point

Supply current of each block at tt, 3.3 V and 1.5 V output (`benches/blocks/budget.sp`,
run B):

| Block | Current | Budget |
|---|---|---|
| seine_bias (reference, start-up, IB_CORE_N) | 19.9 uA | 20 uA |
| seine_input (tail and its reference diode) | 50.2 uA | 50 uA |
| seine_core | 382 uA | 380 uA |
| of which the output pair | 295 uA | 300 uA |
| seine_trim (reference, units, local rail) | 4.1 uA | under 5 uA |
| total, divider included | 456 uA | about 520 uA |

The divider takes 37.5 uA of the output pair's current at mid-scale. The same bench gives
a total of 0.344 mA at ss_cold and 0.644 mA at ff_hot and ss_hot, where the reference
current is highest. The specification holds the quiescent current at tt only. The reference gives
10.0 uA on each of IB_INPUT, IB_CORE_P and IB_CORE_N and 2.0 uA on IB_TRIM at tt. Its
level v(ref_res) is 199 mV at tt, 163 mV at ss_cold, 261 mV at ff_hot and 280 mV at
ss_hot (`benches/blocks/bias.sp`, run B).

### Trim DAC

Bit k steers 2^k unit currents of 51.3 nA to FOLD_A when its pin is high, and one fixed
unit always flows into FOLD_B, so code 16 is the zero. The step is 0.707 mV at the input
(run A), and the offset rises with the code. The switch gates swing between VDD and a
local rail 1.55 to 2.14 V below it, and the pins reach the bit logic through PMOS pass
devices, so no gate sees the whole supply. The largest gate-source voltage is 2.14 V
(ss_cold) and the largest gate-drain voltage 2.86 V (ff_hot, code 0), against the
3.3 V rating (`benches/blocks/trim_dac.sp`, run B, over all 32 codes). Because a pin
passes into the VDD-to-rail domain through a PMOS, a high pin must come within that
device's threshold of VDD, which static CMOS levels from the same supply meet.

`benches/blocks/stress.sp` takes the terminal voltages of all 125 MOS devices of the
buffer from operating points at 0.5, 1.5 and 2.5 V output and codes 0, 16 and 31
(`python3 -m seine_drive.stress`, run B). No device sees more than 3.3 V from gate to
source or drain at any corner:

| Corner | Largest gate-source | Largest gate-drain | Largest drain-source |
|---|---|---|---|
| tt | 1.87 V (trim inverter) | 2.47 V (trim switch) | 2.82 V (output PMOS) |
| ss_cold | 2.09 V (trim inverter) | 2.09 V (trim keeper) | 2.52 V (output PMOS) |
| ff_hot | 1.95 V (trim pin device) | 2.82 V (trim switch) | 3.13 V (output PMOS) |
| ss_hot | 1.94 V (trim keeper) | 2.11 V (trim switch) | 2.53 V (output PMOS) |

These are static points. Supply ramps and code changes were not swept. The start-up
capacitor in the reference and the trim rail capacitor have the whole supply across them.

## Use

Two commands do all the set-up on a fresh machine. The main job runs every bench on the
whole circuit at the typical corner:

```
make typical
```

The tests of the measurements, the trim procedure and the post-processing (they install
numpy and pytest when these are missing):

```
make test
```

`make signoff` runs the whole sign-off at every corner, and `make blocks` the block
benches. `.ci/run` installs what it needs, runs `make test`, then `signoff run` on each
configuration in `signoff/`, and prints `signoff/pending`. On a clean clone it took 108 s
of wall time on 8 cores, with the planted fault included.

`make rules` counts violations of two kit rules on `build/gds/seine_core.gds`: the latch-up
tie distance (LU.b) and the spacing beside wide metal lines. It fails on any violation, and
on a layout it cannot measure.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine, which is not
part of the project. Its last line decides, and only `SIGNOFF PASS` is signed off. Today
the verdict is `SIGNOFF OPEN`: every row that is not met or not built is in
`signoff/pending` with its reason, and CI fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## Files

| Path | Contents |
|---|---|
| `netlist/` | one subcircuit a file; `seine_drive.spice` only wires the blocks |
| `benches/` | the sign-off decks, one a row group |
| `benches/blocks/` | block benches, run with `tools/spice_corner.py` |
| `seine_drive/` | measurements, trim procedure, instrument and bench post-processing |
| `tests/` | pytest tests |
| `tools/` | block-bench runner, trim netlist generator, kit rule counts |
| `signoff/` | configuration, locked limits, pending list |
| `doc/` | design review table, design failures |
