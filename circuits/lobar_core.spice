.subckt lobar_core basep basen colp coln emitp emitn rep ren retp retn gnd

* oscillator pair
xq1 colp basep emitp gnd npn13G2 Nx=10 ; the largest single device, negative conductance follows emitter area
xq2 coln basen emitn gnd npn13G2 Nx=10 ; as xq1

* base-emitter swamping caps
xc1p emitp basep cap_cmim w=4.5u l=17.95u ; 124 ff, k near 3.3 against the 54 ff terminal c_be, long and narrow so both plates feed from one side
xc1n emitn basen cap_cmim w=4.5u l=17.95u ; as xc1p

* emitter caps
xcep retp emitp cap_cmim w=8u l=21.1u ; 254 ff, most start-up margin, as tall as the hbt it covers
xcen retn emitn cap_cmim w=8u l=21.1u ; as xcep

* emitter resistors
xrep rep gnd gnd rsil w=4u l=40u ; 76 ohm sets 7 ma at code 0, the legs add the rest
xren ren gnd gnd rsil w=4u l=40u ; as xrep
.ends lobar_core
