* the drawn varactor pair and bank joined at the base nodes; the straps carry the wiring
* inductance that capacitance-only extraction does not see, from the layout script's estimates
.subckt lobar_tune basep basen vtunep vtunen band0 band1 band2 voff gnd

* varactor pair
xvar varbp varbn vtunep vtunen gnd lobar_var
* var_base: mean of the six columns' paths from the base port through plate, junction and cathode sheet to the axis
xs_var_base_p basep varbp strap l=2.08p r=0.0460
xs_var_base_n basen varbn strap l=2.08p r=0.0460

* band bank
xbank bankbp bankbn band0 band1 band2 voff gnd lobar_bank
xs_bank_base_p basep bankbp strap l=0.01p r=0.001
xs_bank_base_n basen bankbn strap l=0.01p r=0.001

.ends lobar_tune
