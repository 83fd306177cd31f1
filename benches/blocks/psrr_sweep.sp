* psrr_sweep: supply rejection from 100 Hz to 10 MHz, referred to the input, code 16, mid-scale, rated load
.include ../../netlist/seine_bias.spice
.include ../../netlist/seine_input.spice
.include ../../netlist/seine_core.spice
.include ../../netlist/seine_trim.spice
.include ../../netlist/seine_divider.spice
.include ../../netlist/seine_drive.spice

vsup vdd 0 dc {vdd} ac 1
vsrc src 0 dc 0.75 ac 0
rsrc src inp 1k
xdut vdd 0 inp out vdd 0 0 0 0 seine_drive
rload out mid 10k
cload out mid 20p
vmid mid 0 1.5

.option method=gear reltol=1e-4 rshunt=1e15
.control
op
let out_v = v(out)
print out_v
if abs(out_v - 1.5) > 0.01
  echo "error: output not at mid-scale"
end

* supply to output, then input to output for the referral, a little past 10 MHz so the
* last point can be read
ac dec 20 100 20meg
let supply_gain = mag(v(out))
alter vsup acmag=0
alter vsrc acmag=1
ac dec 20 100 20meg
let psrr = db(mag(v(out)) / ac1.supply_gain)
meas ac psrr_100hz_db find psrr at=100
meas ac psrr_1khz_db find psrr at=1k
meas ac psrr_10khz_db find psrr at=10k
meas ac psrr_100khz_db find psrr at=100k
meas ac psrr_1mhz_db find psrr at=1meg
meas ac psrr_10mhz_db find psrr at=10meg
print psrr_100hz_db psrr_1khz_db psrr_10khz_db psrr_100khz_db psrr_1mhz_db psrr_10mhz_db
wrdata psrr_sweep.dat psrr
.endc
.end
