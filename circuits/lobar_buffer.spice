.subckt lobar_buffer inp inn sourcep sourcen outp outn vgb vcas gnd

* input coupling
xccp inp gp cap_cmim w=12u l=12u               ; 216 ff against about 60 ff of gate
xccn inn gn cap_cmim w=12u l=12u               ; 216 ff against about 60 ff of gate
xrgp vgb gp gnd rppd w=0.5u l=3.6u              ; about 2 kohm, 0.5 ns gate bias settling, still light at 77 ghz
xrgn vgb gn gnd rppd w=0.5u l=3.6u              ; about 2 kohm, 0.5 ns gate bias settling, still light at 77 ghz

* common source
xm1p dp gp sourcep gnd sg13_lv_nmos w=40u l=0.13u ng=20   ; 8 ma at 0.2 ma/um, 2 um fingers
xm1n dn gn sourcen gnd sg13_lv_nmos w=40u l=0.13u ng=20   ; 8 ma at 0.2 ma/um, 2 um fingers

* common base
xq2p outp vcas dp gnd npn13G2 Nx=4             ; 2 ma per nx, 98% of peak ft with room for signal peaks
xq2n outn vcas dn gnd npn13G2 Nx=4             ; 2 ma per nx, 98% of peak ft with room for signal peaks
xcb vcas gnd cap_cmim w=12u l=12u              ; 216 ff, 10 ohm at 77 ghz on the shared base, 600 ff slowed vcas at enable

* wiring
xwgp gp gnd cparasitic c=2f
xwgn gn gnd cparasitic c=2f
xwdp dp gnd cparasitic c=3f
xwdn dn gnd cparasitic c=3f

.ends lobar_buffer
