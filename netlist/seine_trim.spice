* seine_trim: 5-bit offset trim DAC, binary PMOS units steered between FOLD_A and FOLD_B
* Typed out by tools/make_trim_netlist.py. Edit the script, not this file.

.subckt seine_trim VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IB_TRIM FOLD_A FOLD_B

* reference from IB_TRIM (2 uA in)
xmref  IB_TRIM IB_TRIM VDD VDD sg13_hv_pmos w=39u l=20u ng=39   $ 39 fingers of the unit, so a unit is 2 uA / 39 = 51 nA

* local rail vlo, two diodes below VDD
xmrc   nref IB_TRIM VDD  VDD sg13_hv_pmos w=2u l=20u ng=2    $ two units, 100 nA
xmrd   nref nref    VSS  VSS sg13_hv_nmos w=1u l=10u ng=1    $ long channel, nref also biases the output cascodes
xmrs   vlo  nref    VSS  VSS sg13_hv_nmos w=3u l=10u ng=3    $ three fingers of xmrd, 300 nA through the diodes
xmrp1  rmid rmid    VDD  VDD sg13_hv_pmos w=2u l=2u ng=1     $ low density, the pair sets vlo 1.5 to 2.2 V below VDD
xmrp2  vlo  vlo     rmid VDD sg13_hv_pmos w=2u l=2u ng=1     $ same as xmrp1
xcrail vlo  VSS cap_cmim w=20u l=20u                         $ on VSS, so a fast supply ramp cannot drag vlo up to VDD

* A pin reaches the bit logic only through xmpin, and the inverters run between VDD and vlo.
* No gate in the pin stage then sees more than VDD - vlo or vlo, 2.2 V at most.
* Open pins read code 16, the untrimmed zero. TRIM4 is pulled up hard enough to beat xmkeep4
* after the pin was driven low, and the other pins are pulled down.

* bit 4, 16 units
xmpin4  t4  vlo   TRIM4 VDD sg13_hv_pmos w=2u l=0.5u ng=1   $ passes a high pin, stops a low one a threshold above vlo
xmkeep4 t4  ga4  vlo   VSS sg13_hv_nmos w=0.5u l=20u ng=1   $ weak, pulls a low t4 the rest of the way to vlo
xmi1p4  ga4 t4   VDD   VDD sg13_hv_pmos w=1u l=0.5u ng=1   $ rated lengths, switches only on a code change
xmi1n4  ga4 t4   vlo   VSS sg13_hv_nmos w=1u l=0.6u ng=1   $ trips about 0.5 V below VDD, inside the swing of t4
xmi2p4  gb4 ga4  VDD   VDD sg13_hv_pmos w=1u l=0.5u ng=1   $ same as xmi1p4
xmi2n4  gb4 ga4  vlo   VSS sg13_hv_nmos w=1u l=0.6u ng=1   $ same as xmi1n4
xmsa4   sa    ga4  cs4  VDD sg13_hv_pmos w=32u l=1u ng=16   $ one finger a unit, so every common source sits at the same level
xmsb4   sb    gb4  cs4  VDD sg13_hv_pmos w=32u l=1u ng=16   $ same as xmsa4
xmpu4   pu4   IB_TRIM VDD VDD sg13_hv_pmos w=2u l=2u ng=1   $ open pin high, 1.1 uA at tt and 0.83 uA at ss_cold, over twice what it takes to flip a kept t4
xmpc4   TRIM4 vlo   pu4 VDD sg13_hv_pmos w=2u l=0.5u ng=1   $ holds pu4 above vlo, so a low pin never puts the supply across xmpu4's gate and drain
xmu4_01 cs4 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1   $ unit, 20 um2 for about 0.7 % current sigma, long L holds it within 0.3 %/V
xmu4_02 cs4 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1
xmu4_03 cs4 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1
xmu4_04 cs4 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1
xmu4_05 cs4 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1
xmu4_06 cs4 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1
xmu4_07 cs4 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1
xmu4_08 cs4 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1
xmu4_09 cs4 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1
xmu4_10 cs4 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1
xmu4_11 cs4 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1
xmu4_12 cs4 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1
xmu4_13 cs4 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1
xmu4_14 cs4 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1
xmu4_15 cs4 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1
xmu4_16 cs4 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1

* bit 3, 8 units
xmpin3  t3  vlo   TRIM3 VDD sg13_hv_pmos w=2u l=0.5u ng=1   $ same as xmpin4
xmkeep3 t3  ga3  vlo   VSS sg13_hv_nmos w=0.5u l=20u ng=1   $ same as xmkeep4
xmi1p3  ga3 t3   VDD   VDD sg13_hv_pmos w=1u l=0.5u ng=1   $ same as xmi1p4
xmi1n3  ga3 t3   vlo   VSS sg13_hv_nmos w=1u l=0.6u ng=1   $ same as xmi1n4
xmi2p3  gb3 ga3  VDD   VDD sg13_hv_pmos w=1u l=0.5u ng=1   $ same as xmi1p4
xmi2n3  gb3 ga3  vlo   VSS sg13_hv_nmos w=1u l=0.6u ng=1   $ same as xmi1n4
xmsa3   sa    ga3  cs3  VDD sg13_hv_pmos w=16u l=1u ng=8   $ same as xmsa4
xmsb3   sb    gb3  cs3  VDD sg13_hv_pmos w=16u l=1u ng=8   $ same as xmsa4
xmpd3   TRIM3 nref  VSS VSS sg13_hv_nmos w=1u l=10u ng=1   $ open pin low, a copy of xmrd at 100 nA, and the keeper holds t3 once it is low
xmu3_1 cs3 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1   $ same as xmu4_01
xmu3_2 cs3 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1
xmu3_3 cs3 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1
xmu3_4 cs3 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1
xmu3_5 cs3 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1
xmu3_6 cs3 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1
xmu3_7 cs3 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1
xmu3_8 cs3 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1

* bit 2, 4 units
xmpin2  t2  vlo   TRIM2 VDD sg13_hv_pmos w=2u l=0.5u ng=1   $ same as xmpin4
xmkeep2 t2  ga2  vlo   VSS sg13_hv_nmos w=0.5u l=20u ng=1   $ same as xmkeep4
xmi1p2  ga2 t2   VDD   VDD sg13_hv_pmos w=1u l=0.5u ng=1   $ same as xmi1p4
xmi1n2  ga2 t2   vlo   VSS sg13_hv_nmos w=1u l=0.6u ng=1   $ same as xmi1n4
xmi2p2  gb2 ga2  VDD   VDD sg13_hv_pmos w=1u l=0.5u ng=1   $ same as xmi1p4
xmi2n2  gb2 ga2  vlo   VSS sg13_hv_nmos w=1u l=0.6u ng=1   $ same as xmi1n4
xmsa2   sa    ga2  cs2  VDD sg13_hv_pmos w=8u l=1u ng=4   $ same as xmsa4
xmsb2   sb    gb2  cs2  VDD sg13_hv_pmos w=8u l=1u ng=4   $ same as xmsa4
xmpd2   TRIM2 nref  VSS VSS sg13_hv_nmos w=1u l=10u ng=1   $ same as xmpd3
xmu2_1 cs2 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1   $ same as xmu4_01
xmu2_2 cs2 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1
xmu2_3 cs2 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1
xmu2_4 cs2 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1

* bit 1, 2 units
xmpin1  t1  vlo   TRIM1 VDD sg13_hv_pmos w=2u l=0.5u ng=1   $ same as xmpin4
xmkeep1 t1  ga1  vlo   VSS sg13_hv_nmos w=0.5u l=20u ng=1   $ same as xmkeep4
xmi1p1  ga1 t1   VDD   VDD sg13_hv_pmos w=1u l=0.5u ng=1   $ same as xmi1p4
xmi1n1  ga1 t1   vlo   VSS sg13_hv_nmos w=1u l=0.6u ng=1   $ same as xmi1n4
xmi2p1  gb1 ga1  VDD   VDD sg13_hv_pmos w=1u l=0.5u ng=1   $ same as xmi1p4
xmi2n1  gb1 ga1  vlo   VSS sg13_hv_nmos w=1u l=0.6u ng=1   $ same as xmi1n4
xmsa1   sa    ga1  cs1  VDD sg13_hv_pmos w=4u l=1u ng=2   $ same as xmsa4
xmsb1   sb    gb1  cs1  VDD sg13_hv_pmos w=4u l=1u ng=2   $ same as xmsa4
xmpd1   TRIM1 nref  VSS VSS sg13_hv_nmos w=1u l=10u ng=1   $ same as xmpd3
xmu1_1 cs1 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1   $ same as xmu4_01
xmu1_2 cs1 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1

* bit 0, 1 unit
xmpin0  t0  vlo   TRIM0 VDD sg13_hv_pmos w=2u l=0.5u ng=1   $ same as xmpin4
xmkeep0 t0  ga0  vlo   VSS sg13_hv_nmos w=0.5u l=20u ng=1   $ same as xmkeep4
xmi1p0  ga0 t0   VDD   VDD sg13_hv_pmos w=1u l=0.5u ng=1   $ same as xmi1p4
xmi1n0  ga0 t0   vlo   VSS sg13_hv_nmos w=1u l=0.6u ng=1   $ same as xmi1n4
xmi2p0  gb0 ga0  VDD   VDD sg13_hv_pmos w=1u l=0.5u ng=1   $ same as xmi1p4
xmi2n0  gb0 ga0  vlo   VSS sg13_hv_nmos w=1u l=0.6u ng=1   $ same as xmi1n4
xmsa0   sa    ga0  cs0  VDD sg13_hv_pmos w=2u l=1u ng=1   $ same as xmsa4
xmsb0   sb    gb0  cs0  VDD sg13_hv_pmos w=2u l=1u ng=1   $ same as xmsa4
xmpd0   TRIM0 nref  VSS VSS sg13_hv_nmos w=1u l=10u ng=1   $ same as xmpd3
xmu0_1 cs0 IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1   $ same as xmu4_01

* fixed unit, always into FOLD_B
xmuf   csf IB_TRIM VDD VDD sg13_hv_pmos w=1u l=20u ng=1      $ same as xmu4_01
xmsf   sb  vlo     csf VDD sg13_hv_pmos w=2u l=1u ng=1       $ always on, gives the fixed unit the drain of the others

* output cascodes, bulk on source
xmca   FOLD_A nref sa sa sg13_hv_pmos w=4u l=1u ng=1         $ lifts the switch drains off FOLD_A, so an off switch sees 2.9 V at most gate to drain
xmcb   FOLD_B nref sb sb sg13_hv_pmos w=4u l=1u ng=1         $ same as xmca

* wire loads
xwfa   FOLD_A  VSS cparasitic c=5f
xwfb   FOLD_B  VSS cparasitic c=5f
xwsa   sa      VSS cparasitic c=5f
xwsb   sb      VSS cparasitic c=5f
xwvlo  vlo     VSS cparasitic c=20f
xwref  IB_TRIM VSS cparasitic c=10f

.ends seine_trim
