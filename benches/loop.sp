* loop: open-loop gain and phase margin of the gain-of-2 loop at one output level

* capacitance beside the rated load, zero in sign-off, swept by the load-margin record
.param cextra=0

vsup vdd 0 {vdd}

* input at half the wanted output, through 1 kOhm, at AC ground
vsrc src 0 dc {vout/2} ac 0
rsrc src inp 1k

* the top's blocks, wired as in seine_drive with the loop opened at FB
xbias    vdd 0 ib_input ib_core_p ib_core_n ib_trim seine_bias
xinput   vdd 0 ib_input inp inn fold_a fold_b seine_input
xcore    vdd 0 fold_a fold_b out drive ib_core_p ib_core_n seine_core
xtrim    vdd 0 vdd 0 0 0 0 ib_trim fold_a fold_b seine_trim
xdivider out fb 0 drive seine_divider

* Tian probe, voltage and current injection at the same break
vprobe fb inn dc 0 ac 1
iprobe 0 inn dc 0 ac 0

* rated load
rload out mid 10k
cload out mid {20p + cextra}
vmid mid 0 1.5

* The nodesets keep the operating point off the reference's zero-current solution, which
* gmin and source stepping reach at ss_cold with the drawn core's dummies in the netlist, and
* start the loop at its level, without which every stepping fails at ss_cold once the
* isolation resistor is in.
.nodeset v(xbias.ref_res)=0.2 v(xbias.ref_gate_n)=1.0 v(xbias.ref_gate_p)={vdd-1.2}
.nodeset v(out)={vout} v(drive)={vout} v(fb)={vout/2} v(inn)={vout/2}

.option method=gear reltol=1e-4
.control
* voltage injection
ac dec 40 1 1g
* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 1g

* A_d from the voltage injection at 1 Hz. With INP at AC ground this reads A_d - A_cm/2, while
* the closed loop's OUT / (INP - INN) reads (2 A_d + A_cm) / (2 - A_cm). log10 of the real
* part voids the run if the amplifier inverts the wrong way.
let open_loop = -ac1.v(out) / ac1.v(inn)
let dc_gain_db = 20 * log10(real(open_loop[0]))

* return ratios combined after Middlebrook
let return_v = -ac1.v(fb) / ac1.v(inn)
let return_i = -ac2.i(vprobe) / (1 + ac2.i(vprobe))
let loop_gain = (return_v * return_i - 1) / (return_v + return_i + 2)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac crossover_hz when loop_db=0 fall=1
meas ac phase_at_crossover find loop_phase at=crossover_hz
let phase_margin_deg = 180 + phase_at_crossover
let loop_dc_db = loop_db[0]

* loop gain at the second and third harmonic of 100 kHz, which divides the stage's harmonics
meas ac loop_200k_db find loop_db at=200e3
meas ac loop_300k_db find loop_db at=300e3
print dc_gain_db phase_margin_deg loop_dc_db loop_200k_db loop_300k_db
wrdata loop_gain.dat loop_db loop_phase
.endc
.end
