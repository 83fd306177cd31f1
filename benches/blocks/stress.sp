* stress: terminal voltages of every device at three output levels and three codes
.include ../../netlist/seine_bias.spice
.include ../../netlist/seine_input.spice
.include ../../netlist/seine_core.spice
.include ../../netlist/seine_trim.spice
.include ../../netlist/seine_divider.spice
.include ../../netlist/seine_drive.spice
.include stress_saves.spice
* post: python3 -m seine_drive.stress stress_code00_1.raw stress_code16_1.raw stress_code31_1.raw stress_code00_2.raw stress_code16_2.raw stress_code31_2.raw stress_code00_3.raw stress_code16_3.raw stress_code31_3.raw

vsup vdd 0 {vdd}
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

* Every op starts from zero and needs gmin stepping. Without the 1e15 Ohm shunt, its
* first steps meet a singular matrix on the divider's resistor nodes.
.option method=gear reltol=1e-4 rshunt=1e15
.control
set filetype=ascii
op
let high = v(vdd)

* a variable, because a vector stays behind in the plot of its own op
set high = $&high
foreach step 1 2 3
  let level = 0.25 + 0.5 * ($step - 1)
  alter vsrc dc=$&level

  * code 0, then 16, then 31
  alter vt4 dc=0
  alter vt3 dc=0
  alter vt2 dc=0
  alter vt1 dc=0
  alter vt0 dc=0
  op
  write stress_code00_{$step}.raw
  alter vt4 dc=$high
  op
  write stress_code16_{$step}.raw
  alter vt3 dc=$high
  alter vt2 dc=$high
  alter vt1 dc=$high
  alter vt0 dc=$high
  op
  write stress_code31_{$step}.raw
end
.endc
.end
