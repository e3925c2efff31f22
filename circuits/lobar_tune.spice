* the drawn varactor pair and bank joined at the base nodes; the straps carry the wiring
* inductance that capacitance-only extraction does not see, from the layout script's estimates
.include lobar_bank.spice

.subckt lobar_tune basep basen vtunep vtunen band0 band1 band2 voff gnd

* varactor pair
xvar varbp varbn vtunep vtunen gnd lobar_var
* var_base: mean of the six columns' paths from the base port through plate, junction, collector band and end bar to the axis
xs_var_base_p basep varbp strap l=6.77p r=0.6034
xs_var_base_n basen varbn strap l=6.77p r=0.6034

* band bank, its base buses carried inside lobar_bank
xbank basep basen band0 band1 band2 voff gnd lobar_bank

.ends lobar_tune
