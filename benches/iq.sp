* iq: quiescent supply current at 1.5 V output, divider included
.include ../netlist/seine_drive.spice

* supply ramps up in 2 us
vsup vdd 0 pwl(0 0 2u {vdd})

* mid-scale input through 1 kOhm
vsrc src 0 0.75
rsrc src inp 1k

* code 16
xdut vdd 0 inp out vdd 0 0 0 0 seine_drive

* rated load, which carries no current at mid-scale
rload out mid 10k
cload out mid 20p
vmid mid 0 1.5

.option method=gear reltol=1e-4
.control
save i(vsup) v(out)
tran 10n 40u 0 20n uic
meas tran supply avg i(vsup) from=30u to=40u
meas tran out_level avg v(out) from=30u to=40u
let iq_ma = -supply * 1000
print iq_ma out_level
.endc
.end
