* bias: seine_bias from a supply ramp, with the four consumer diodes as loads
.include ../../netlist/seine_bias.spice

.param ramp_us=2
.csparam ramp_us={ramp_us}

vsup vdd 0 pwl(0 0 {ramp_us*1u} {vdd})

xbias vdd 0 ib_input ib_core_p ib_core_n ib_trim seine_bias

* consumer diodes, each behind a 0 V meter
vmi   vdd si 0
xdi   ib_input ib_input si si sg13_hv_pmos w=6u l=2u ng=1
vmcp  vdd scp 0
xdcp  ib_core_p ib_core_p scp scp sg13_hv_pmos w=8u l=4u ng=2
vmt   vdd st 0
xdt   ib_trim ib_trim st st sg13_hv_pmos w=2u l=8u ng=1
vmcn  ib_core_n dcn 0
xdcn  dcn dcn 0 0 sg13_hv_nmos w=12u l=6u ng=1

.option method=gear reltol=1e-4
.control
let ramp_end = ramp_us * 1u
let stop = ramp_end + 40u
let quiet = stop - 2u
save all @n.xbias.xmn1.nsg13_hv_nmos[ids] @n.xbias.xmsu.nsg13_hv_nmos[ids] @n.xbias.xmsk.nsg13_hv_pmos[ids]
tran 10n $&stop 0 20n uic

* idle figures, averaged over the last 2 us
meas tran i_input avg i(vmi) from=$&quiet to=$&stop
meas tran i_core_p avg i(vmcp) from=$&quiet to=$&stop
meas tran i_core_n avg i(vmcn) from=$&quiet to=$&stop
meas tran i_trim avg i(vmt) from=$&quiet to=$&stop
meas tran ref_res avg v(xbias.ref_res) from=$&quiet to=$&stop
meas tran i_branch avg @n.xbias.xmn1.nsg13_hv_nmos[ids] from=$&quiet to=$&stop
meas tran i_kick avg @n.xbias.xmsu.nsg13_hv_nmos[ids] from=$&quiet to=$&stop
meas tran i_leak avg @n.xbias.xmsk.nsg13_hv_pmos[ids] from=$&quiet to=$&stop
let ib_input_ua = i_input * 1e6
let ib_core_p_ua = i_core_p * 1e6
let ib_core_n_ua = i_core_n * 1e6
let ib_trim_ua = i_trim * 1e6
let ref_res_mv = ref_res * 1000
let branch_ua = i_branch * 1e6
let startup_na = (abs(i_kick) + abs(i_leak)) * 1e9
let startup_pct = 100 * startup_na * 1e-3 / branch_ua

* settling of the reference current to 1 %, counted from the ramp end
* On a slow ramp the reference is already there before the ramp ends, which reads as 0.
let outside = abs(v(xbias.ref_res) - ref_res) - 0.01 * ref_res
meas tran t_settled when outside=0 cross=last
let settle_us = (t_settled - ramp_end) * 1e6
if settle_us < 0
  let settle_us = 0
end

print ib_input_ua ib_core_p_ua ib_core_n_ua ib_trim_ua ref_res_mv branch_ua startup_na startup_pct settle_us
.endc
.end
