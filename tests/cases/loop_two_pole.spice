* Ideal two-pole amplifier for the loop bench, A_d = 1e5 with poles at 100 Hz and 7.5 MHz,
* behind an ideal 20k/20k divider, so T(f) = 5e4 / ((1 + jf/100) (1 + jf/7.5e6)).
* Well above 100 Hz, |T| = 1 where u sqrt(1 + u^2) = 5e6 / 7.5e6 with u = f / 7.5e6, so u^2 = 1/3,
* the crossover is 4.330 MHz and the phase there is -(90 - 0.0013) - 30 degrees.
* The phase margin is 60.0 degrees and A_d reads 100.0 dB.

bdifference first 0 v = 1e5 * (v(inp) - v(inn))
rfirst first firstpole 1k
cfirst firstpole 0 1.591549e-6
ebuffer second 0 firstpole 0 1
rsecond second secondpole 1k
csecond secondpole 0 2.122066e-11
eoutput out 0 secondpole 0 1

* 1 GOhm at each input keeps the current injection's return ratio finite
rinp inp 0 1g
rinn inn 0 1g

rtop out fb 20k
rbottom fb 0 20k
