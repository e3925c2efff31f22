* lumped inductor, series loss for q = 10 at 77 GHz
.subckt inductor a b l=22p q=10 f0=77g
l1 a mid {l}
r1 mid b {6.2832*f0*l/q}
.ends inductor

* wiring strap of a drawn path, its inductance and dc resistance from the layout's estimate
.subckt strap a b l=1p r=0.01
l1 a mid {l}
r1 mid b {r}
.ends strap
