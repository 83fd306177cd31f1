* budget: supply current of each part at mid-scale output
.include ../../netlist/seine_bias.spice
.include ../../netlist/seine_input.spice
.include ../../netlist/seine_core.spice
.include ../../netlist/seine_trim.spice
.include ../../netlist/seine_divider.spice

* one supply source a block, so each block's share is its own
vsup vdd 0 {vdd}
vbias vdd vdd_bias 0
vinput vdd vdd_input 0
vcore vdd vdd_core 0
vtrim vdd vdd_trim 0

vsrc src 0 0.75
rsrc src inp 1k
xbias    vdd_bias  0 ib_input ib_core_p ib_core_n ib_trim seine_bias
xinput   vdd_input 0 ib_input inp fb fold_a fold_b seine_input
xcore    vdd_core  0 fold_a fold_b out drive ib_core_p ib_core_n seine_core
xtrim    vdd_trim  0 vdd 0 0 0 0 ib_trim fold_a fold_b seine_trim
xdivider out fb 0 drive seine_divider
rload out mid 10k
cload out mid 20p
vmid mid 0 1.5

* The operating point needs gmin stepping at ss_cold. Without the 1e15 Ohm shunt, its
* first steps meet a singular matrix on the divider's resistor nodes.
.option method=gear reltol=1e-4 rshunt=1e15
.control
tran 10n 40u 0 20n
meas tran bias_ua avg i(vbias) from=30u to=40u
meas tran input_ua avg i(vinput) from=30u to=40u
meas tran core_ua avg i(vcore) from=30u to=40u
meas tran trim_ua avg i(vtrim) from=30u to=40u
meas tran divider_ua avg v(out) from=30u to=40u
meas tran total_ua avg i(vsup) from=30u to=40u
let output_ua = abs(@n.xcore.xmpo.nsg13_hv_pmos[ids]) * 1e6
let bias_share = bias_ua * 1e6
let input_share = input_ua * 1e6
let core_share = core_ua * 1e6
let trim_share = trim_ua * 1e6
let divider_share = divider_ua / 40e3 * 1e6
let total = -total_ua * 1e6
print bias_share input_share core_share output_ua trim_share divider_share total
.endc
.end
