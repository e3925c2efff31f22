.subckt lobar_core basep basen colp coln emitp emitn rep ren gnd

* oscillator pair
xq1 colp basep emitp gnd npn13G2 Nx=6
xq2 coln basen emitn gnd npn13G2 Nx=6

* base-emitter swamping caps
xc1p basep emitp cap_cmim w=10.8u l=10.8u
xc1n basen emitn cap_cmim w=10.8u l=10.8u

* emitter caps
xcep emitp gnd cap_cmim w=7.07u l=7.07u
xcen emitn gnd cap_cmim w=7.07u l=7.07u

* emitter resistors
xrep rep gnd gnd rsil w=4u l=20u
xren ren gnd gnd rsil w=4u l=20u
.ends lobar_core
