* function: whole buffer from power-up, input swept 0.25 to 1.25 V at 10 kHz
.include ../netlist/seine_drive.spice

* supply ramps up from 0 V in 2 us
vsup vdd 0 pwl(0 0 2u {vdd})

* input triangle through 1 kOhm, 20 us after power-up
vsrc src 0 pwl(0 0.25 20u 0.25 70u 1.25 120u 0.25)
rsrc src inp 1k

* code 16
xdut vdd 0 inp out vdd 0 0 0 0 seine_drive

* rated load
rload out mid 10k
cload out mid 20p
vmid mid 0 1.5

.option method=gear reltol=1e-4
.control
tran 10n 120u 0 10n uic

* gain between two points of the rising ramp, which lag equally
meas tran in_lo find v(inp) at=25u
meas tran in_hi find v(inp) at=65u
meas tran out_lo find v(out) at=25u
meas tran out_hi find v(out) at=65u
let gain = (out_hi - out_lo) / (in_hi - in_lo)

* largest error over the whole sweep
let error = abs(v(out) - 2 * v(inp))
meas tran error_max max error from=20u to=120u
let error_mv = error_max * 1000
print gain error_mv
.endc
.end
