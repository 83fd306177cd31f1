* loop: open-loop gain and phase margin of the gain-of-2 loop at one output level

vsup vdd 0 {vdd}

* input at half the wanted output, through 1 kOhm
vsrc src 0 dc {vout/2} ac 0
rsrc src inp 1k

* the top's blocks, wired as in seine_drive with the loop opened at FB
xbias    vdd 0 ib_input ib_core_p ib_core_n ib_trim seine_bias
xinput   vdd 0 ib_input inp inn fold_a fold_b seine_input
xcore    vdd 0 fold_a fold_b out ib_core_p ib_core_n seine_core
xtrim    vdd 0 vdd 0 0 0 0 ib_trim fold_a fold_b seine_trim
xdivider out fb 0 seine_divider

* Tian probe, voltage and current injection at the same break
vprobe fb inn dc 0 ac 1
iprobe 0 inn dc 0 ac 0

* rated load
rload out mid 10k
cload out mid 20p
vmid mid 0 1.5

.option method=gear reltol=1e-4
.control
* open-loop gain from the error voltage, at 1 Hz
alter vprobe acmag=0
alter vsrc acmag=1
ac lin 1 1 1
let open_loop_db = db(v(out) / (v(inp) - v(inn)))

* voltage injection
alter vsrc acmag=0
alter vprobe acmag=1
ac dec 40 1 1g
* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 1g

* return ratios combined after Middlebrook
let return_v = -ac2.v(fb) / ac2.v(inn)
let return_i = -ac3.i(vprobe) / (1 + ac3.i(vprobe))
let loop_gain = (return_v * return_i - 1) / (return_v + return_i + 2)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac crossover_hz when loop_db=0 fall=1
meas ac phase_at_crossover find loop_phase at=crossover_hz
let phase_margin_deg = 180 + phase_at_crossover
let loop_dc_db = loop_db[0]
let dc_gain_db = ac1.open_loop_db

* loop gain at the second and third harmonic of 100 kHz, which divides the stage's harmonics
meas ac loop_200k_db find loop_db at=200e3
meas ac loop_300k_db find loop_db at=300e3
print dc_gain_db phase_margin_deg loop_dc_db loop_200k_db loop_300k_db
wrdata loop_gain.dat loop_db loop_phase
.endc
.end
