* stress_code: terminal voltages of every device while the trim code steps from 16 to 15 and back
.include ../../netlist/seine_bias.spice
.include ../../netlist/seine_input.spice
.include ../../netlist/seine_core.spice
.include ../../netlist/seine_trim.spice
.include ../../netlist/seine_divider.spice
.include ../../netlist/seine_drive.spice
.include stress_saves.spice
* post: python3 -m seine_drive.stress stress_code.raw

vsup vdd 0 {vdd}
vsrc src 0 0.75
rsrc src inp 1k

* code 16 to 15 at 1 us and back at 4 us, 1 ns edges through 200 Ohm
vp4 p4 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 4u 0 4.001u {vdd})
vp3 p3 0 pwl(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0)
vp2 p2 0 pwl(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0)
vp1 p1 0 pwl(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0)
vp0 p0 0 pwl(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0)
rp4 p4 t4 200
rp3 p3 t3 200
rp2 p2 t2 200
rp1 p1 t1 200
rp0 p0 t0 200

xdut vdd 0 inp out t4 t3 t2 t1 t0 seine_drive
rload out mid 10k
cload out mid 20p
vmid mid 0 1.5

* The nodesets start the operating point at the idle state. Without them gmin stepping
* passes a singular matrix at the divider at ff_hot, which the runner counts as a failure.
.nodeset v(out)=1.5 v(xdut.drive)=1.5 v(xdut.fb)=0.75
.nodeset v(xdut.xbias.ref_res)=0.2 v(xdut.xbias.ref_gate_n)=1.0 v(xdut.xbias.ref_gate_p)={vdd-1.2}

.option method=gear reltol=1e-4
.control
set filetype=ascii
tran 0.1n 7u 0 2n
write stress_code.raw
.endc
.end
