* psrr: supply rejection at 10 kHz, referred to the input
.include ../netlist/seine_drive.spice

vsup vdd 0 dc {vdd} ac 1

* mid-scale input through 1 kOhm
vsrc src 0 dc 0.75 ac 0
rsrc src inp 1k

* code 16
xdut vdd 0 inp out vdd 0 0 0 0 seine_drive

* rated load
rload out mid 10k
cload out mid 20p
vmid mid 0 1.5

.option method=gear reltol=1e-4
.control
* supply to output, then input to output for the referral
ac lin 1 10k 10k
let supply_gain = mag(v(out))
alter vsup acmag=0
alter vsrc acmag=1
ac lin 1 10k 10k
let signal_gain = mag(v(out))
let psrr_db = db(signal_gain / ac1.supply_gain)
let supply_to_out_db = db(ac1.supply_gain)
print psrr_db supply_to_out_db
.endc
.end
