.subckt lobar_core basep basen colp coln emitp emitn rep ren gnd

* oscillator pair
xq1 colp basep emitp gnd npn13G2 Nx=8
xq2 coln basen emitn gnd npn13G2 Nx=8

* base-emitter swamping caps
xc1p basep emitp cap_cmim w=8.75u l=8.75u
xc1n basen emitn cap_cmim w=8.75u l=8.75u

* emitter caps
xcep emitp gnd cap_cmim w=13u l=13u
xcen emitn gnd cap_cmim w=13u l=13u

* emitter resistors
xrep rep gnd gnd rsil w=4u l=14.7u
xren ren gnd gnd rsil w=4u l=14.7u
.ends lobar_core
