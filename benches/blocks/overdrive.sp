* overdrive: output pair overdrive and saturation margin at 0.5 V and 2.5 V output with the rated load
.include ../../netlist/seine_bias.spice
.include ../../netlist/seine_input.spice
.include ../../netlist/seine_core.spice
.include ../../netlist/seine_trim.spice
.include ../../netlist/seine_divider.spice
.include ../../netlist/seine_drive.spice

vsup vdd 0 {vdd}
vsrc src 0 0.25
rsrc src inp 1k
xdut vdd 0 inp out vdd 0 0 0 0 seine_drive
rload out mid 10k
cload out mid 20p
vmid mid 0 1.5

.option method=gear reltol=1e-4 rshunt=1e15
.control
foreach level 0.25 1.25
  alter vsrc dc=$level
  op
  let pmos_ov = v(vdd) - v(xdut.xcore.gp) - abs(@n.xdut.xcore.xmpo.nsg13_hv_pmos[vth])
  let nmos_ov = v(xdut.xcore.gn) - @n.xdut.xcore.xmno.nsg13_hv_nmos[vth]
  let pmos_ma = abs(@n.xdut.xcore.xmpo.nsg13_hv_pmos[ids]) * 1000
  let nmos_ma = abs(@n.xdut.xcore.xmno.nsg13_hv_nmos[ids]) * 1000
  let pmos_vdss = abs(@n.xdut.xcore.xmpo.nsg13_hv_pmos[vdss])
  let nmos_vdss = abs(@n.xdut.xcore.xmno.nsg13_hv_nmos[vdss])
  echo "input $level V"
  print v(out) pmos_ov nmos_ov pmos_ma nmos_ma pmos_vdss nmos_vdss
end
.endc
.end
