* nulling: Rz times the output-stage gm, from both output gates, the Rz-Cc node and OUT at five output levels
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

.option method=gear reltol=1e-4
.control
save v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.xcore.m) v(out)
foreach step 1 2 3 4 5
  let level = 0.25 * $step
  alter vsrc dc=$&level
  ac dec 10 10k 20meg
  let gate_re = real(v(xdut.xcore.gp))
  let gate_im = imag(v(xdut.xcore.gp))
  let ngate_re = real(v(xdut.xcore.gn))
  let ngate_im = imag(v(xdut.xcore.gn))
  let node_re = real(v(xdut.xcore.m))
  let node_im = imag(v(xdut.xcore.m))
  let out_re = real(v(out))
  let out_im = imag(v(out))
  wrdata nulling_$step gate_re gate_im ngate_re ngate_im node_re node_im out_re out_im
end
.endc
.end
