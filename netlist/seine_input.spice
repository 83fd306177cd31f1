* seine_input: PMOS input pair in its own n-well, with its tail mirror

.subckt seine_input VDD VSS IB_INPUT INP INN FOLD_A FOLD_B

* tail mirror, 10 uA in and 40 uA out
xmtd   IB_INPUT IB_INPUT VDD VDD sg13_hv_pmos w=6u l=2u ng=1  $ reference diode, one unit of the tail
xmt1   tail IB_INPUT VDD VDD sg13_hv_pmos w=6u l=2u ng=1      $ tail unit 1 of 4
xmt2   tail IB_INPUT VDD VDD sg13_hv_pmos w=6u l=2u ng=1      $ tail unit 2 of 4
xmt3   tail IB_INPUT VDD VDD sg13_hv_pmos w=6u l=2u ng=1      $ tail unit 3 of 4
xmt4   tail IB_INPUT VDD VDD sg13_hv_pmos w=6u l=2u ng=1      $ tail unit 4 of 4

* input pair, bulk on the common source
xmi_p  FOLD_B INP tail tail sg13_hv_pmos w=32u l=1.5u ng=4     $ 48 um2 for 0.9 mV pair sigma, gm near 150 uS at 20 uA
xmi_n  FOLD_A INN tail tail sg13_hv_pmos w=32u l=1.5u ng=4     $ same as xmi_p

* wire loads
xwtail tail VSS cparasitic c=10f
xwinn  INN  VSS cparasitic c=5f

.ends seine_input
