.subckt lobar_core basep basen colp coln emitp emitn rep ren ret gnd

* oscillator pair
xq1 colp basep emitp gnd npn13G2 Nx=10 ; the largest single device, negative conductance follows emitter area
xq2 coln basen emitn gnd npn13G2 Nx=10 ; as xq1

* base-emitter swamping caps
xc1p basep emitp cap_cmim w=9u l=9u ; 124 ff, k near 3.3 against the 54 ff terminal c_be
xc1n basen emitn cap_cmim w=9u l=9u ; as xc1p

* emitter caps
xcep emitp ret cap_cmim w=13u l=13u ; 254 ff, most start-up margin of 8 to 18 um
xcen emitn ret cap_cmim w=13u l=13u ; as xcep

* emitter resistors
xrep rep gnd gnd rsil w=4u l=40u ; 76 ohm sets 7 ma at code 0, the legs add the rest
xren ren gnd gnd rsil w=4u l=40u ; as xrep
.ends lobar_core
