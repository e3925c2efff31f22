.subckt lobar_bias iref en vbb vgb vcas vcc gnd

* enable inverter
xrinv vcc enb gnd rhigh w=0.5u l=30u
xminv enb en gnd gnd sg13_hv_nmos w=1u l=0.45u

* core base reference
xqref iref vbb eref gnd npn13G2 Nx=1
xrref eref gnd gnd rsil w=0.5u l=85u
xmfb gnd iref vbb vbb sg13_lv_pmos w=40u l=0.13u ng=8
xmup vbb pg vcc vcc sg13_lv_pmos w=20u l=0.5u ng=4
xqkick iref iref vbb gnd npn13G2 Nx=1

* derived current
xqx pg vbb ex gnd npn13G2 Nx=1
xrx ex gnd gnd rsil w=0.5u l=220u
xmpg pg pg vcc vcc sg13_lv_pmos w=20u l=0.5u ng=4

* buffer gate bias
xmgo vgb pg vcc vcc sg13_lv_pmos w=20u l=0.5u ng=4
xmgd vgb vgb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1

* cascode base reference
xmco ycas pg vcc vcc sg13_lv_pmos w=20u l=0.5u ng=4
xqc ycas vcas ec gnd npn13G2 Nx=1
xrc ec gnd gnd rppd w=1u l=11u
xmfc gnd ycas vcas vcas sg13_lv_pmos w=40u l=0.13u ng=8
xmcup vcas pg vcc vcc sg13_lv_pmos w=20u l=0.5u ng=4

* disable clamps
xmsi iref enb gnd gnd sg13_hv_nmos w=4u l=0.45u
xmsb vbb enb gnd gnd sg13_hv_nmos w=2u l=0.45u
xmsg vgb enb gnd gnd sg13_hv_nmos w=1u l=0.45u
xmsc vcas enb gnd gnd sg13_hv_nmos w=2u l=0.45u
xmsy ycas enb gnd gnd sg13_hv_nmos w=1u l=0.45u

.ends lobar_bias
