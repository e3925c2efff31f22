.subckt lobar_buffer inp inn sourcep sourcen outp outn vgb vcas gnd

* input coupling
xccp inp gp cap_cmim w=12u l=12u
xccn inn gn cap_cmim w=12u l=12u
xrgp vgb gp gnd rppd w=0.5u l=10u
xrgn vgb gn gnd rppd w=0.5u l=10u

* common-source stage
xm1p dp gp sourcep gnd sg13_lv_nmos w=40u l=0.13u ng=20
xm1n dn gn sourcen gnd sg13_lv_nmos w=40u l=0.13u ng=20

* cascode
xq2p outp vcas dp gnd npn13G2 Nx=4
xq2n outn vcas dn gnd npn13G2 Nx=4
xcb vcas gnd cap_cmim w=20u l=20u

* wiring
xwgp gp gnd cparasitic c=2f
xwgn gn gnd cparasitic c=2f
xwdp dp gnd cparasitic c=3f
xwdn dn gnd cparasitic c=3f

.ends lobar_buffer
