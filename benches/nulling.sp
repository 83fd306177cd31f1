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

* AC short at DRIVE, open at DC, so the loop still sets the level. OUT, behind the isolation
* resistor, and FB, between the divider and Cf, are then AC ground as well.
chold xdut.drive hold 1
vshort hold 0 dc 0

* Rz probe, off until the Rz runs below
irz xdut.xcore.gp xdut.xcore.m dc 0 ac 0

* The nodesets keep the operating point off the reference's zero-current solution, which
* gmin and source stepping reached at ss_cold on the core drawn before the isolation resistor.
.nodeset v(xdut.xbias.ref_res)=0.2 v(xdut.xbias.ref_gate_n)=1.0 v(xdut.xbias.ref_gate_p)={vdd-1.2}

.option method=gear reltol=1e-4
.control
save v(out) v(xdut.drive) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.xcore.m) i(vshort)

* OUT's level at each input, checked by the post script
dc vsrc 0.25 1.25 0.05
wrdata nulling_levels v(out)

* Rz at three levels, with irz taking 1 A out of gp and into m, the only AC source on.
* At 1 Hz Cc is 1e11 Ohm across about 350 Ohm, so v(m, gp) is Rz in ohms. We read it this
* way and not with tf, which is wrong after a transient operating point in this ngspice.
alter vsrc acmag=0
alter irz acmag=1
foreach tenths 05 15 25
  let level = $tenths / 20
  alter vsrc dc=$&level
  ac lin 1 1 1
  let rz_ohm = real(v(xdut.xcore.m) - v(xdut.xcore.gp))
  wrdata nulling_rz_$tenths rz_ohm
end
alter irz acmag=0
alter vsrc acmag=1

* gm2 as the current into the short per volt at gp, with gn following through the pair.
* At 1 kHz Cc carries about 2e-6 of that current, in quadrature, so the real part drops it.
* The post script prints the whole quadrature share, gn's lag and the gate-drain capacitance included.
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
  let drive_re = real(v(xdut.drive))
  let drive_im = imag(v(xdut.drive))
  let short_re = real(i(vshort))
  let short_im = imag(i(vshort))
  wrdata nulling_$tenths gate_re gate_im ngate_re ngate_im node_re node_im drive_re drive_im short_re short_im
end
.endc
.end
