* lumped inductor, series loss for q = 10 at 77 GHz
.subckt inductor a b l=22p q=10 f0=77g
l1 a mid {l}
r1 mid b {6.2832*f0*l/q}
.ends inductor
