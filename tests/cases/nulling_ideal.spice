* Ideal buffer for the nulling bench, with the labelled nets gp, gn and m in xcore.
* gm2 = 3 mS + 1 mS (V(OUT) - 1.2 V)^2, of which 1 mS comes through gn = gp, so the smallest
* is 3 mS at 1.2 V out. Rz = 400 Ohm and Cc = 1.5 pF, so Rz gm2 is 1.2 at its smallest,
* and Cc passes 2 pi 1 kHz 1.5 pF / 3 mS = 3.14e-6 of the current into the short, in quadrature.

.subckt ideal_core INP FB OUT VSS
* summing stage, 1 mS into 1 MOhm at gp
gsum gp VSS INP FB 1m
rsum gp bias 1meg
vbias bias VSS 1.5

egate gn VSS gp VSS 1

* output pair
bpmos OUT VSS i = (2m + 1m * (v(OUT, VSS) - 1.2) ^ 2) * (v(gp, VSS) - 1.5)
bnmos OUT VSS i = 1m * (v(gn, VSS) - 1.5)

* Miller branch
rz gp m 400
cc m OUT 1.5p
.ends ideal_core

.subckt seine_drive VDD VSS INP OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xcore INP fb OUT VSS ideal_core
rtop OUT fb 20k
rbottom fb VSS 20k
.ends seine_drive
