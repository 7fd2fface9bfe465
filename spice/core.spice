* Resonator core, the drawn cell: both active inductors, the negative conductance and the DAC unit array

.subckt core tp tn b5 b4 b3 b2 b1 b0 b5n b4n b3n b2n b1n b0n pu sx j1 j1c j2 vbp deg en enb vdda vss
xarr b5 b4 b3 b2 b1 b0 b5n b4n b3n b2n b1n b0n pu sx vdda vss dac_array
xlp tp vbp j1 j2 j1c vdda vss active_inductor
xln tn vbp j1 j2 j1c vdda vss active_inductor
xneg tp tn deg en enb j1 j1c j2 vdda vss neg_gm
.ends core
