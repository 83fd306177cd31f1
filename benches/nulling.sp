* nulling: Rz and the output-stage gm2 from labelled nets, OUT held at 0.5 to 2.5 V in 0.1 V steps
.include ../netlist/seine_drive.spice

vsup vdd 0 {vdd}

* input through 1 kOhm, stepped 0.25 to 1.25 V below
vsrc src 0 dc 0.25 ac 1
rsrc src inp 1k

* code 16
xdut vdd 0 inp out vdd 0 0 0 0 seine_drive

* rated load
rload out mid 10k
cload out mid 20p
vmid mid 0 1.5

* AC short at OUT, open at DC, so the loop still sets the level and FB is AC ground
chold out hold 1
vshort hold 0 dc 0

* No nodesets here, unlike the loop and THD benches: with them ngspice 45 crashes in the
* transfer-function run below. At ss_cold one operating point takes the transient fallback.

.option method=gear reltol=1e-4
.control
* OUT's level at each input, checked by the post script
save v(out)
dc vsrc 0.25 1.25 0.05
wrdata nulling_levels v(out)

* Rz from the extraction at three levels. At DC Cc is open and m hangs on Rz alone,
* so the resistance between m and gp is Rz. tf saves nothing under a save list, hence delete all.
delete all
foreach tenths 05 15 25
  let level = $tenths / 20
  alter vsrc dc=$&level
  tf v(xdut.xcore.m, xdut.xcore.gp) vsrc
  let rz_ohm = "output_impedance_at_v(xdut.xcore.m,xdut.xcore.gp)"
  wrdata nulling_rz_$tenths rz_ohm
end

* gm2 as the current into the short per volt at gp, with gn following through the pair.
* At 1 kHz Cc carries about 2e-6 of that current, in quadrature, so the real part drops it.
* The post script prints the whole quadrature share, gn's lag and the gate-drain capacitance included.
save v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.xcore.m) v(out) i(vshort)
foreach tenths 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25
  let level = $tenths / 20
  alter vsrc dc=$&level
  ac lin 1 1k 1k
  let gate_re = real(v(xdut.xcore.gp))
  let gate_im = imag(v(xdut.xcore.gp))
  let ngate_re = real(v(xdut.xcore.gn))
  let ngate_im = imag(v(xdut.xcore.gn))
  let node_re = real(v(xdut.xcore.m))
  let node_im = imag(v(xdut.xcore.m))
  let out_re = real(v(out))
  let out_im = imag(v(out))
  let short_re = real(i(vshort))
  let short_im = imag(i(vshort))
  wrdata nulling_$tenths gate_re gate_im ngate_re ngate_im node_re node_im out_re out_im short_re short_im
end
.endc
.end
