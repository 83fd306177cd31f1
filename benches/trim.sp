* trim: input-referred offset at every code, range from code 16 and mean step
.include ../netlist/seine_drive.spice

vsup vdd 0 {vdd}

* mid-scale input through 1 kOhm
vsrc src 0 0.75
rsrc src inp 1k

* trim pins at CMOS levels, decoded from the swept code
vcode code 0 16
bt4 t4 0 v = {vdd} * floor(v(code) / 16 + 1e-3)
bt3 t3 0 v = {vdd} * (floor(v(code) / 8 + 1e-3) - 2 * floor(v(code) / 16 + 1e-3))
bt2 t2 0 v = {vdd} * (floor(v(code) / 4 + 1e-3) - 2 * floor(v(code) / 8 + 1e-3))
bt1 t1 0 v = {vdd} * (floor(v(code) / 2 + 1e-3) - 2 * floor(v(code) / 4 + 1e-3))
bt0 t0 0 v = {vdd} * (floor(v(code) + 1e-3) - 2 * floor(v(code) / 2 + 1e-3))
xdut vdd 0 inp out t4 t3 t2 t1 t0 seine_drive

* rated load
rload out mid 10k
cload out mid 20p
vmid mid 0 1.5

.option method=gear reltol=1e-4
.control
dc vcode 0 31 1
let offset_mv = (v(out) / 2 - v(inp)) * 1000
let bit_sum = v(t4) * 16 + v(t3) * 8 + v(t2) * 4 + v(t1) * 2 + v(t0)
let decode_error = vecmax(abs(bit_sum / v(vdd) - v(code)))
let toward_0 = abs(offset_mv[0] - offset_mv[16])
let toward_31 = abs(offset_mv[31] - offset_mv[16])
let trim_range_mv = toward_0
if toward_31 < toward_0
  let trim_range_mv = toward_31
end
let trim_lsb_mv = abs(offset_mv[31] - offset_mv[0]) / 31
let step_15_16_mv = offset_mv[16] - offset_mv[15]
let offset_code16_mv = offset_mv[16]
print decode_error trim_range_mv trim_lsb_mv step_15_16_mv offset_code16_mv toward_0 toward_31
print offset_mv
wrdata trim_offset.dat offset_mv
.endc
.end
