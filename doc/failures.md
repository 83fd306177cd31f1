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

## Nulling bench read Rz by a transfer-function run

The entry above left the nulling bench without nodesets, because `tf` crashed with them,
and `tf` is also wrong after an operating point that ngspice reaches by its transient
fallback or by `optran` (Design review, R40).

Fix: Rz is read by a 1 Hz AC run, with a 1 A current source from gp into m and every other
AC source at zero. At 1 Hz Cc is 1e11 Ohm across Rz, so v(m) - v(gp) is Rz in ohms. The
reading equals the old `tf` figure (375.11 Ohm at ss_cold), and the bench now carries the
reference nodesets. Its known-answer test reads a 400 Ohm resistor between m and gp of an
ideal stand-in within 1 %.

## Heavy capacitive load left 40.8 degrees

With 100 pF beside the rated load the loop's margin was 40.8 to 50.4 degrees on the drawn
core, because the output pole, gm2 over the whole load, sat near the 6.8 MHz crossover.

Cause: the load's capacitance sat inside the Miller loop and inside the feedback path.

Fix: xriso, an rppd of w=12u l=8u (about 180 Ohm, wide enough for 10 mA), between the
output pair's drains (DRIVE) and OUT, with Cc returned to DRIVE. The divider block gained
Cf from DRIVE to FB and Cg from FB to VSS, each a cap_cmim of 51.6 um square (4 pF), so above
about 2 MHz the loop takes its feedback from DRIVE. A first build of this network on the side
branch below found that the isolation resistor alone lowers the margin. On the extracted
core the loop bench now gives 64.0 to 71.8 degrees with 100 pF (worst at ss_hot, 2.5 V out)
and 76.9 degrees or more with the rated load. Settling of a 1 V step rose from 189 to 381 ns
at ss_cold, because the feedback hands over from DRIVE to OUT through the divider and 8 pF.
These figures are from the clean-clone CI run of commit 16be39f.

## The model's forward deck shorted DRIVE to its error source

Once the core had its DRIVE port, the model bench at tt read forward-path harmonics of
-147 dBc and a THD agreement of 90 dB.

Cause: the forward deck names its error source's node `drive`, and the core's new port was
wired to a net of the same name, so the output pair's drains sat on the error source.

Fix: the error source's node is `error`. The model then agreed with the transistors within
0.13 dB at tt on the schematic.

## Loop, THD and start-up benches fell back to a transient operating point at ss_cold

With the isolation resistor in the extracted core, every operating point of the loop bench
at ss_cold failed gmin and source stepping and went through ngspice's transient fallback,
and one of them (100 pF, 2.5 V out) failed that too. The THD bench and both start-up ramps
took the fallback at ss_cold as well.

Cause: the loop now runs through two rppd resistors in series with the output, and from the
reference nodesets alone Newton does not find the loop's level at ss_cold. The steppings
start with a singular matrix at the divider's inner nodes.

Fix: nodesets on OUT, DRIVE, FB and INN at their levels, beside the reference's. Plain gmin
stepping then converges at every corner.

## The model's trim and transfer decks needed help with their operating points

The model bench's nominal trim deck failed gmin stepping at ff_hot with the isolation
resistor in (source stepping then converged, but the deck counts a failed stepping as a
failure), and the transfer deck's two AC runs took the transient fallback at tt and ss_cold.

Cause: the trim deck started from nothing. In the transfer deck the AC runs came after the
servo was frozen, and a frozen servo leaves OUT with about 3 V per nA of residue at ss_cold,
which the steppings do not find.

Fix: the nominal trim deck starts from idle nodesets and a 1 POhm shunt (with nodesets alone
its code 15 still fell back at ss_cold). The transfer deck turns the servo back on before its
AC runs, where its 1 F filter holds it open, so their operating point is the first one. No
deck of the model bench then takes the transient fallback at any corner.

## The code-change stress bench stopped on a singular matrix at ff_hot

With the isolation network in, the first `make blocks` failed the code-change stress bench
at ff_hot. Its operating point passed a singular-matrix warning at the divider's first node
on the way through gmin stepping, and the block runner counts that warning as a failure.

Fix: idle nodesets (OUT, DRIVE and FB at their levels, and the reference's three nodes), so
the operating point needs no stepping. All 26 block runs then passed.

## The two releases of the restart bench parted at ss_hot

With the isolation network in, the restart bench's later release at ss_hot took 2.98 us
against 2.69 us for the first, where they had agreed within 10 ns before.

Cause: at ss_hot the held state's operating point comes from ngspice's transient fallback,
with OUT 90 mV below its target, and it has not settled by the first release at 1 us.

Fix: the row takes the slower of the two releases, with a test of each order in
`tests/test_restart.py`. The worst is still 3.72 us, at ss_cold.

## TRIM4's pull-up saw 3.35 V from gate to drain in a supply ramp

The first run of `make crossings` with the open-pin pulls failed the supply-ramp stress
bench at the slow, cold crossing at 3.6 V: xmpu4, TRIM4's pull-up, had 3.35 V between its
gate and drain at the end of the 2 us ramp, with the pin held low.

Cause: xmpu4's gate is the DAC's reference gate, which sits near VDD until IB_TRIM comes
up, and its drain was the pin itself. The four corners did not show it (3.08 V at ff_hot).

Fix: a cascode, xmpc4 (PMOS, w=2u l=0.5u, gate on vlo), between xmpu4 and TRIM4. It holds
xmpu4's drain above vlo, so the largest gate-to-drain voltage of that ramp falls to 3.24 V,
on the reference copy xmrc, and the open-pin bench still reads code 16 within 0.001 mV at
every corner.

## Protections at the pins built on a side branch

The entries below, up to the supply monitor's, were met while building the output current
limit and the supply monitor, together with a first isolation network. That work was drawn
and simulated on a side branch that was not kept, so its commits cannot be read. This is
why its circuits are described here in words and with the sizes that were recorded. The
current limit and the supply monitor are not in this release, and the rows they serve stay
on `signoff/pending`. The isolation network was built again on main (the entry above).

The current limit, as last built on that branch, worked the same way on both output gates.
A sense finger in the output row (xmcs on the PMOS side, about 1:550 of the output device,
and xmds on the NMOS side, about 1:900) was compared with a reference current. While the
sense current was the larger, a pull device took the summing stage's current away from the
gate, xmcu pulling gp towards VDD and xmdu pulling gn towards VSS. A Miller capacitor of
about 0.1 pF around each pull device (xcmp from limit_p to gp, xcmn from limit_n to gn)
gave its limiting loop a dominant pole. A timer switched off most of the reference after
about 0.8 us of limiting, so the held current folded back. The sense fingers were 1.4 um
wide (the first were 0.3 um), xmcs was 1 um long and the NMOS reference device xmdr was
12 um long. In the last run on that branch a release on the extracted core moved OUT
15.8 mV past its target.

## A follower clamp on gp could not fold back

The first current limit clamped each gate with a follower whose gate came from a small
replica diode stack. It held a 1 Ohm short at 3.9 to 7.8 mA, but a release from a short to
VSS overshot a 0.5 V target by up to 484 mV.

Cause: the NMOS follower on gp needs its gate about 1.1 V above its source, with its body
on VSS, so the highest level it can hold gp at is VDD - 1.17 V, which is a 3 to 4 mA
limit. A fold-back to near the quiescent level would have needed a gate above VDD.

Fix: each side compares a sense finger's current (xmcs, xmds) with a reference current and
pulls its gate towards the rail it came from (xmcu, xmdu) while the sense current is
larger. A timer switches off most of the reference after about 0.8 us of limiting.

## The limiting loop rang while folded

Folded back, the PMOS limit swung between 0.17 and 2.2 mA at ff_hot.

Cause: the loop from gp through the sense mirror to limit_p and back through xmcu has two
high-impedance nodes and no dominant pole.

Fix: about 0.1 pF from limit_p to gp (xcmp), and the same from limit_n to gn (xcmn), as
Miller capacitors around the pull devices.

## The fold-back latched with OUT at 0.66 V

At tt with a 0.5 V target the buffer settled at 0.66 V from power-up, with the NMOS side
folded back.

Cause: the NMOS sense finger was 0.3 um wide and read up to 2.4 times its width ratio
(narrow-width effect), and it sees a saturated drain while xmno at 0.5 V out does not. Its
folded limit was then below what the NMOS must sink at 0.5 V out against the load and the
PMOS side's idle current, so the folded state held itself.

Fix: the sense fingers are 1.4 um wide (they also need that width for their bands in the
layout), and the folded levels were set at about 0.7 mA on the PMOS side and 0.8 mA on the
NMOS side at tt. The short bench now prints OUT against 2 INP before the short and after the
release, so a latched state cannot pass as a good release.

## Wider sense fingers raised the release pulse to 186 mV

Drawn at 1.4 um, the sense fingers read more current per output current than the 0.3 um
ones, and the folded limits rose to 1.0 to 1.7 mA. The release moved OUT by up to 186 mV
past its target.

Cause: the release pulse grows fast with the held current, because the loop needs about
50 ns to take the gate back from the folded level.

Fix: xmcs 1 um long and xmdr 12 um long, so the held current is 0.55 to 1.1 mA and the
largest move past the target is 30 mV (short bench on the schematic core).

## The buffer's operating point failed with the current limit in the core

With the current limit in the core, the buffer's operating point failed Newton at many
corners.

Cause: in part, nodes left floating between an off switch and a current source, in the
fold-back timer and in the switch of its reference. Nothing sets their level while the
switch is off.

Fix: each switch was moved next to the node it drives, and the closed-loop benches then
converged. The open-loop stage decks of the model bench still landed in a wrong state at
ss_cold, so the model's THD agreement could not be measured there and the limit was not
taken into the buffer. Its rows short_current and short_release stay on `signoff/pending`.

## The open-loop DC operating point stopped converging with the supply monitor

The first supply monitor had four parts. A divider of long PMOS diodes gave VDD/2, a
comparator compared it with a copy of the reference, a reference check fed another copy of
the reference into an rppd that drives an NMOS, and a strong PMOS hold on gp had no bound
on its current. The exact sizes of its devices were not recorded.

On the schematic core on its own the monitor met its rows: OUT moved at most 19.2 mV above
its target after the dips and recovered within 2.05 us. Merged with the current limit and
the isolation resistor, the whole buffer's operating point failed Newton, gmin stepping and
source stepping at every corner, and ngspice's transient fallback then left the reference
in its zero-current state (startup), the hold on (nulling, with its 1 F short at the pair
side) or no solution at all (THD, trim and 14 of 30 offset samples). Replacing any one of
the kit's rppd resistors with an ideal resistor, or changing the hold device's size, made
the operating point converge at some corners and not at others, and Newton ended on NaN at
every node. Nodesets at the solution, rshunt, pivot tolerances and KLU did not make it
converge at every corner. A power-up operating point (`optran` with a 2 us supply ramp)
gave the right state, but a DC sweep after it returned zeros, which the nulling bench and
the model's transfer deck need.

Cause: not proven at the time. The likely cause, traced afterwards (Design review, R38), is
the hold. It is on at zero bias and drives gp, the loop's highest-impedance node, through a
device with no bound on its current, so gmin and source stepping flip it in one iteration
and Newton ends on NaN.

Fix: none yet. The supply monitor is not in the buffer, and its rows supply_dip and
supply_recovery stay on `signoff/pending`. Its next build bounds the hold's current.

## A 250 nA pull-up on TRIM4 lost to the keeper

A pull-up of w=2u l=6u (250 nA) left an open TRIM4 at 2.28 V at ss_cold, read as low, so
the open code was 0, both from power-up and after the pin was let go.

Cause: the pin keeper xmkeep4 holds a low t4, and the pull current flows through xmpin4
into it.

Fix: xmpu4 w=2u l=2u, 0.83 uA at ss_cold and 1.1 uA at tt. At l=4u (385 nA) it still works,
so the margin is better than two.

## A dead output read as a good open-pin offset

At 0.75 V in, an output that does not drive sits at 1.5 V on the load, which reads as 0 mV
offset in every open-pin case and passes the row.

Fix: the open-pin bench prints its figures only when code 16 lies a trim step (0.35 to
1.4 mV) above code 15.

## The level-shift delay was measured on pumped edges

The first open-pin deck timed the pin's level shift on the 20th edge of a 1 MHz toggle. At
ss_cold bit 4 stops following after the first edge, because the toggle pumps vlo, so the
measurement found nothing and voided the run.

Fix: the delay is timed on the single code changes at 60 and 80 us, and the toggle's code
error is printed as a figure of its own.
