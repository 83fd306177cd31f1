* iq_supply: supply current of the whole buffer at 3.0, 3.3 and 3.6 V, divider included, mid-scale output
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

* The supply is set below, so the corner's own supply only names the process and temperature.
.option method=gear reltol=1e-4 rshunt=1e15
.control
foreach supply 30 33 36
  let level = $supply / 10
  alter vsup dc=$&level
  op
  let iq_ua_$supply = -i(vsup) * 1e6
  let out_v_$supply = v(out)
  let ref_branch_ua_$supply = abs(@n.xdut.xbias.xmn1.nsg13_hv_nmos[ids]) * 1e6
  print iq_ua_$supply out_v_$supply ref_branch_ua_$supply
  if abs(v(out) - 1.5) > 0.01
    echo "error: output not at mid-scale at $supply"
  end
end
.endc
.end
