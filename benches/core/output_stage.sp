* output_stage: HD2 and HD3 of seine_core's output stage at 100 kHz and 2 Vpp, driven at its gate with Cc and the rated load
.include ../../netlist/seine_core.spice

vsup vdd 0 {vdd}

* ideal bias and input-pair currents, at their nominal values
ibias_p ib_core_p 0 10u
ibias_n vdd ib_core_n 10u
ipair_a vdd fold_a 20u
ipair_b vdd fold_b 20u
xcore vdd 0 fold_a fold_b out drive ib_core_p ib_core_n seine_core

* the divider's 40 kOhm, Cf in series with Cg from DRIVE, and the rated load
rdivider out 0 40k
cdivider drive 0 2p
rload out mid 10k
cload out mid 20p
vmid mid 0 1.5

* Signal current into FOLD_B, starting as a cosine, because Cc integrates it and a sine
* start would leave OUT a whole amplitude off centre. icancel takes the cosine's first
* value out of the operating point.
isig fold_b 0 dc 0 ac 1 sin(0 1u 100k 0 0 90)
icancel 0 fold_b pwl(0 1u 1n 0)

* DC servo onto FOLD_A, open in the operating point and frozen through the transient.
* Its current is bounded, because an unbounded servo also solves with OUT at a rail.
eerror error 0 out mid 1000
rservo error hold 1meg
cservo hold 0 1
bservo fold_a 0 i = 5u * tanh(v(hold))

.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7
.control
* drive sized for 1 V peak at OUT
ac lin 1 100k 100k
let amplitude = 1 / mag(v(out))
alter @isig[sin] = [ 0 $&amplitude 100k 0 0 90 ]
alter @icancel[pwl] = [ 0 $&amplitude 1n 0 ]
print amplitude

save v(out)
tran 2n 60u 0 5n
wrdata output_stage.dat v(out)
.endc
.end
