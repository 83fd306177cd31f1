* seine_divider: gain-setting divider, Rf and Rg of 20 kOhm from eight equal segments each, and its capacitive twin from DRIVE

.subckt seine_divider OUT FB VSS DRIVE

* Rf, OUT to FB
xrf1 OUT f1  VSS rppd w=1u l=9.4u b=0   $ 2.5 kOhm unit, same as every segment
xrf2 f1  f2  VSS rppd w=1u l=9.4u b=0
xrf3 f2  f3  VSS rppd w=1u l=9.4u b=0
xrf4 f3  f4  VSS rppd w=1u l=9.4u b=0
xrf5 f4  f5  VSS rppd w=1u l=9.4u b=0
xrf6 f5  f6  VSS rppd w=1u l=9.4u b=0
xrf7 f6  f7  VSS rppd w=1u l=9.4u b=0
xrf8 f7  FB  VSS rppd w=1u l=9.4u b=0

* Rg, FB to VSS
xrg1 FB  g1  VSS rppd w=1u l=9.4u b=0
xrg2 g1  g2  VSS rppd w=1u l=9.4u b=0
xrg3 g2  g3  VSS rppd w=1u l=9.4u b=0
xrg4 g3  g4  VSS rppd w=1u l=9.4u b=0
xrg5 g4  g5  VSS rppd w=1u l=9.4u b=0
xrg6 g5  g6  VSS rppd w=1u l=9.4u b=0
xrg7 g6  g7  VSS rppd w=1u l=9.4u b=0
xrg8 g7  VSS VSS rppd w=1u l=9.4u b=0

* Cf and Cg halve DRIVE at high frequency as Rf and Rg halve OUT at DC, so above about
* 2 MHz the loop is taken from the pair side of the isolation resistor
xcf DRIVE FB cap_cmim w=51.6u l=51.6u   $ 4 pF, its corner with Rf || Rg sits well below the 7 MHz crossover
xcg FB  VSS  cap_cmim w=51.6u l=51.6u   $ equal to xcf, as Rg equals Rf

* wire load
xwfb FB VSS cparasitic c=10f

.ends seine_divider
