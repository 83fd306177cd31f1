* Ideal amplifier for the loop bench, A_d = 1e5 and A_cm = 1.5 with one pole at 100 Hz, behind an
* ideal 20k/20k divider. With INP at AC ground, -v(out) / v(inn) = A_d - A_cm / 2 = 99999.25 at DC,
* which is 100.0 dB and 0.0004 dB less at 1 Hz. The closed loop's OUT / (INP - INN) is
* (2 A_d + A_cm) / (2 - A_cm) = 400003, which is 112.04 dB.

bamplifier first 0 v = 1e5 * (v(inp) - v(inn)) + 1.5 * (v(inp) + v(inn)) / 2
rfirst first firstpole 1k
cfirst firstpole 0 1.591549e-6
eoutput out 0 firstpole 0 1

* 1 GOhm at each input keeps the current injection's return ratio finite
rinp inp 0 1g
rinn inn 0 1g

rtop out fb 20k
rbottom fb 0 20k
