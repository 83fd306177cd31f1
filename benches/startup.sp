* startup: output settling after a supply ramp from 0 V, with the reference checked on the way
.include ../netlist/seine_drive.spice

* supply ramp
vsup vdd 0 dc {vdd} pwl(0 0 {ramp_us * 1u} {vdd})
vramp ramp_end 0 {ramp_us * 1u}

* 1.0 V input through 1 kOhm, so a dead buffer is not pulled onto its target by the load
vsrc src 0 1.0
rsrc src inp 1k

* code 16
xdut vdd 0 inp out vdd 0 0 0 0 seine_drive

* rated load
rload out mid 10k
cload out mid 20p
vmid mid 0 1.5

* The operating point runs at the dc value, the full supply, and gives the nominal
* reference level at this corner. The nodesets keep it off the zero-current solution,
* which the drawn core's off dummies at OUT, sp and sn let gmin and source stepping fall
* into at ss_cold. The loop's own nodesets take it off the transient fallback at ss_cold,
* which it needs once the isolation resistor is in. The transient starts from 0 V (uic) and
* gets no such help.
.nodeset v(xdut.xbias.ref_res)=0.2 v(xdut.xbias.ref_gate_n)=1.0 v(xdut.xbias.ref_gate_p)={vdd-1.2}
.nodeset v(out)=2.0 v(xdut.drive)=2.0 v(xdut.fb)=1.0

.option method=gear reltol=1e-4
.control
op
let ref_nominal = v(xdut.xbias.ref_res)
let ramp_end = v(ramp_end)
print ref_nominal ramp_end > startup_op.txt
let stop = ramp_end + 40u
let step = stop / 8000
save v(out) v(inp) v(xdut.xbias.ref_res)
tran $&step $&stop 0 $&step uic
wrdata startup.dat v(out) v(inp) v(xdut.xbias.ref_res)
.endc
.end
