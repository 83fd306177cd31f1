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
     - The ``nulling`` bench reads only the two output gates, the Rz-Cc node and OUT.
       Rz Cc comes from the branch voltages, and the output-stage gm relative to Cc from
       a fit of KCL at OUT, so no device or instance name is used.
     - ``nulling`` bench, ``tests/test_post.py``, planted fault ``short_nulling_resistor``;
       the extracted run waits for the drawing (pending ``seine_core_layout``)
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
     - planted fault ``short_nulling_resistor`` (fails ``rz_above_inverse_gm2``); pending
       ``fault_circuit_model`` and ``fault_layout``
   * - S1
     - Offset and THD error are signed, and their rows have only a max. A sample that the
       trim leaves at -2 mV prints -2 and passes a 0.6 mV max. A model at -80 dB against
       transistors at -62 dB prints -18 dB and passes a 3 dB max.
     - serious
     - ``offset_trimmed_mv`` is printed as a magnitude and ``offset_untrimmed_mv`` keeps
       its sign for the sigma. ``thd_error_db`` will be the magnitude of model minus
       transistors when the model is built.
     - ``tests/test_post.py`` (a -2 mV residual prints 2); pending
       ``seine_drive:spec:model_thd_agreement``
