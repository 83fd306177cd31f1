Design review
=============

The plan was reviewed against the specification before the first circuit was drawn.
Each finding below was worked as a concrete case through the plan, and the plan was
fixed where the case held. No limit was eased. The last column names the bench, test
or run that covers the finding today; where that part is not built yet, the item is on
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Dividing -40 dBc stage harmonics by the loop gain at 100 kHz instead of at 200 and
       300 kHz predicts about -61 dB at tt and -59.4 dB at ss_cold. Counting the stage's
       local feedback instead puts THD near -94 dB, where a reltol 1e-4 transient reports
       its own integration error.
     - serious
     - Each harmonic is budgeted with 1 + T(k f). The output stage alone, driven at its
       gate with Cc and the rated load, must reach -44 dBc HD2 and HD3 at ss_cold. The THD
       bench prints a floor from a second run at half the step and a tenth of the
       tolerance, which must sit 20 dB or more below the figure.
     - ``benches/blocks/output_stage.sp`` (``make blocks``), ``thd`` bench
       (``thd_floor_db``, ``thd_margin_db``), ``tests/test_post.py``
   * - R2
     - A nulling bench that reads the Rz instance and the output devices' gm fails once
       the core is extracted, because devices are renumbered.
     - serious
     - The ``nulling`` bench reads only labelled nets: Rz between m and gp from a DC
       transfer-function run, and gm2 from the current into an AC short at OUT per volt
       at gp (R19), so no device or instance name is used.
     - ``nulling`` bench on the extracted core, ``tests/test_nulling_bench.py``, planted
       layout fault ``dropped_rz_digit``
   * - R3
     - A search that reads only the sign stops on either side of zero. With a 0.66 mV step
       about 10 % of samples end above 0.6 mV and a 30-sample run fails 95 % of the time.
     - serious
     - After the binary search the procedure measures both codes that bracket zero and
       keeps the smaller.
     - ``tests/test_trim.py`` (0.9-step crossing, 0.62 mV residual, non-monotonic 15 to
       16 step, offset outside the span), ``offset`` bench, planted fault
       ``wrong_bracket`` (keeps the larger bracket, fails ``offset_trimmed``)
   * - R4
     - Overdrive follows 1/(mu R) and is 2.7 times larger at ss_hot than at ss_cold, so an
       output PMOS sized at ss_cold goes into triode at 2.5 V out on 3.0 V.
     - serious
     - The output pair is sized for 0.15 V or less at tt at 0.5 V and 2.5 V with the load.
       The sinks, tail and cascodes take their gates from replicas.
     - ``benches/blocks/overdrive.sp``, README; ``loop`` and ``thd`` at ss_hot
   * - R5
     - At ss_hot the crossover is 4.9 MHz, the output pole about 22 MHz and the mirror
       doublet about 8 degrees, so the margin is about 64 degrees and not 69.
     - moderate
     - Phase budget redone at the worst corner with no zero credit. The mirror pole is
       kept five times above the crossover.
     - ``loop`` bench at every corner and output level
   * - R6
     - 31 steps of 0.663 mV span 20.56 mV, 2.8 % over the specification's plus and minus
       10 mV, and code 16 sits half a step off zero.
     - moderate
     - One fixed unit on FOLD_B makes code 16 the zero, and the step is aimed at 0.70 mV.
     - ``trim`` bench (``trim_range_mv``, ``trim_lsb_mv``, ``step_15_16_mv``)
   * - R7
     - The current budget gave the reference 25 uA while its outputs alone take 32 uA,
       left out the core replicas, and used 140 uA as the peak output current.
     - moderate
     - Budget rebuilt at about 0.52 mA.
     - ``iq`` bench
   * - R8
     - TRIM pins and DAC switches that swing to VDD see 3.6 V gate-source at ff_hot,
       above the 3.3 V rating, and sign-off does not check device voltages.
     - moderate
     - The switch gates swing between VDD and a local rail below it, and series devices
       at the pins keep the whole supply off every gate.
     - ``benches/blocks/trim_dac.sp`` (``vgs_max`` at ff_hot), ``benches/blocks/stress.sp``
       with ``seine_drive.stress`` (every device, static points), ``tests/test_stress.py``
   * - R9
     - On the 200 us ramp the output settles before the ramp ends and the figure reads
       about -25 us. Taking the last sample as the final value lets a dead reference pass.
     - moderate
     - The ``startup`` bench prints max(0, settling time less the ramp end) against
       2 INP, with INP at 1.0 V so that the load cannot hold a dead output on target, and
       prints no figure unless the reference reaches 80 % of its nominal level at that
       corner.
     - ``startup`` bench, ``tests/test_measure.py``, ``tests/test_post.py``
   * - R10
     - The fault that moves a model figure reruns the model with its transistor THD at
       four corners, and the layout fault reruns DRC, LVS and extraction, about 11 CPU
       minutes against the 6 booked.
     - moderate
     - CI booked at 11 minutes for faults. The second circuit fault is aimed at the short
       ``nulling`` bench.
     - planted faults ``dropped_rz_digit`` (layout, fails ``rz_above_inverse_gm2``),
       ``swapped_divider_digits`` (fails ``function_typical``) and
       ``doubled_trim_reference`` (moves the model's trim step and yield, fails
       ``trim_step``)
   * - S1
     - Offset and THD error are signed, and their rows have only a max. A sample that the
       trim leaves at -2 mV prints -2 and passes a 0.6 mV max. A model at -80 dB against
       transistors at -62 dB prints -18 dB and passes a 3 dB max.
     - serious
     - ``offset_trimmed_mv`` is printed as a magnitude and ``offset_untrimmed_mv`` keeps
       its sign for the sigma. ``thd_error_db`` is the magnitude of model minus
       transistors.
     - ``tests/test_post.py`` (a -2 mV residual prints 2), ``tests/test_model.py`` (a
       model at -80 dB against transistors at -62 dB reads 18)

Findings R11 to R17 concern the first cut as built, run at the corners and the
crossings, and the plan for the drawing and the model.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R11
     - With the supply up and the reference held in its zero-current state, ``kick``
       rose only through leakage. At ss_cold a 4 s run never started.
     - serious
     - A DC pull-up on ``kick`` (xmpu1, a long diode, and xmpu2 with its gate on VSS)
       that xmsd overpowers once the core runs.
     - ``restart`` bench and row of the project's configuration (reference and ``kick``
       held until 1 us), ``startup`` bench
   * - R12
     - The trim rail's reservoir capacitor to VDD dragged vlo up a 2 us ramp, so at
       ff_hot the pin devices saw 3.43 V for about 1 us.
     - serious
     - The capacitor returns to VSS, and the diode stack alone sets VDD - vlo.
     - ``benches/blocks/stress_ramp.sp`` and ``stress_code.sp`` with
       ``seine_drive.stress`` (``make blocks``), ``tests/test_stress.py``
   * - R13
     - The trim step follows the reference over temperature while the offset it cancels
       does not. A sample trimmed to +0.33 mV at 27 C reads +1.22 mV at 105 C.
     - moderate
     - None this round, because the specification holds the trimmed offset at 27 C
       only. The 30 samples are read again at -40 and 105 C at their production codes and
       the figures are given in the README. A unit current that follows gm1 over
       temperature is later work, so the finding stays open.
     - ``offset`` bench (``offset_trimmed_cold_mv``, ``offset_trimmed_hot_mv``),
       ``make offset-drift``
   * - R14
     - The block runner read errors from stdout only, the stress check always returned 0,
       and the THD floor margin had no row.
     - moderate
     - The runner fails on errors in either stream, failed measures and missing vectors,
       the stress check fails above the rating and on a missing record, and the floor
       margin is the row ``thd_floor_margin`` (20 dB or more).
     - ``tests/test_spice_corner.py``, ``tests/test_stress.py``, ``thd_floor_margin`` row
   * - R15
     - A polynomial fitted to the stage's DC transfer leaves out the Miller loop that Cc
       closes, so the model would land 30 dB above the transistors.
     - serious
     - The model takes the stage's harmonics with Cc in place, and its stage term is held
       to the block bench within 1 dB.
     - ``model`` bench (``stage_estimator_error_db``, row ``model_stage_estimator`` at
       1 dB, and ``model_thd_agreement``), ``tests/test_model.py`` (pure cubic with a
       known HD3)
   * - R16
     - Once the core has its layout key, a fault patched into its netlist reaches no
       simulation, and an rppd's length is compared by LVS.
     - serious
     - The dropped-digit Rz is a patch to the layout script that redraws the core. The
       circuit fault sits in the divider, which stays schematic.
     - planted faults ``dropped_rz_digit`` (fails ``rz_above_inverse_gm2`` on the
       extraction, and LVS of ``seine_core``) and ``swapped_divider_digits``
   * - R17
     - The stage harmonics divided by 1 + T(k f) predict THD 5 dB above the transistors
       at ss_cold.
     - moderate
     - The loop bench prints |T| at 200 and 300 kHz at every corner. On the present
       circuit, the stage driven at FOLD_B and divided by 1 + T(k f) misses the transistors
       by 1.0 to 3.5 dB. Driving FOLD_B alone leaves out the mirror path (2.3 dB of HD2 at
       ss_cold), and the input pair's 0.5 V common-mode swing adds 3.3 dB of HD2 at
       ff_hot. The model's closed loop therefore takes the stage driven through the input
       pair with the loop's common mode, which comes within 0.5 dB of the transistors at
       every corner; the FOLD_B drive serves only as the stage term.
     - ``loop`` bench (``loop_200k_db``, ``loop_300k_db``), ``model`` bench
       (``thd_from_block_db`` beside ``thd_model_db``), row ``model_thd_agreement``

Findings R18 to R26 concern the drawn core, its extraction and the way each figure is
made, read from the GDS, the extraction and the sign-off report.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R18
     - The loop bench read OUT / (INP - INN) with the loop closed, which is
       (2 A_d + A_cm) / (2 - A_cm): 121.1 dB at ss_cold and 0.5 V out where A_d is
       106.1 dB.
     - serious
     - ``dc_gain_db`` is -v(OUT) / v(INN) at 1 Hz from the voltage injection with INP at
       AC ground, which reads A_d - A_cm / 2, and its real part, so an amplifier of the
       wrong sign voids the run.
     - ``tests/test_loop_bench.py``: the bench's own deck around an ideal amplifier with
       A_d = 1e5 and A_cm = 1.5 reads 100.0 dB (the old ratio 112.0 dB), and a two-pole
       loop with a 60 degree margin computed by hand reads it within 0.5 degrees
   * - R19
     - Rz gm2 came from a least-squares split of gmp and gmn with condition numbers of
       1e4 to 3e6, 39 % low to 47 % high against the devices.
     - serious
     - No fit. OUT is held at each of 21 levels (0.5 to 2.5 V in 0.1 V steps) by a 1 F
       short, gm2 is the real part of the short's current per volt at gp at 1 kHz, and
       Rz is the DC resistance between m and gp of the extraction, from ngspice's
       transfer-function analysis, so a wrongly drawn Rz moves the row.
     - ``nulling`` bench, ``tests/test_nulling_bench.py`` (an ideal transconductor and
       resistor read right within 1 %), planted layout fault ``dropped_rz_digit``
   * - R20
     - The stage agreement row compared the model's stage term with an FFT of the same
       transient, so it could show only the fit's own error.
     - moderate
     - The row is now ``model_stage_estimator`` and says that it checks the harmonic
       estimator. A stage term from frequency-independent runs was tried: the output
       pair's DC transfer against gp, divided by the Miller loop measured at 200 and
       300 kHz, falls 13 to 32 dB below the stage transient's HD2 at the four corners
       and meets its HD3 within 2 dB only at ss_hot. The stage's HD2 is therefore made at
       the gate side and not by the pair's transfer, so that route cannot stand as a stage
       model. The model bench prints it beside the transient (``pair_closed_hd2_dbc``,
       ``stage_above_pair_hd2_db``).
     - ``model`` bench, row ``model_stage_estimator``, ``tests/test_model.py``
   * - R21
     - About 90 README figures came from ``make schematic``, ``make blocks`` and ``make
       crossings``, which wrote only to ``build/``.
     - moderate
     - Each target writes its figures, the commit it ran on and every failure to
       ``doc/results/``, and a failed run is recorded and still fails the target. The
       README cites the record of each run.
     - ``doc/results/schematic.txt``, ``blocks.txt``, ``crossings.txt``,
       ``tests/test_records.py`` (a met row, a missed row and a broken run are all listed
       and the exit is not zero)
   * - R22
     - Dropping the division by 2 in the instrument's offset reading left every test
       passing, and no test fed it a failed operating point.
     - moderate
     - Tests with a fake ngspice library behind the real session class.
     - ``tests/test_instrument.py``: OUT = 1.5012 V at INP = 0.75 V reads +0.6 mV and
       1.4988 V reads -0.6 mV, a failed ``op`` and a missing or NaN vector raise
   * - R23
     - xmsp1 and xmsn1 were one-finger islands between the output halves, so their
       diffusion-length stress differed from the output fingers' by a factor of about 5,
       and the n-well edge lay 0.9 um from xmsp2.
     - serious
     - Each output row is one diffusion of 37 fingers with the replica on the centre
       finger between gate-tied dummies and two dummies at each end. The two dummies that
       join different nets stand in the netlist. The PMOS floating pair keeps 3 um or
       more from its well edge.
     - run C (DRC, LVS with the dummies, the stage row on the extraction), run A
   * - R24
     - No substrate tie in the PMOS half of the core: the nearest was 91 um from the xmpo
       well and 128 um from Rz.
     - serious
     - A closed p-tap ring around the xmpo well, p-tap strips in the channels between
       PMOS rows and a tie beside Rz. The rule script counts every part of each n-well,
       MOS channel and rppd body farther than 20 um from a tie (0 on the core, 70 on the
       earlier drawing).
     - ``make rules`` (in CI), ``tests/test_kit_rules.py`` (layouts built at run time with
       one violation, none, and shapes just inside and outside 20 um)
   * - R25
     - The core's box was 30,776 um2, with one 104 um row and 18 Metal5 spines.
     - moderate
     - Sinks in two facing rows, channels shared by neighbouring rows, seven spines, Cc
       beside the cascode rows: 116.2 x 145.3 um (16,893 um2). FOLD_A and FOLD_B, and sl
       and sr, run side by side between shields over equal lengths, 34.08 against
       33.93 fF and 26.71 against 25.82 fF extracted. The output rows' source band lies
       between the gate bar and the drain band.
     - the layout script's own print, the extraction of run C
   * - R26
     - Halving Cc raised PSRR but the margin with heavy loads fell, and no document gave
       it.
     - moderate
     - First recorded: with 100 pF beside the rated load the margin was 40.8 to 50.4
       degrees. Mended by the isolation network of R42 (xriso with Cf and Cg), which gives
       64.0 degrees at worst with 100 pF and holds 45 degrees up to 1.3 nF.
     - row ``load_margin`` (CI sign-off); ``make load-margin``, ``doc/results/load_margin.txt``

Findings R27 to R36 concern the plans of the low range and of the protections at the pins.
They were found on stand-in circuits and a trial clamp. Of them only R35 is built: a
pull-up of 0.83 to 1.69 uA on TRIM4, taken from the trim DAC's own reference, beats the pin
keeper, and pull-downs of 80 to 162 nA hold TRIM3 to TRIM0, so open pins read code 16
(``open_pins`` bench and row, ``tests/test_open_pins.py``). The others stay on
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 44 10 40

   * - Id
     - Failing case
     - Severity
     - Planned fix
   * - R27
     - Cutting only the stack current in the low range switches the class-AB stage off.
     - serious
     - Switch off 22 of the 30 output fingers on each side instead.
   * - R28
     - The low range loses its gain at the hot corners, and xmp6 already runs in triode at
       ff_hot in the normal range.
     - serious
     - Keep gp and gn at their levels by switching fingers, and budget every summing-stage
       device at ff_hot in both ranges.
   * - R29
     - The low range's current budget miscounted two items.
     - serious
     - Budget from measured block currents and show the margin on the extracted core.
   * - R30
     - A range change with the output held moves OUT by up to 100 mV.
     - serious
     - Make-before-break of the second Miller branch, a 2 us finger ramp, and a keeper on a
       replica of the normal-range gp.
   * - R31
     - The per-branch nulling rule lets a zero into the right half plane.
     - serious
     - Hold Rz1 parallel (Rz2 + Ron) times the smallest low-range gm2 on a 0.1 V grid.
   * - R32
     - A gate clamp alone leaves a full pulse when a short is released.
     - serious
     - A fold-back that brings each gate near its quiescent level after about 1 us.
   * - R33
     - The NMOS-side clamp holds 12 mA against a 10 mA row.
     - serious
     - Size the follower for the whole summing-stage current at ff_hot, in its own well.
   * - R34
     - A supply monitor that compares VDD with the reference has no reference on the return
       from 0 V, and a fixed 2.7 V threshold trips at 3.0 V at ss_hot.
     - serious
     - Hold by default, powered without the reference, with a windowed threshold.
   * - R35
     - A weak pull-up on TRIM4 loses to the pin keeper.
     - serious
     - Invert bit 4 inside the DAC, or pull TRIM4 up with about 1 uA.
   * - R36
     - The clamp's replica current breaks the low range's current row.
     - serious
     - Take the clamp level from the existing stack replicas or a replica near 1:1000.

Findings R37 to R47 concern the current limit, the supply monitor and the isolation network
as they were tried on a side branch that was not kept, and the low range that they must
serve (Design failures, "Protections at the pins built on a side branch"). R37, R40 and
R42 are covered today and R46 in part. The others are not built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R37
     - The protections were kept on a side branch that was lost, so their work went with
       it and the failure notes cited commits that no clone holds.
     - moderate
     - Each protection lands on main as soon as its rows are met. Failure notes describe
       each circuit in words and sizes and cite only commits that main holds.
     - ``tests/test_citations.py`` (every commit cited in the README, the datasheet and the
       failure notes is held, and a shallow clone fails), the rewritten notes in Design
       failures
   * - R38
     - The supply monitor's hold on gp is on at zero bias and has no bound on its current,
       so gmin and source stepping flip it and the whole buffer's operating point fails at
       every corner.
     - serious
     - Bound the hold's current.
     - not built: the supply monitor, with ``supply_dip`` and ``supply_recovery`` on
       ``signoff/pending``
   * - R39
     - The fold-back timer has no reset, so the operating point can find it folded.
     - serious
     - A device holds each timer node at its idle level, and the short bench prints that
       level.
     - not built: the current limit, on ``signoff/pending``
   * - R40
     - ``tf`` reads wrong resistances after a power-up operating point (``optran``).
     - serious
     - Resistances come from an AC run at low frequency.
     - ``nulling`` bench (Rz from a 1 Hz AC current pushed between m and gp),
       ``tests/test_nulling_bench.py``; no bench uses ``optran``
   * - R41
     - The reference check can hold the buffer at 3.0 V. A first cut read 0.62 V at
       ss_cold, below the NMOS threshold.
     - serious
     - Margin above that threshold at ss_cold and at the slow cold crossing, and start-up
       rows run with the monitor in place.
     - not built: the supply monitor
   * - R42
     - The isolation network was drawn only together with the current limit, so it waited
       for the limit.
     - moderate
     - The isolation network lands first, with a row of its own.
     - row ``load_margin`` in ``signoff/seine_drive.toml`` (45 degrees minimum with 100 pF
       beside the rated load at 0.5, 1.5 and 2.5 V out, every corner, 64.0 degrees at worst
       in the CI sign-off), row ``settling`` (381 ns at worst there)
   * - R43
     - A hold device of fixed size is too weak at the hot corners. It must sink 29.4 uA at
       ss_cold rising to 57.5 uA at ss_hot, and it gives 27 uA falling to 13 uA.
     - serious
     - A switched mirror of IB_CORE_N at about 1.5 times the sink current, with a weak
       device that holds while the reference is down.
     - not built: the supply monitor
   * - R44
     - The fold-back latches in the low range, and the sourcing figures the limit was set
       by were stale. With Cc at 1.5 pF the buffer must source 0.90 mA in the normal range
       and 0.46 mA in the low range.
     - serious
     - LOWPOWER scales the limit's reference by 30/8, and the short rows run in both
       ranges.
     - not built: the current limit and the low range
   * - R45
     - The low range's current row does not close. Its stand-in draws 257 uA against
       0.25 mA.
     - serious
     - The protections take 3 uA or less in the low range, and a further 15 to 20 uA is
       saved.
     - not built: the low range
   * - R46
     - ``short_current`` read at 10 us sees only the folded current.
     - serious
     - The row takes the largest current from 0.1 us after the short's edge to 10 us. The
       isolation resistor is 12 um wide to carry 10 mA.
     - in part: xriso is w=12u l=8u in the core's netlist; the ``short_current`` row is not
       built
   * - R47
     - The monitor may hold the buffer at 3.0 V at ss_hot, where its rising threshold is
       2.95 V with 25 mV of offset.
     - serious
     - A falling threshold of about 2.8 V at ss_hot, and the row ``monitor_release`` over
       30 mismatch samples.
     - not built: the supply monitor

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R48
     - The documents left the offset reading unnamed, and a margin near 50 degrees with
       1 nF hid a step that rings.
     - moderate
     - Datasheet and README name the reading and qualify the margin.
     - datasheet, "Offset and trim" and "Capacitive load"
