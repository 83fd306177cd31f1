* seine_core: summing stage, floating class-AB control, output pair and Miller branch

.subckt seine_core VDD VSS FOLD_A FOLD_B OUT DRIVE IB_CORE_P IB_CORE_N

* NMOS reference from IB_CORE_N (10 uA in)
xmnb   IB_CORE_N IB_CORE_N VSS VSS sg13_hv_nmos w=12u l=6u ng=1   $ one finger of the folding sinks, so the 1:4 ratio is exact

* PMOS reference from IB_CORE_P (10 uA out)
xmpb   IB_CORE_P IB_CORE_P VDD VDD sg13_hv_pmos w=8u l=4u ng=2    $ long channel, copies only need to match each other

* folding sinks, 40 uA each
xmn1   FOLD_A IB_CORE_N VSS VSS sg13_hv_nmos w=48u l=6u ng=4   $ large area, its gm counts against the pair's in the offset
xmn2   FOLD_B IB_CORE_N VSS VSS sg13_hv_nmos w=48u l=6u ng=4   $ same as xmn1

* NMOS cascodes
xmn5   dl  vcn FOLD_A VSS sg13_hv_nmos w=20u l=1u ng=2  $ low overdrive keeps GN above two saturation voltages
xmn6   gn  vcn FOLD_B VSS sg13_hv_nmos w=20u l=1u ng=2  $ same as xmn5

* cascoded PMOS mirror, low-voltage type
xmp3   sl  dl  VDD VDD sg13_hv_pmos w=40u l=2.4u ng=4    $ area for the mirror's offset share, pole kept near 40 MHz
xmp4   sr  dl  VDD VDD sg13_hv_pmos w=40u l=2.4u ng=4    $ same as xmp3
xmp5   dl  vcp sl  VDD sg13_hv_pmos w=24u l=0.5u ng=2    $ low overdrive, it shares 0.8 V below VDD with xmp4
xmp6   gp  vcp sr  VDD sg13_hv_pmos w=24u l=0.5u ng=2    $ same as xmp5

* NMOS cascode gate, self-cascode replica at 10 uA
xmpcn  vcn IB_CORE_P VDD VDD sg13_hv_pmos w=8u l=4u ng=2    $ copy of xmpb
xmrn2  vcn vcn rn  VSS sg13_hv_nmos w=10u l=1u ng=1   $ half of a cascode at half its current
xmrn1  rn  vcn VSS VSS sg13_hv_nmos w=2u l=4u ng=1    $ triode, its drop is the folding node's level

* PMOS cascode gate, self-cascode replica at 10 uA
xmncp  vcp IB_CORE_N VSS VSS sg13_hv_nmos w=12u l=6u ng=1   $ copy of xmnb
xmrp2  vcp vcp rp  VDD sg13_hv_pmos w=12u l=0.5u ng=1 $ half of a cascode at half its current
xmrp1  rp  vcp VDD VDD sg13_hv_pmos w=4u l=2.4u ng=1  $ triode, its drop is the mirror's saturation margin

* floating class-AB pair
xmab_p gn  vab_p gp VDD sg13_hv_pmos w=6u l=1u ng=1   $ matches xmsp2
xmab_n gp  vab_n gn VSS sg13_hv_nmos w=3u l=1u ng=1   $ matches xmsn2

* PMOS translinear stack, sets the output PMOS current
xmsp1  sp  sp  VDD VDD sg13_hv_pmos w=13u l=0.5u ng=1 $ one finger of xmpo, 1:30
xmsp2  vab_p vab_p sp VDD sg13_hv_pmos w=8u l=1u ng=1 $ wider than xmab_p, takes back the output's channel-length gain
xmspi  vab_p IB_CORE_N VSS VSS sg13_hv_nmos w=12u l=6u ng=1 $ 10 uA, copy of xmnb

* NMOS translinear stack, sets the output NMOS current
xmsn1  sn  sn  VSS VSS sg13_hv_nmos w=4.5u l=0.6u ng=1 $ one finger of xmno, 1:30
xmsn2  vab_n vab_n sn VSS sg13_hv_nmos w=4u l=1u ng=1  $ wider than xmab_n, as xmsp2
xmsni  vab_n IB_CORE_P VDD VDD sg13_hv_pmos w=8u l=4u ng=2   $ 10 uA, copy of xmpb

* output pair
xmpo   DRIVE gp  VDD VDD sg13_hv_pmos w=390u l=0.5u ng=30 $ 0.15 V overdrive at 2.5 V out with the load
xmno   DRIVE gn  VSS VSS sg13_hv_nmos w=135u l=0.6u ng=30 $ 0.15 V overdrive at 0.5 V out with the load

* dummy fingers on each side of the replicas, which share the output rows' diffusion; gates on the rail
xdpo1  DRIVE VDD VDD VDD sg13_hv_pmos w=13u l=0.5u ng=1  $ between xmpo's drain and xmsp1's VDD column
xdpo2  sp  VDD DRIVE VDD sg13_hv_pmos w=13u l=0.5u ng=1  $ between xmsp1's drain and xmpo's drain column
xdno1  DRIVE VSS VSS VSS sg13_hv_nmos w=4.5u l=0.6u ng=1 $ between xmno's drain and xmsn1's VSS column
xdno2  sn  VSS DRIVE VSS sg13_hv_nmos w=4.5u l=0.6u ng=1 $ between xmsn1's drain and xmno's drain column

* Miller branch
xrz    gp  m   VSS rppd w=2u l=2.4u b=0               $ keeps Rz gm2 above 1 at the smallest output gm, the nulling row
xcc    m   DRIVE cap_cmim w=31.6u l=31.6u             $ 1.5 pF, sets GBW with gm1; on the pair side, so the load stays outside the Miller loop

* load isolation, the divider taps OUT
xriso  DRIVE OUT VSS rppd w=12u l=8u b=0               $ 180 Ohm parts a heavy load from the output pole; 12 um carries 10 mA at 1.2 mA/um

.ends seine_core
