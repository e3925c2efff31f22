* off-state levels
* An off unit's switch nodes sit at voff, so its drain junctions stay reverse biased over the swing and
* its switch capacitance drops. An on bit grounds its level.
.subckt lobar_bank_level voff band0 band1 band2 lev0 lev1 lev2 gnd
xroff0 voff lev0 gnd rppd w=0.5u l=40u $ 20 kohm, about 40 ua per on bit at 27 c
xmlev0 lev0 band0 gnd gnd sg13_lv_nmos w=1u l=0.13u $ on-unit nodes within 30 mv of ground
xroff1 voff lev1 gnd rppd w=0.5u l=40u $ as xroff0
xmlev1 lev1 band1 gnd gnd sg13_lv_nmos w=1u l=0.13u $ as xmlev0
xroff2 voff lev2 gnd rppd w=0.5u l=40u $ as xroff0
xmlev2 lev2 band2 gnd gnd sg13_lv_nmos w=1u l=0.13u $ as xmlev0
.ends lobar_bank_level
