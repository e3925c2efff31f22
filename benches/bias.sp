lobar_bias bench
vbias vcc_b 0 {vdd}
vsup vcc 0 {vdd}
iref 0 iref 0.5m
riref iref 0 200k
ven en_drv 0 pwl(0 0 2n 0 2.05n {vdig})
ren en_drv en 1k
x1 iref en vbb vgb vcas vcc_b 0 lobar_bias

* core stand-in
vc1 vcc c1 0
rb1 vbb b1 20
xq1 c1 b1 e1 0 npn13G2 Nx=8
xre1 e1 0 0 rsil w=4u l=25u
rb2 vbb b2 20
xq2 vcc b2 e2 0 npn13G2 Nx=8
xre2 e2 0 0 rsil w=4u l=25u

* buffer stand-in
vd1 vd1 0 0.5
xrg1 vgb g1 0 rppd w=0.5u l=20u
xm1 vd1 g1 0 0 sg13_lv_nmos w=40u l=0.13u ng=20
vd2 vd2 0 0.5
xrg2 vgb g2 0 rppd w=0.5u l=20u
xm2 vd2 g2 0 0 sg13_lv_nmos w=40u l=0.13u ng=20

* cascode stand-in
xq3 vcc vcas e3 0 npn13G2 Nx=6
i3 e3 0 8m
xq4 vcc vcas e4 0 npn13G2 Nx=6
i4 e4 0 8m

.option method=gear reltol=1e-4
.control
op
print -i(vc1)*1e3 -i(vd1)*1e3 v(vbb) v(vgb) v(vcas) -i(vbias)*1e3 v(e3) v(iref) v(x1.pg) v(x1.ycas) v(x1.enb) v(en)
.endc
.end
