* seine_bias: beta-multiplier reference with self-disabling start-up and four bias currents

.subckt seine_bias VDD VSS IB_INPUT IB_CORE_P IB_CORE_N IB_TRIM

* PMOS mirror, 5 uA a branch
xmp1   ref_gate_p ref_gate_p VDD VDD sg13_hv_pmos w=10u l=5u ng=5    $ 1 uA a finger, long for a high output resistance against VDD
xmp2   ref_gate_n ref_gate_p VDD VDD sg13_hv_pmos w=10u l=5u ng=5    $ same as xmp1

* NMOS pair, 1:4
xmn1   ref_gate_n ref_gate_n VSS VSS sg13_hv_nmos w=4.5u l=9.4u ng=5  $ 1 uA a finger, 42 um2 against the pair's Vth mismatch
xmn2   ref_gate_p ref_gate_n ref_res VSS sg13_hv_nmos w=18u l=9.4u ng=20 $ four times xmn1, same finger
xr     ref_res VSS VSS rppd w=1u l=38u b=3                            $ 40 kOhm nominal, v(ref_res) is 200 mV at 5 uA

* start-up
xmsu   ref_gate_p kick ref_gate_n VSS sg13_hv_nmos w=1u l=1u ng=1     $ small, its current returns through xmp1
xmsd   kick ref_gate_n VSS VSS sg13_hv_nmos w=0.9u l=9.4u ng=1        $ one finger of xmn1, 1 uA to pull kick low
xmsk   kick ref_gate_p ref_gate_p VDD sg13_hv_pmos w=2u l=0.5u ng=1   $ leaker, out-leaks xmsd while both are off
xcsu   VDD kick cap_cmim w=8u l=8u                                    $ about 100 fF, kick follows a 2 us ramp
xmpu1  pull pull VDD VDD sg13_hv_pmos w=0.3u l=40u ng=1               $ weak pull-up, tens of nA, that xmsd overpowers
xmpu2  kick VSS  pull pull sg13_hv_pmos w=0.3u l=40u ng=1             $ gate on VSS, bulk on its source, so no gate sees 3.3 V

* A reference held in its zero-current state with the supply already up restarts
* through xmpu1 and xmpu2, which lift kick by DC. Once the core runs, xmsd pulls
* kick back to a few tens of mV and xmsu is off. Two diodes in series would stop kick
* two thresholds below VDD, about 1.2 V at ss_cold, too low to turn xmsu on once
* ref_gate_n has risen, so xmpu2 has its gate on VSS and shares the supply with xmpu1.
* The leaker has its gate on its own source and keeps the full supply off its drain.

* sinks, 10 uA and 2 uA
xmoi   IB_INPUT  ref_gate_n VSS VSS sg13_hv_nmos w=9u l=9.4u ng=10    $ ten fingers of xmn1
xmocp  IB_CORE_P ref_gate_n VSS VSS sg13_hv_nmos w=9u l=9.4u ng=10    $ ten fingers of xmn1
xmot   IB_TRIM   ref_gate_n VSS VSS sg13_hv_nmos w=1.8u l=9.4u ng=2   $ two fingers of xmn1

* source, 10 uA
xmocn  IB_CORE_N ref_gate_p VDD VDD sg13_hv_pmos w=20u l=5u ng=10     $ ten fingers of xmp1

* wire loads
xwgn   ref_gate_n VSS cparasitic c=10f
xwgp   ref_gate_p VSS cparasitic c=10f
xwres  ref_res    VSS cparasitic c=5f
xwkick kick       VSS cparasitic c=3f
xwi    IB_INPUT   VSS cparasitic c=10f
xwcp   IB_CORE_P  VSS cparasitic c=10f
xwcn   IB_CORE_N  VSS cparasitic c=10f
xwt    IB_TRIM    VSS cparasitic c=10f

.ends seine_bias
