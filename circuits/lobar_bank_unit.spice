* The bank switch width follows the unit cap area, which holds Q_on and the on/off ratio and moves only the step.
.subckt lobar_bank_unit basep basen gate lev gnd
+ unit_side=1.8u unit_width={0.71e6*unit_side*unit_side}
xcapp basep swp cap_cmim w={unit_side} l={unit_side} $ 5.2 fF, 5.5 fF step per side for two units
xcapn basen swn cap_cmim w={unit_side} l={unit_side} $ as xcapp
xsw swp gate swn gnd sg13_lv_nmos w={unit_width} l=0.13u ng=2 $ 2.3 um in two fingers, q on 2.75 at ratio 2.9 at tt on the schematic; the drawn switch nodes lower the ratio
xpullp swp lev gnd rhigh w=0.5u l=7.7u $ 25 kohm of rhigh in a third of the area of 10 kohm rppd, so a third of its capacitance
xpulln swn lev gnd rhigh w=0.5u l=7.7u $ as xpullp
.ends lobar_bank_unit
