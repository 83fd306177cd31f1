* seine_drive: top level, wiring only

.subckt seine_drive VDD VSS INP OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xbias    VDD VSS ib_input ib_core_p ib_core_n ib_trim seine_bias
xinput   VDD VSS ib_input INP fb fold_a fold_b seine_input
xcore    VDD VSS fold_a fold_b OUT drive ib_core_p ib_core_n seine_core
xtrim    VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ib_trim fold_a fold_b seine_trim
xdivider OUT fb VSS drive seine_divider
.ends seine_drive
