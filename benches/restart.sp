* restart: the supply is up from the start and the reference is held in its zero-current state until 1 us
.include ../netlist/seine_drive.spice

vsup vdd 0 {vdd}

* 1.0 V input through 1 kOhm, as in the startup bench
vsrc src 0 1.0
rsrc src inp 1k

* code 16
xdut vdd 0 inp out vdd 0 0 0 0 seine_drive

* rated load
rload out mid 10k
cload out mid 20p
vmid mid 0 1.5

* Hold switches: both mirror gates off and the start-up gate at VSS, so that after the
* release only the start-up circuit can leave the zero-current state. The hold is on
* from the start of the transient and lets go at 1 us.
vhold hold 0 dc 0 pwl(0 1 1u 1 1.001u 0)
vrelease release_at 0 1u
shn xdut.xbias.ref_gate_n 0 hold 0 swhold
shp xdut.xbias.ref_gate_p vdd hold 0 swhold
shk xdut.xbias.kick 0 hold 0 swhold
.model swhold sw vt=0.5 ron=100 roff=1e15

* The plain operating point runs with the hold off (its dc value) and gives the
* nominal reference level; the pull-up on kick leaves the reference no zero-current
* solution there. The transient starts from the operating point of the held state, in
* which most nodes carry no current, so a 1 TOhm shunt on every node defines them.

.option method=gear reltol=1e-4 rshunt=1e12
.control
op
let ref_nominal = v(xdut.xbias.ref_res)
let ramp_end = v(release_at)
print ref_nominal ramp_end > startup_op.txt
save v(out) v(inp) v(xdut.xbias.ref_res) v(xdut.xbias.kick)
tran 10n 40u 0 10n
print v(xdut.xbias.ref_res)[0] v(xdut.xbias.kick)[0] v(out)[0]
wrdata startup.dat v(out) v(inp) v(xdut.xbias.ref_res)

* At ff_hot and ss_hot the held state's operating point converges only through ngspice's
* transient fallback. The same release 4 us later starts from a hold that the transient has
* settled, and the row takes the slower of the two, because at ss_hot the fallback's held
* state has not settled by 1 us.
alter @vhold[pwl] = [ 0 1 5u 1 5.001u 0 ]
tran 10n 44u 0 10n
wrdata startup_late.dat v(out) v(inp) v(xdut.xbias.ref_res)
.endc
.end
