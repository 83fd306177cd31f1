* thd: distortion at 100 kHz and 2 Vpp output, with the simulation's own floor beside it
.include ../netlist/seine_drive.spice

vsup vdd 0 {vdd}

* 1 Vpp around 0.75 V through 1 kOhm
vsrc src 0 dc 0.75 sin(0.75 0.5 100k 0 0 0)
rsrc src inp 1k

* code 16
xdut vdd 0 inp out vdd 0 0 0 0 seine_drive

* rated load
rload out mid 10k
cload out mid 20p
vmid mid 0 1.5

* The nodesets keep the operating point off the reference's zero-current solution, which
* gmin and source stepping reach at ss_cold with the drawn core's dummies in the netlist, and
* start the loop at its level, which they miss at ss_cold once the isolation resistor is in.
.nodeset v(xdut.xbias.ref_res)=0.2 v(xdut.xbias.ref_gate_n)=1.0 v(xdut.xbias.ref_gate_p)={vdd-1.2}
.nodeset v(out)=1.5 v(xdut.drive)=1.5 v(xdut.fb)=0.75

.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
save v(out)
tran 2n 60u 0 5n
wrdata thd.dat v(out)

* Same run at half the step and a tenth of the tolerance. The harmonics of the
* difference between the two are the simulation's own floor.
option reltol=1e-6
tran 1n 60u 0 2.5n
wrdata thd_fine.dat v(out)
.endc
.end
