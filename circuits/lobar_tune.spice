* the drawn varactor pair and bank joined at the base nodes; the straps carry the wiring
* inductance that capacitance-only extraction does not see, from the layout script's estimates
.include lobar_bank.spice

.subckt lobar_tune basep basen vtunep vtunen band0 band1 band2 voff hold gnd

* varactor pair
xvar varbp varbn vtunep vtunen hold gnd lobar_var
xs_var_base_p basep varbp strap l=6.77p r=0.6034 ; mean of the paths from the base port through each junction column, its collector band and end bar to the axis
xs_var_base_n basen varbn strap l=6.77p r=0.6034 ; as xs_var_base_p

* band bank, under the varactor cell; its buses run up over that cell to the core's base ports
xs_bank_join_p basep bankbp strap l=6.55p r=0.0919 ; topmetal2 bus over the varactor cell, half the loop with the opposed n bus
xs_bank_join_n basen bankbn strap l=6.55p r=0.0919 ; as xs_bank_join_p
xbank bankbp bankbn band0 band1 band2 voff gnd lobar_bank

.ends lobar_tune
