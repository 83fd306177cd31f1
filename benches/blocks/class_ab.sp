* class_ab: current of the idle output device at full swing, rated load
.include ../../netlist/seine_bias.spice
.include ../../netlist/seine_input.spice
.include ../../netlist/seine_core.spice
.include ../../netlist/seine_trim.spice
.include ../../netlist/seine_divider.spice
.include ../../netlist/seine_drive.spice

vsup vdd 0 {vdd}
vsrc src 0 0.75
rsrc src inp 1k
xdut vdd 0 inp out vdd 0 0 0 0 seine_drive
rload out mid 10k
cload out mid 20p
vmid mid 0 1.5

.option method=gear reltol=1e-4 rshunt=1e15
.control
* 0.5 V out: NMOS sinks, PMOS idles
alter vsrc dc=0.25
op
let out_low_v = v(out)
let pmos_low_ua = abs(@n.xdut.xcore.xmpo.nsg13_hv_pmos[ids]) * 1e6
let nmos_low_ua = abs(@n.xdut.xcore.xmno.nsg13_hv_nmos[ids]) * 1e6
print out_low_v pmos_low_ua nmos_low_ua
if abs(out_low_v - 0.5) > 0.01
  echo "error: output not at 0.5 V"
end

* 1.5 V out, both at their quiescent current
alter vsrc dc=0.75
op
let out_mid_v = v(out)
let pmos_mid_ua = abs(@n.xdut.xcore.xmpo.nsg13_hv_pmos[ids]) * 1e6
let nmos_mid_ua = abs(@n.xdut.xcore.xmno.nsg13_hv_nmos[ids]) * 1e6
print out_mid_v pmos_mid_ua nmos_mid_ua
if abs(out_mid_v - 1.5) > 0.01
  echo "error: output not at 1.5 V"
end

* 2.5 V out: PMOS sources, NMOS idles
alter vsrc dc=1.25
op
let out_high_v = v(out)
let pmos_high_ua = abs(@n.xdut.xcore.xmpo.nsg13_hv_pmos[ids]) * 1e6
let nmos_high_ua = abs(@n.xdut.xcore.xmno.nsg13_hv_nmos[ids]) * 1e6
print out_high_v pmos_high_ua nmos_high_ua
if abs(out_high_v - 2.5) > 0.01
  echo "error: output not at 2.5 V"
end
.endc
.end
