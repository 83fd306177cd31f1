* Ideal buffer for the nulling bench, with the labelled nets gp, gn and m in xcore and drive in the top.
* gm2 = 3 mS + 1 mS (V(OUT) - 1.2 V)^2, of which 1 mS comes through gn = gp, so the smallest
* is 3 mS at 1.2 V out. Rz = 400 Ohm and Cc = 1.5 pF, so Rz gm2 is 1.2 at its smallest,
* and Cc passes 2 pi 1 kHz 1.5 pF / 3 mS = 3.14e-6 of the current into the short, in quadrature.
* With DRIVE held, OUT and FB carry no AC, so neither Riso (180 Ohm) nor Cf (4 pF) adds to it.
* At 1 Hz Cc is 1 / (2 pi 1 Hz 1.5 pF) = 1.06e11 Ohm across Rz, which reads 400 Ohm within 4e-9.
* DRIVE sits above OUT by 180 Ohm times the load current, 29 mV at 2.5 V out (0.1 mA into
* 10 kOhm to 1.5 V and 62.5 uA into the divider), which is why gm2 follows OUT and not DRIVE.

.subckt ideal_core INP FB OUT DRIVE VSS
* summing stage, 1 mS into 1 MOhm at gp
gsum gp VSS INP FB 1m
rsum gp bias 1meg
vbias bias VSS 1.5

egate gn VSS gp VSS 1

* output pair
bpmos DRIVE VSS i = (2m + 1m * (v(OUT, VSS) - 1.2) ^ 2) * (v(gp, VSS) - 1.5)
bnmos DRIVE VSS i = 1m * (v(gn, VSS) - 1.5)

* Miller branch
rz gp m 400
cc m DRIVE 1.5p

* load isolation
riso DRIVE OUT 180
.ends ideal_core

.subckt seine_drive VDD VSS INP OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xcore INP fb OUT drive VSS ideal_core
rtop OUT fb 20k
rbottom fb VSS 20k
cf drive fb 4p
cg fb VSS 4p
.ends seine_drive
