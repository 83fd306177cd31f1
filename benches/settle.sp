* settle: 1 V output steps between 1 and 2 V, rising and falling
.include ../netlist/seine_drive.spice

vsup vdd 0 {vdd}

* 0.5 to 1.0 V input steps with 5 ns edges, through 1 kOhm
vsrc src 0 pwl(0 0.5 5u 0.5 5.005u 1.0 10u 1.0 10.005u 0.5 15u 0.5)
rsrc src inp 1k

* code 16
xdut vdd 0 inp out vdd 0 0 0 0 seine_drive

* rated load
rload out mid 10k
cload out mid 20p
vmid mid 0 1.5

.option method=gear reltol=1e-4
.control
save v(out)
tran 1n 15u 0 2n
wrdata settle.dat v(out)
.endc
.end
