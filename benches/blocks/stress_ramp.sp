* stress_ramp: terminal voltages of every device through a 2 us supply ramp from 0 V, trim pins low
.include ../../netlist/seine_bias.spice
.include ../../netlist/seine_input.spice
.include ../../netlist/seine_core.spice
.include ../../netlist/seine_trim.spice
.include ../../netlist/seine_divider.spice
.include ../../netlist/seine_drive.spice
.include stress_saves.spice
* post: python3 -m seine_drive.stress stress_ramp.raw

vsup vdd 0 pwl(0 0 2u {vdd})
vsrc src 0 0.75
rsrc src inp 1k
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xdut vdd 0 inp out t4 t3 t2 t1 t0 seine_drive
rload out mid 10k
cload out mid 20p
vmid mid 0 1.5

.option method=gear reltol=1e-4
.control
set filetype=ascii
tran 10n 22u 0 10n uic
write stress_ramp.raw
.endc
.end
