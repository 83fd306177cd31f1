* trim_dac: seine_trim alone, 2 uA reference sink, folding nodes held at 0.4 V
.include ../../netlist/seine_trim.spice

.param code=16
.param vfold=0.4
.csparam code={code}

vsup vdd 0 {vdd}
iref ib_trim 0 2u

* folding nodes, 0 V ammeters read the DAC current
vfold fold 0 {vfold}
vma fold_a fold 0
vmb fold_b fold 0

* pins from the code
vt4 trim4 0 {vdd*floor(code/16)}
vt3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt0 trim0 0 {vdd*(code - 2*floor(code/2))}

xdut vdd 0 trim4 trim3 trim2 trim1 trim0 ib_trim fold_a fold_b seine_trim

* A 1e15 Ohm shunt on every node keeps op from falling back to a transient at -40 C,
* where the pin latches and an idle cascode leave nodes with almost no conductance.
.option method=gear reltol=1e-4 rshunt=1e15
.control
op
set home = $curplot
let i_fold_a = i(vma) * 1e9
let i_fold_b = i(vmb) * 1e9
let diff = i_fold_a - i_fold_b
let unit = (i_fold_a + i_fold_b) / 32
let i_supply = -i(vsup) * 1e6
let rail = v(xdut.vlo)
let supply = v(vdd)
let pin_current = vector(5)
let pin_current[0] = abs(i(vt0))
let pin_current[1] = abs(i(vt1))
let pin_current[2] = abs(i(vt2))
let pin_current[3] = abs(i(vt3))
let pin_current[4] = abs(i(vt4))
let i_pin_max = vecmax(pin_current) * 1e9

* every code, pins set one by one
let code_diff = vector(32)
let code_vgs = vector(32)
let code_vgd = vector(32)
let step = vector(31)
let index = 0
while index < 32
  let rest = index
  foreach bit 4 3 2 1 0
    let weight = 2^$bit
    let level = supply * floor(rest / weight)
    let rest = rest - weight * floor(rest / weight)
    alter vt$bit dc = $&level
  end
  op
  set last = $curplot

  * gate-source and gate-drain of every device, either end taken for the pass devices
  let top = v(vdd)
  let low = v(xdut.vlo)
  let bias = v(ib_trim)
  let cascode = v(xdut.nref)
  let source_side = vector(9)
  let source_side[0] = abs(bias - top)
  let source_side[1] = abs(top - v(xdut.rmid))
  let source_side[2] = abs(v(xdut.rmid) - low)
  let source_side[3] = abs(cascode)
  let source_side[4] = abs(low - v(xdut.csf))
  let source_side[5] = abs(cascode - v(xdut.sa))
  let source_side[6] = abs(cascode - v(xdut.sb))
  let source_side[7] = 0
  let source_side[8] = 0
  let drain_side = vector(9)
  let drain_side[0] = abs(bias - v(xdut.csf))
  let drain_side[1] = abs(bias - cascode)
  let drain_side[2] = abs(cascode - low)
  let drain_side[3] = abs(low - v(xdut.sb))
  let drain_side[4] = abs(cascode - v(fold_a))
  let drain_side[5] = abs(cascode - v(fold_b))
  let drain_side[6] = 0
  let drain_side[7] = 0
  let drain_side[8] = 0
  let vgs_here = vecmax(source_side)
  let vgd_here = vecmax(drain_side)
  foreach bit 0 1 2 3 4
    let gate_a = v(xdut.ga$bit)
    let gate_b = v(xdut.gb$bit)
    let shifted = v(xdut.t$bit)
    let common = v(xdut.cs$bit)
    let pin = v(trim$bit)
    let source_side[0] = abs(gate_a - common)
    let source_side[1] = abs(gate_b - common)
    let source_side[2] = abs(low - pin)
    let source_side[3] = abs(low - shifted)
    let source_side[4] = abs(gate_a - low)
    let source_side[5] = abs(shifted - top)
    let source_side[6] = abs(shifted - low)
    let source_side[7] = abs(gate_a - top)
    let source_side[8] = 0
    let drain_side[0] = abs(gate_a - v(xdut.sa))
    let drain_side[1] = abs(gate_b - v(xdut.sb))
    let drain_side[2] = abs(low - pin)
    let drain_side[3] = abs(gate_a - shifted)
    let drain_side[4] = abs(shifted - gate_a)
    let drain_side[5] = abs(gate_a - gate_b)
    let drain_side[6] = abs(bias - common)
    let worst = vecmax(source_side)
    let vgs_here = vgs_here + (worst - vgs_here) * (worst gt vgs_here)
    let worst = vecmax(drain_side)
    let vgd_here = vgd_here + (worst - vgd_here) * (worst gt vgd_here)
  end
  let diff_here = (i(vma) - i(vmb)) * 1e9

  setplot $home
  let code_diff[$&index] = {$last}.diff_here
  let code_vgs[$&index] = {$last}.vgs_here
  let code_vgd[$&index] = {$last}.vgd_here
  destroy $last
  let index = index + 1
end

let index = 1
while index < 32
  let step[$&index - 1] = code_diff[$&index] - code_diff[$&index - 1]
  let index = index + 1
end
let step_mean = mean(step)
let step_min = vecmin(step)
let step_max = vecmax(step)
let step_15_16 = step[15]
let dnl_15_16 = step_15_16 / step_mean - 1
let vgs_max = vecmax(code_vgs)
let vgd_max = vecmax(code_vgd)

print code i_fold_a i_fold_b diff unit i_supply i_pin_max rail vgs_max vgd_max
print code_diff step
print step_mean step_min step_max step_15_16 dnl_15_16
.endc
.end
