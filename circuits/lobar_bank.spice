* The bank switch width follows the unit cap area, which holds Q_on and the on/off ratio and moves only the step.
.subckt lobar_bank basep basen band0 band1 band2 voff gnd
+ unit_side=1.8u unit_width={0.71e6*unit_side*unit_side}

* band bit 0
xcapb0c1p basep b0c1p cap_cmim w={unit_side} l={unit_side} $ 5.2 fF, 5.5 fF step per side for two units
xcapb0c1n basen b0c1n cap_cmim w={unit_side} l={unit_side} $ as xcapb0c1p
xswb0c1 b0c1p band0 b0c1n gnd sg13_lv_nmos w={unit_width} l=0.13u ng=2 $ 2.3 um in two fingers, q on 2.75 at ratio 2.9 at tt
xpullb0c1p b0c1p lev0 gnd rhigh w=0.5u l=7.7u $ 25 kohm of rhigh in a third of the area of 10 kohm rppd, so a third of its capacitance
xpullb0c1n b0c1n lev0 gnd rhigh w=0.5u l=7.7u $ as xpullb0c1p
xcapb0c2p basep b0c2p cap_cmim w={unit_side} l={unit_side} $ unit cell
xcapb0c2n basen b0c2n cap_cmim w={unit_side} l={unit_side} $ unit cell
xswb0c2 b0c2p band0 b0c2n gnd sg13_lv_nmos w={unit_width} l=0.13u ng=2 $ unit cell
xpullb0c2p b0c2p lev0 gnd rhigh w=0.5u l=7.7u $ unit cell
xpullb0c2n b0c2n lev0 gnd rhigh w=0.5u l=7.7u $ unit cell

* band bit 1
xcapb1c1p basep b1c1p cap_cmim w={unit_side} l={unit_side} $ unit cell
xcapb1c1n basen b1c1n cap_cmim w={unit_side} l={unit_side} $ unit cell
xswb1c1 b1c1p band1 b1c1n gnd sg13_lv_nmos w={unit_width} l=0.13u ng=2 $ unit cell
xpullb1c1p b1c1p lev1 gnd rhigh w=0.5u l=7.7u $ unit cell
xpullb1c1n b1c1n lev1 gnd rhigh w=0.5u l=7.7u $ unit cell
xcapb1c2p basep b1c2p cap_cmim w={unit_side} l={unit_side} $ unit cell
xcapb1c2n basen b1c2n cap_cmim w={unit_side} l={unit_side} $ unit cell
xswb1c2 b1c2p band1 b1c2n gnd sg13_lv_nmos w={unit_width} l=0.13u ng=2 $ unit cell
xpullb1c2p b1c2p lev1 gnd rhigh w=0.5u l=7.7u $ unit cell
xpullb1c2n b1c2n lev1 gnd rhigh w=0.5u l=7.7u $ unit cell
xcapb1c3p basep b1c3p cap_cmim w={unit_side} l={unit_side} $ unit cell
xcapb1c3n basen b1c3n cap_cmim w={unit_side} l={unit_side} $ unit cell
xswb1c3 b1c3p band1 b1c3n gnd sg13_lv_nmos w={unit_width} l=0.13u ng=2 $ unit cell
xpullb1c3p b1c3p lev1 gnd rhigh w=0.5u l=7.7u $ unit cell
xpullb1c3n b1c3n lev1 gnd rhigh w=0.5u l=7.7u $ unit cell
xcapb1c4p basep b1c4p cap_cmim w={unit_side} l={unit_side} $ unit cell
xcapb1c4n basen b1c4n cap_cmim w={unit_side} l={unit_side} $ unit cell
xswb1c4 b1c4p band1 b1c4n gnd sg13_lv_nmos w={unit_width} l=0.13u ng=2 $ unit cell
xpullb1c4p b1c4p lev1 gnd rhigh w=0.5u l=7.7u $ unit cell
xpullb1c4n b1c4n lev1 gnd rhigh w=0.5u l=7.7u $ unit cell

* band bit 2
xcapb2c1p basep b2c1p cap_cmim w={unit_side} l={unit_side} $ unit cell
xcapb2c1n basen b2c1n cap_cmim w={unit_side} l={unit_side} $ unit cell
xswb2c1 b2c1p band2 b2c1n gnd sg13_lv_nmos w={unit_width} l=0.13u ng=2 $ unit cell
xpullb2c1p b2c1p lev2 gnd rhigh w=0.5u l=7.7u $ unit cell
xpullb2c1n b2c1n lev2 gnd rhigh w=0.5u l=7.7u $ unit cell
xcapb2c2p basep b2c2p cap_cmim w={unit_side} l={unit_side} $ unit cell
xcapb2c2n basen b2c2n cap_cmim w={unit_side} l={unit_side} $ unit cell
xswb2c2 b2c2p band2 b2c2n gnd sg13_lv_nmos w={unit_width} l=0.13u ng=2 $ unit cell
xpullb2c2p b2c2p lev2 gnd rhigh w=0.5u l=7.7u $ unit cell
xpullb2c2n b2c2n lev2 gnd rhigh w=0.5u l=7.7u $ unit cell
xcapb2c3p basep b2c3p cap_cmim w={unit_side} l={unit_side} $ unit cell
xcapb2c3n basen b2c3n cap_cmim w={unit_side} l={unit_side} $ unit cell
xswb2c3 b2c3p band2 b2c3n gnd sg13_lv_nmos w={unit_width} l=0.13u ng=2 $ unit cell
xpullb2c3p b2c3p lev2 gnd rhigh w=0.5u l=7.7u $ unit cell
xpullb2c3n b2c3n lev2 gnd rhigh w=0.5u l=7.7u $ unit cell
xcapb2c4p basep b2c4p cap_cmim w={unit_side} l={unit_side} $ unit cell
xcapb2c4n basen b2c4n cap_cmim w={unit_side} l={unit_side} $ unit cell
xswb2c4 b2c4p band2 b2c4n gnd sg13_lv_nmos w={unit_width} l=0.13u ng=2 $ unit cell
xpullb2c4p b2c4p lev2 gnd rhigh w=0.5u l=7.7u $ unit cell
xpullb2c4n b2c4n lev2 gnd rhigh w=0.5u l=7.7u $ unit cell
xcapb2c5p basep b2c5p cap_cmim w={unit_side} l={unit_side} $ unit cell
xcapb2c5n basen b2c5n cap_cmim w={unit_side} l={unit_side} $ unit cell
xswb2c5 b2c5p band2 b2c5n gnd sg13_lv_nmos w={unit_width} l=0.13u ng=2 $ unit cell
xpullb2c5p b2c5p lev2 gnd rhigh w=0.5u l=7.7u $ unit cell
xpullb2c5n b2c5n lev2 gnd rhigh w=0.5u l=7.7u $ unit cell
xcapb2c6p basep b2c6p cap_cmim w={unit_side} l={unit_side} $ unit cell
xcapb2c6n basen b2c6n cap_cmim w={unit_side} l={unit_side} $ unit cell
xswb2c6 b2c6p band2 b2c6n gnd sg13_lv_nmos w={unit_width} l=0.13u ng=2 $ unit cell
xpullb2c6p b2c6p lev2 gnd rhigh w=0.5u l=7.7u $ unit cell
xpullb2c6n b2c6n lev2 gnd rhigh w=0.5u l=7.7u $ unit cell
xcapb2c7p basep b2c7p cap_cmim w={unit_side} l={unit_side} $ unit cell
xcapb2c7n basen b2c7n cap_cmim w={unit_side} l={unit_side} $ unit cell
xswb2c7 b2c7p band2 b2c7n gnd sg13_lv_nmos w={unit_width} l=0.13u ng=2 $ unit cell
xpullb2c7p b2c7p lev2 gnd rhigh w=0.5u l=7.7u $ unit cell
xpullb2c7n b2c7n lev2 gnd rhigh w=0.5u l=7.7u $ unit cell
xcapb2c8p basep b2c8p cap_cmim w={unit_side} l={unit_side} $ unit cell
xcapb2c8n basen b2c8n cap_cmim w={unit_side} l={unit_side} $ unit cell
xswb2c8 b2c8p band2 b2c8n gnd sg13_lv_nmos w={unit_width} l=0.13u ng=2 $ unit cell
xpullb2c8p b2c8p lev2 gnd rhigh w=0.5u l=7.7u $ unit cell
xpullb2c8n b2c8n lev2 gnd rhigh w=0.5u l=7.7u $ unit cell

* off-state levels
* An off unit's switch nodes sit at voff, so its drain junctions stay reverse biased over the swing and
* its switch capacitance drops. An on bit grounds its level.
xroff0 voff lev0 gnd rppd w=0.5u l=40u $ 20 kohm, about 40 ua per on bit at 27 c
xmlev0 lev0 band0 gnd gnd sg13_lv_nmos w=1u l=0.13u $ on-unit nodes within 30 mv of ground
xroff1 voff lev1 gnd rppd w=0.5u l=40u
xmlev1 lev1 band1 gnd gnd sg13_lv_nmos w=1u l=0.13u
xroff2 voff lev2 gnd rppd w=0.5u l=40u
xmlev2 lev2 band2 gnd gnd sg13_lv_nmos w=1u l=0.13u

xcapd1p gnd gnd cap_cmim w=1.8u l=1.8u $ dummy unit above the bank
xcapd1n gnd gnd cap_cmim w=1.8u l=1.8u $ dummy unit above the bank
xswd1 gnd gnd gnd gnd sg13_lv_nmos w=2.3u l=0.13u ng=2 $ dummy unit above the bank
xpulld1p gnd gnd gnd rhigh w=0.5u l=7.7u $ dummy unit above the bank
xpulld1n gnd gnd gnd rhigh w=0.5u l=7.7u $ dummy unit above the bank
xcapd2p gnd gnd cap_cmim w=1.8u l=1.8u $ dummy unit below the bank
xcapd2n gnd gnd cap_cmim w=1.8u l=1.8u $ dummy unit below the bank
xswd2 gnd gnd gnd gnd sg13_lv_nmos w=2.3u l=0.13u ng=2 $ dummy unit below the bank
xpulld2p gnd gnd gnd rhigh w=0.5u l=7.7u $ dummy unit below the bank
xpulld2n gnd gnd gnd rhigh w=0.5u l=7.7u $ dummy unit below the bank
.ends lobar_bank
