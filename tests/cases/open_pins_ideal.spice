* Ideal stand-in for the open-pin bench: an offset of 0.25 mV + 0.7 mV per code away from 16,
* so OUT = 2 INP + 2 offset. Each pin reads high above VDD/2. The pulls below are the right
* ones (TRIM4 up, the rest down, 1 MOhm each) and the tests swap them for faulty ones.
* ga4 inverts TRIM4 between VDD and vlo through 50 ns, so it crosses halfway 34.66 ns after
* the pin, and gb4 inverts ga4 the same way, 69.31 ns after the pin. vlo sits 1.9 V below VDD
* and steps up by 0.2 V at 210 us, during the toggle.

xdut vdd 0 inp out t4 t3 t2 t1 t0 open_pins_ideal

.subckt open_pins_ideal VDD VSS INP OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xtrim VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 code open_pins_ideal_trim
bout OUT VSS v = 2 * v(INP) + 2e-3 * (0.25 + 0.7 * (v(code) - 16))

* pulls
rpull4 TRIM4 VDD 1meg
rpull3 TRIM3 VSS 1meg
rpull2 TRIM2 VSS 1meg
rpull1 TRIM1 VSS 1meg
rpull0 TRIM0 VSS 1meg
.ends open_pins_ideal

.subckt open_pins_ideal_trim VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CODE
bcode CODE VSS v = 16 / (1 + exp(50 * (v(VDD) / 2 - v(TRIM4)))) + 8 / (1 + exp(50 * (v(VDD) / 2 - v(TRIM3))))
+ + 4 / (1 + exp(50 * (v(VDD) / 2 - v(TRIM2)))) + 2 / (1 + exp(50 * (v(VDD) / 2 - v(TRIM1))))
+ + 1 / (1 + exp(50 * (v(VDD) / 2 - v(TRIM0))))

* rail and the switch gate of bit 4
vpump pump VSS pwl(0 0 210u 0 210.001u 0.2)
bvlo vlo VSS v = v(VDD) - 1.9 + v(pump)
bswitch ga4_step VSS v = v(vlo) + (v(VDD) - v(vlo)) / (1 + exp(50 * (v(TRIM4) - v(VDD) / 2)))
rga4 ga4_step ga4 50k
cga4 ga4 VSS 1p
bswitch_b gb4_step VSS v = v(vlo) + (v(VDD) - v(vlo)) / (1 + exp(50 * (v(ga4) - (v(VDD) + v(vlo)) / 2)))
rgb4 gb4_step gb4 50k
cgb4 gb4 VSS 1p
.ends open_pins_ideal_trim
