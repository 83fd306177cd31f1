# Design failures

Each entry is a failure met while building seine-drive, with its cause and the fix.

## Loop probe gave the wrong loop gain

The first Tian probe, checked on a test loop with a known answer, read 79.2 dB where
47.3 dB was expected.

Cause: the current return ratio had the wrong sign. With the probe source from FB to
INN and the test current into INN, the current returned by the loop is i(vprobe) and the
current into the amplifier is 1 + i(vprobe), so T_i = -i / (1 + i).

Fix: `benches/loop.sp` uses that sign in the combination (T_v T_i - 1) / (T_v + T_i + 2).
A second test loop (a gain of 1000 behind 10 kOhm into 2 kOhm parallel 1 pF, so T = 166.7
at low frequency) then read 166.67 and the expected phase.

## Nulling fit read Rz gm2 as negative

The first nulling fit modelled the output current as gm2 times the PMOS gate voltage and
solved for gm2, G and C scaled by Rz. It returned -0.05 to -0.12.

Cause: two things. The NMOS output gate does not follow the PMOS gate (at 1 MHz it moves
twice as much, because the Cc current flows through the floating class-AB pair), and the
output devices' gds (about 40 uS on the NMOS) is a third of the load, so it cannot be
left out. Also, KCL at OUT fixes the admittances only up to a common scale, so no fit
from voltages alone can return gm in siemens.

Fix: the fit uses both gates, solves for gmp/Cc, gmn/Cc, G/Cc and C/Cc, and multiplies
their sum by the Rz Cc that the branch voltages give exactly. At tt it reads 1.37 to 2.10
over the swing, against 293 Ohm and about 4 mS from the device probes.

## Start-up bench took its nominal at 0 V supply

The nominal reference level came out as 2e-16 V, so every start-up run errored out.

Cause: the operating point of a PWL source is its value at t = 0, which is 0 V for the
supply ramp.

Fix: the supply has a dc value of `{vdd}` beside its PWL, so the operating point runs at
the full supply and the transient (uic) still starts from 0 V.

## Offset bench failed 13 of 30 samples

The shared-library instrument stopped on "Warning: singular matrix" in the divider.

Cause: ngspice prints that warning on the way into gmin stepping, which then converges.
It is not a failed operating point.

Fix: the instrument fails on errors, time-step failures, aborted runs and iteration
limits only. All 30 samples then trim, to 0.35 mV at worst.

## Output-stage block bench drifted to the rail

The gate-driven output stage bench first showed HD2 of -33 dBc and an output that
reached 3.26 V.

Cause: Cc integrates the drive current. A sine that starts at zero integrates to
1 - cos, a whole amplitude above the centre. Moving the start to a cosine then put its
first value into the operating point, and the DC servo held that as an offset.

Fix: the drive starts as a cosine, and a one-nanosecond pulse takes its first value out
of the operating point. The bench then gives HD2 of -57 dBc at tt and -54 dBc at ss_cold.

## Output-stage block bench stuck at ss_hot

At ss_hot the same bench gave a peak of 1e-11 V. Its operating point had OUT at 3 mV,
FOLD_A at 4.9 V and the servo sourcing 1.5 mA.

Cause: an unbounded servo with a gain of 1 mS per volt of output error also solves with
the stage driven past its range, and Newton found that solution first.

Fix: the servo current is bounded at 5 uA with a tanh. All four corners then centre OUT
within a few microvolts of 1.5 V.

## Nulling margin below its design target

The first sign-off run gave Rz gm2 of 1.26 at ss_hot, against the 1.5 that the budget
asks so that the zero stays in the left half plane with the rppd spread and mismatch.

Cause: Rz was one square of rppd (w=2u l=2u), about 293 Ohm at tt with its contacts.
The output-stage gm is smallest at 0.5 V output, and there one square gives only 1.26
at ss_hot, where the fast rppd is lowest.

Fix: Rz is now w=2u l=2.4u. The nulling bench gives 1.59 at tt and 1.44 at ss_hot, and
the phase margin moved by less than 0.3 degrees.

## Supply rejection short of its stretch row

The psrr bench gave 57.6 dB at 10 kHz at tt against the 60 dB stretch row.

Cause: Cc ties the PMOS output gate to OUT, so a supply step changes the output PMOS's
gate-source voltage and the loop must cancel the current that follows. What remains at
the output falls with the loop gain at 10 kHz, which the 3 pF Cc held to a 3.6 MHz
crossover at tt, with 30 degrees more phase margin than the 55 asked.

Fix: Cc went from 3 pF to 1.5 pF (w=l=31.6u). At 2 pF, the first try, the row read
60.9 dB at tt; at 1.5 pF it reads 63.3 dB, the crossover moves to 6.7 MHz at tt and
7.9 MHz at ff_hot, and the phase margin is 74.5 degrees at its lowest (ff_hot, 2.5 V).
Rz gm2 reads 1.48 at ss_cold, settling 160 ns and THD -91.1 dB at tt. These figures are
from `signoff sim` of the psrr, loop, nulling, settle and thd benches on the schematic.

## Held reference restarted only after 60 us at ss_cold

The first DC pull-up on `kick`, two diode-connected PMOS in series from VDD, failed the
restart bench at ss_cold: with the reference and `kick` held low until 1 us, the
reference was still off at 40 us, and it came up at about 90 us.

Cause: two diodes stop `kick` two thresholds below VDD, about 1.2 V at 3.0 V and -40 C.
Once the start-up current has lifted ref_gate_n to about 0.45 V, xmsu has too little
gate drive left, and the reference creeps up on sub-threshold currents.

Fix: xmpu2 has its gate on VSS and its bulk on its own source, so `kick` can rise to one
threshold below VDD while no gate sees more than about half the supply. The restart bench
then gives 2.0 us at tt, 3.4 us at ss_cold, 4.0 us at ff_hot and 2.7 us at ss_hot
(`signoff sim` of the restart bench on the schematic, each corner).

## Start-up bench stopped on a time step at ss_cold

With the new pull-up, the 200 us ramp at ss_cold stopped at 88.9 us with "Timestep too
small" at the input node, while the supply passed 1.33 V and the reference was coming up.

Cause: numerical, not the circuit. The same run with half the largest time step, with
a 1 TOhm shunt on every node, or with 30 um long pull-up devices ran through, and each
settled to 2.0000 V.

Fix: the startup bench takes its largest step as a 8000th of the run instead of a
4000th. The four corners then give 0.025 to 0.087 us for the 2 us ramp and 0 for the
200 us ramp.

The function bench then failed the same way at ss_cold on the extracted core, at
1.27 us into its 2 us supply ramp, again at the input node. A run with a 2 ns step shows
smooth waveforms through that instant, and a 10 ns step runs through, so its largest
step went from 20 ns to 10 ns.

## First drawing of seine_core failed DRC

LVS matched on the first run of `layout/seine_core.py`, and the kit's DRC deck found
four Pin.f_M5 errors.

Cause: the Metal5 wires of IB_CORE_P and IB_CORE_N, which stay within one row, were
shorter than their label pin boxes. Where ptap1 and ntap1 strips met at the corner of a
tie ring, the two PCells' contacts also came closer than the contact spacing allows.

Fix: those Metal5 wires are at least 3 um long, and the side strips of each ring stop
0.4 um short of the corner with Metal1 bridging the gap. DRC then gave zero errors and
LVS a unique match (`signoff run signoff/seine_core.toml --only drc,lvs`).

## Nulling figure moved with the wiring of the drawn core

On the first extraction at tt, Rz gm2 read 1.46 at 2.5 V out against 2.41 on the
schematic, and moving tracks to cut the gp-to-OUT coupling from 27 fF to 17 fF moved the
figure at 1.5 V from 2.08 to 2.65.

Cause: the nulling fit separates the two output devices' gm from KCL at OUT, and a few
fF from gp or gn to OUT enter that fit as if they were gm. The figure is a measurement
limit as much as a circuit property.

Fix: the tracks of gp and gn keep away from OUT, and the row is read on the extraction
at every corner in CI.

## Static stress bench never left code 0

Once the block runner read ngspice's stderr, the static stress bench failed at every
corner: its `alter` lines for the trim pins errored, so all nine of its operating points
had been taken at code 0, and the earlier figures for codes 16 and 31 were not what they
claimed.

Cause: the pin level was a vector of the first operating point's plot, which the next
`op` replaced, so `alter` found no value. The runner looked for errors in stdout only,
and ngspice prints that one on stderr.

Fix: the runner fails on an error in either stream, on a failed measure and on a missing
vector, and the bench keeps the pin level in a variable, which outlives the plot. The stress
check now also fails on a missing record. `make blocks` then ran all 26 block runs clean.

## Model missed the transistors by up to 3.5 dB with the block bench's stage

The first closed-loop prediction took the stage harmonics of the block bench, the stage
driven at FOLD_B with the DC servo on FOLD_A, and divided them by |1 + T(k f)|. It missed
the transistors' THD by 1.0 dB at tt, 3.0 dB at ss_cold, 3.5 dB at ff_hot and 1.8 dB at
ss_hot.

Cause: in the amplifier the pair drives both folding nodes, so the mirror path carries
signal, and the pair's inputs swing 0.5 V in common mode. Leaving out the mirror path was
worth 2.3 dB of HD2 at ss_cold, and the common-mode swing 3.3 dB of HD2 and 5.4 dB of HD3
at ff_hot. The block bench's frozen servo also let OUT drift 1 to 4 mV, which a plain
FFT leaks near -75 dBc and which moved its HD3 by 6.5 dB at ff_hot.

Fix: the model's closed loop takes the stage driven through the input pair with the
loop's common mode, and fits the drift together with the harmonics. The FOLD_B drive
stays as the stage term, held to the block bench within 1 dB. The model bench then
agrees with the transistors within 0.22 dB at every corner.

## 20 kHz model THD off by up to 9 dB

The first long-spectrum run reused the 100 kHz polynomial at 20 kHz and missed the
transistors by 8.9 dB at ff_hot and 5.8 dB at ss_hot.

Cause: the forward path's HD2 is not flat in frequency. At ff_hot it is -47.4 dBc at
20 kHz against -55.4 dBc at 100 kHz.

Fix: the model bench runs the forward path at each test frequency and fits a polynomial
to each. `make spectra` then agrees within 0.05 to 0.77 dB at 20 kHz.

## Doubled tail as the model fault did not solve

The first choice of circuit fault for the model, the input pair's tail mirror with eight
units instead of four, gave no operating point in the trim bench, so the trim step row
read "not measured" instead of missed. With 40 uA a side the pair matches the 40 uA
folding sinks and the folded branch starves.

Fix: the fault is the IB_TRIM sink with four fingers instead of two, which doubles the
trim step and fails `trim_step` cleanly while moving the model's trim step and yield.

## Output pair's DC transfer missed the swing at three corners

The model bench's first transfer deck swept the FOLD_B current from -3 to +3 nA and centred
its fit on the middle of the sweep. At ss_cold OUT sat at 2.24 V there, and at ff_hot and
ss_hot the sweep moved OUT by only 0.2 and 0.5 V either way, so the fit refused all three.

Cause: the frozen servo current leaves a residue of a few tenths of a nanoampere, which at
ss_cold (about 3 V per nA) moves OUT far from 1.5 V, while at the hot corners the gates'
leakage cuts the transimpedance to about 0.07 V per nA.

Fix: the sweep runs from -30 to +30 nA in 5 pA steps, and the fit is centred where OUT is
nearest 1.5 V, the level that the stage deck's servo holds. A test has its centre away
from the middle of the record.

## Start-up bench lost its nominal at ss_cold after the redraw

After the core was redrawn with its replicas inside the output rows, the startup bench gave
no figure at ss_cold for either ramp: the operating point that sets the nominal reference
level read -7e-11 V on ref_res.

Cause: the four off dummies beside the replicas (at OUT, sp and sn) were enough to make
ngspice's gmin and source stepping fail, and its transient fallback settled in the
reference's zero-current state. The nodeset on ref_res alone no longer held it off.

Fix: nodesets on ref_gate_n and ref_gate_p as well. The transient still starts from 0 V
with no help, so the figure is still the circuit's own start-up (worst 0.098 us at
ss_cold, 2 us ramp).

## Output-stage block bench lost its operating point at the cold crossings

The first run of `make crossings` after the redraw failed the output-stage block bench at
ss_high_cold: gmin stepping, source stepping and the transient fallback all failed, so the
AC run that sizes the drive had no operating point.

Cause: the bench's DC servo around OUT has a loop gain of about 5e9 in the operating point,
and the four dummies that the replicas brought into the netlist were enough to lose the
steppings' path at the cold crossings. A shunt of 100 TOhm in place of 1 POhm let
ss_high_cold converge but sent ss_cold to a false state (HD2 of -26.7 dBc) and failed
ss_bcs_cold, so it was dropped.

Fix: nodesets at the idle state (OUT at 1.5 V, the servo's hold at 0 V, and the
reference's three nodes). The bench then runs at the four corners and the five crossings,
with the corners' figures within 0.002 dB of those before.

## Nulling bench crashed with nodesets on the reference

Nodesets on the reference's three nodes took the loop and THD benches off ngspice's
transient fallback at ss_cold, where the redrawn core's dummies had sent them. The same
lines in the nulling bench made ngspice 45 end with a segmentation fault (exit -11) at
every corner, in the transfer-function run that reads Rz.

Cause: not traced inside ngspice; the run stops right after the DC sweep of the levels,
where the first `tf` starts.

Fix: the nulling bench keeps no nodesets. At ss_cold one of its operating points still
converges through the transient fallback, which sign-off notes, and its figures equal
those of the run with the fallback before (rz_gm2_min 1.795 worst, at ss_hot).
