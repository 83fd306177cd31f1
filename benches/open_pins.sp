* open_pins: offset with every trim pin open, from power-up and after a driven code 15 is let go, against code 16 driven
.include ../netlist/seine_drive.spice

* supply ramp from 0 V, 2 us here and 200 us in the second run
vsup vdd 0 dc {vdd} pwl(0 0 2u {vdd})

* mid-scale input through 1 kOhm
vsrc src 0 0.75
rsrc src inp 1k

* Pin drivers through 1 kOhm with 10 ns edges: code 15, code 16 from 60 us, code 15 again
* from 80 us. From 200 us, 20 cycles of a 1 MHz toggle between codes 15 and 16 ride on code 15.
vseq4 seq4 0 pwl(0 0 60u 0 60.01u {vdd} 80u {vdd} 80.01u 0)
vtog4 d4 seq4 pulse(0 {vdd} 200.25u 10n 10n 490n 1u 20)
vseq3 seq3 0 pwl(0 {vdd} 60u {vdd} 60.01u 0 80u 0 80.01u {vdd})
vtog3 d3 seq3 pulse(0 {-vdd} 200.25u 10n 10n 490n 1u 20)
rd4 d4 s4 1k
rd3 d3 s3 1k
rd2 d3 s2 1k
rd1 d3 s1 1k
rd0 d3 s0 1k

* Bench switches between drivers and pins, open from power-up, closed from 40 to 100 us
* and again from 190 us. The resistance moves between its ends over a 10 ns control edge.
vswitch closed 0 pwl(0 0 40u 0 40.01u 1 100u 1 100.01u 0 190u 0 190.01u 1)
aswitch4 closed (s4 t4) pin_switch
aswitch3 closed (s3 t3) pin_switch
aswitch2 closed (s2 t2) pin_switch
aswitch1 closed (s1 t1) pin_switch
aswitch0 closed (s0 t0) pin_switch
.model pin_switch aswitch(cntl_off=0 cntl_on=1 r_off=1e13 r_on=10 log=true)

* An open pin is its pad, 1 pF, with a leakage of 100 MOhm toward the rail that the
* pin's own pull works against (36 nA at 3.6 V).
cpad4 t4 0 1p
cpad3 t3 0 1p
cpad2 t2 0 1p
cpad1 t1 0 1p
cpad0 t0 0 1p
rleak4 t4 0 100meg
rleak3 t3 vdd 100meg
rleak2 t2 vdd 100meg
rleak1 t1 vdd 100meg
rleak0 t0 vdd 100meg

xdut vdd 0 inp out t4 t3 t2 t1 t0 seine_drive

* rated load
rload out mid 10k
cload out mid 20p
vmid mid 0 1.5

.option method=gear reltol=1e-4
.control
save v(out) v(inp) v(vdd) v(t4) v(xdut.xtrim.ga4) v(xdut.xtrim.gb4) v(xdut.xtrim.vlo)

* 2 us ramp with the pins open, code 16 driven, code 15 driven and let go, then the toggle
tran 20n 240u 0 20n uic
set first = $curplot
let offset = (v(out) / 2 - v(inp)) * 1000
meas tran open_fast avg offset from=32u to=40u
meas tran code15 avg offset from=52u to=60u
meas tran code16 avg offset from=72u to=80u
meas tran released avg offset from=180u to=190u

* Level shift of TRIM4 on the code changes at 60 and 80 us, from the pin at half the supply
* to each switch gate halfway between VDD and vlo
let pin_mid = v(t4) - v(vdd) / 2
let ga4_mid = v(xdut.xtrim.ga4) - (v(vdd) + v(xdut.xtrim.vlo)) / 2
let gb4_mid = v(xdut.xtrim.gb4) - (v(vdd) + v(xdut.xtrim.vlo)) / 2
meas tran rise_a trig pin_mid val=0 rise=1 td=59u targ ga4_mid val=0 fall=1 td=59u
meas tran rise_b trig pin_mid val=0 rise=1 td=59u targ gb4_mid val=0 rise=1 td=59u
meas tran fall_a trig pin_mid val=0 fall=1 td=79u targ ga4_mid val=0 rise=1 td=79u
meas tran fall_b trig pin_mid val=0 fall=1 td=79u targ gb4_mid val=0 fall=1 td=79u

* rail and code through a 1 MHz toggle, and after it has stopped at code 15
meas tran rail_before find v(xdut.xtrim.vlo) at=199u
meas tran rail_peak max v(xdut.xtrim.vlo) from=200u to=221u
meas tran toggle_low avg offset from=219.15u to=219.25u
meas tran toggle_high avg offset from=219.65u to=219.75u
meas tran after_toggle avg offset from=235u to=240u
meas tran supply find v(vdd) at=199u

* 200 us ramp with the pins open throughout
alter @vsup[pwl] = [ 0 0 200e-6 $&supply ]
alter @vswitch[pwl] = [ 0 0 1e-6 0 ]
tran 20n 250u 0 20n uic
let offset = (v(out) / 2 - v(inp)) * 1000
meas tran open_slow avg offset from=242u to=250u
set second = $curplot
setplot $first
let slow = {$second}.open_slow

* figures in mV against code 16 driven
let offset_code16_mv = code16
let offset_open_mv = open_fast
let offset_open_slow_mv = slow
let offset_released_mv = released
let errors = vector(3)
let errors[0] = abs(open_fast - code16)
let errors[1] = abs(slow - code16)
let errors[2] = abs(released - code16)
let open_pin_error_mv = vecmax(errors)

* A dead output sits at 1.5 V on the load, which reads as no offset in every case, so the
* figures stand only when code 15 driven lies a trim step below code 16.
let step_15_16_mv = code16 - code15
if step_15_16_mv > 0.35 and step_15_16_mv < 1.4
  print open_pin_error_mv offset_code16_mv offset_open_mv offset_open_slow_mv offset_released_mv step_15_16_mv
else
  echo "Error: code 16 lies $&step_15_16_mv mV above code 15, not a trim step"
end

* reported, at ss_cold in the datasheet
let delays = vector(4)
let delays[0] = rise_a
let delays[1] = rise_b
let delays[2] = fall_a
let delays[3] = fall_b
let shift_delay_ns = vecmax(delays) * 1e9
let vlo_before_v = rail_before
let vlo_pumped_v = rail_peak
let vlo_pump_v = rail_peak - rail_before
let misses = vector(2)
let misses[0] = abs(toggle_low - code15)
let misses[1] = abs(toggle_high - code16)
let toggle_code_error_mv = vecmax(misses)
let after_toggle_error_mv = abs(after_toggle - code15)
print shift_delay_ns vlo_before_v vlo_pumped_v vlo_pump_v toggle_code_error_mv after_toggle_error_mv
.endc
.end
