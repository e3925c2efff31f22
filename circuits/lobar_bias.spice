.subckt lobar_bias iref en vbb vgb vcas vcc gnd
r1 iref gnd 1k
r2 vbb gnd 1k
r3 vgb gnd 1k
r4 vcas gnd 1k
r5 en gnd 1meg
r6 vcc gnd 1meg
.ends lobar_bias
