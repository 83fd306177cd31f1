* output_stage: HD2 and HD3 of the class-AB output stage at 100 kHz and 2 Vpp, driven at its gate with Cc and the rated load
.include ../../netlist/seine_bias.spice
.include ../../netlist/seine_input.spice
.include ../../netlist/seine_core.spice
.include ../../netlist/seine_divider.spice
* post: python3 -m seine_drive.post output_stage

vsup vdd 0 {vdd}

* bias and a balanced input pair, so the summing stage carries its own currents
xbias    vdd 0 ib_input ib_core_p ib_core_n ib_trim seine_bias
vtrim    vdd ib_trim 0
vin      inp 0 0.75
xinput   vdd 0 ib_input inp inp fold_a fold_b seine_input
xcore    vdd 0 fold_a fold_b out drive ib_core_p ib_core_n seine_core
xdivider out fb 0 drive seine_divider

* Signal current into FOLD_B, the way the pair drives the gates. It starts as a cosine,
* because Cc integrates it and a sine start would leave OUT a whole amplitude off centre.
* icancel takes the cosine's first value out of the operating point, so the servo holds
* the balance of the idle stage.
isig fold_b 0 dc 0 ac 1 sin(0 1u 100k 0 0 90)
icancel 0 fold_b pwl(0 1u 1n 0)

* DC servo onto FOLD_A. Its filter (10^6 s) is open in the operating point, which centres OUT
* at 1.5 V, and holds its value through the 60 us transient. The current is bounded at 5 uA,
* because an unbounded servo also solves with OUT stuck at a rail and FOLD_A above VDD.
eerror error 0 out mid 1000
rservo error hold 1meg
cservo hold 0 1
bservo fold_a 0 i = 5u * tanh(v(hold))

* rated load
rload out mid 10k
cload out mid 20p
vmid mid 0 1.5

* The nodesets start the operating point near its idle state: the servo's gain of 5e9
* around OUT loses gmin and source stepping at the cold crossings, once the replicas'
* dummies are in the netlist.
.nodeset v(out)=1.5 v(hold)=0 v(xbias.ref_res)=0.2 v(xbias.ref_gate_n)=1.0 v(xbias.ref_gate_p)={vdd-1.2}

.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7 rshunt=1e15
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
