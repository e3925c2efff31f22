lobar_bias bench
vbias vcc_b 0 {vdd}
vsup vcc 0 {vdd}
iref 0 iref 0.5m
riref iref 0 200k
ven en_drv 0 pwl(0 0 2n 0 2.05n {vdig})
ren en_drv en 1k
vband0 band0x 0 {vdig}
rband0 band0x band0 1k
vband1 band1x 0 {vdig}
rband1 band1x band1 1k
vband2 band2x 0 {vdig}
rband2 band2x band2 1k
x1 iref en band0 band1 band2 vbb vgb vcas voff hold ilp iln vcc_b 0 lobar_bias

* core current legs held at the lowest v_e
vlegp ilp 0 0.4
vlegn iln 0 0.4

* core stand-in
vc1 vcc c1 0
rb1 vbb b1 20
xq1 c1 b1 e1 0 npn13G2 Nx=8
xle1 e1 r1 inductor l=300p
xre1 r1 0 0 rsil w=4u l=14.7u
rb2 vbb b2 20
xq2 vcc b2 e2 0 npn13G2 Nx=8
xle2 e2 r2 inductor l=300p
xre2 r2 0 0 rsil w=4u l=14.7u

* buffer stand-in
vd1 vd1 0 0.6
xrg1 vgb g1 0 rppd w=0.5u l=20u
xm1 vd1 g1 0 0 sg13_lv_nmos w=40u l=0.13u ng=20
vd2 vd2 0 0.6
xrg2 vgb g2 0 rppd w=0.5u l=20u
xm2 vd2 g2 0 0 sg13_lv_nmos w=40u l=0.13u ng=20

* cascode stand-in
xq3 vcc vcas e3 0 npn13G2 Nx=4
i3 e3 0 8m
xq4 vcc vcas e4 0 npn13G2 Nx=4
i4 e4 0 8m

* bank level resistors, grounded when their band bit is high
xroff0 voff lev0 0 rppd w=0.5u l=40u
xmlev0 lev0 band0 0 0 sg13_lv_nmos w=1u l=0.13u
xroff1 voff lev1 0 rppd w=0.5u l=40u
xmlev1 lev1 band1 0 0 sg13_lv_nmos w=1u l=0.13u
xroff2 voff lev2 0 rppd w=0.5u l=40u
xmlev2 lev2 band2 0 0 sg13_lv_nmos w=1u l=0.13u

.option method=gear reltol=1e-4
.control
set ok = 0
let vdig_v = 0

* code 7, disabled: the pwl is still low at the operating point
op
if length(v(vbb)) eq 1
  let icore_off_ua = i(vc1)*1e6
  let ibias_off_ua = -i(vbias)*1e6
  let ileg_off_ua = -(i(vlegp) + i(vlegn))*1e6
  set icore_off = "$&icore_off_ua"
  set ibias_off = "$&ibias_off_ua"
  set ileg_dis = "$&ileg_off_ua"
  set voff_dis = "$&v(voff)"
  set ok = 1
end

* code 7, enable step
if $ok eq 1
  tran 10p 30n
  if length(v(vbb)) gt 1
    let tend = time[length(time)-1]
    let vdig_v = v(en_drv)[length(time)-1]
    let iref_peak = vecmax(v(iref))
    let gate_peak = vecmax(v(x1.gls) - v(x1.sinkb))
    if tend ge 29.9e-9
      set ok = 2
    end
  end
end

* code 7, enabled, with the pwl held high
if $ok eq 2
  set tran7 = $curplot
  alter @ven[pwl] = [ 0 $&vdig_v 1e-9 $&vdig_v ]
  op
  if length(v(vbb)) eq 1
    let icore_ma = i(vc1)*1e3
    let ibuf_ma = -i(vd1)*1e3
    let ibias_ma = -i(vbias)*1e3
    let ileg_p_ma = -i(vlegp)*1e3
    let ileg_n_ma = -i(vlegn)*1e3
    let qref_vce = v(iref) - v(x1.eref)
    let qref_vcb = v(iref) - v(vbb)
    let qc_vcb = v(x1.ycas) - v(vcas)
    set icore = "$&icore_ma"
    set ibuf = "$&ibuf_ma"
    set vbbf = "$&v(vbb)"
    set vgbf = "$&v(vgb)"
    set vcasf = "$&v(vcas)"
    set ibias = "$&ibias_ma"
    set vemit = "$&v(e3)"
    set ilegp = "$&ileg_p_ma"
    set ilegn = "$&ileg_n_ma"
    set vce = "$&qref_vce"
    set vcb = "$&qref_vcb"
    set vcbc = "$&qc_vcb"
    set voff7 = "$&v(voff)"
    set irefv = "$&v(iref)"
    set ok = 3
  end
end

* legs at the highest v_e
if $ok eq 3
  alter vlegp dc = 0.6
  alter vlegn dc = 0.6
  op
  if length(v(vbb)) eq 1
    let ileg_hi_ma = -i(vlegp)*1e3
    set ileghi = "$&ileg_hi_ma"
    set ok = 4
  end
  alter vlegp dc = 0.4
  alter vlegn dc = 0.4
end

* settling of vbb, vcas and vgb after the enable edge at 2 ns
if $ok eq 4
  setplot $tran7
  let late = abs(v(vbb)/$vbbf - 1) gt 0.01
  let tlast = vecmax(time*late)
  let late_cas = abs(v(vcas)/$vcasf - 1) gt 0.01
  let tlast_cas = vecmax(time*late_cas)
  let late_gb = abs(v(vgb)/$vgbf - 1) gt 0.01
  let tlast_gb = vecmax(time*late_gb)
  if tlast lt 25n
    if tlast_cas lt 25n
      if tlast_gb lt 25n
        let t7_ns = (tlast - 2n)*1e9
        let tcas_ns = (tlast_cas - 2n)*1e9
        let tgb_ns = (tlast_gb - 2n)*1e9
        set tsettle7 = "$&t7_ns"
        set tsettle_cas = "$&tcas_ns"
        set tsettle_gb = "$&tgb_ns"
        set ipeak = "$&iref_peak"
        set gpeak = "$&gate_peak"
        set ok = 5
      end
    end
  end
end

* code 0, enable step
if $ok eq 5
  alter vband0 dc = 0
  alter vband1 dc = 0
  alter vband2 dc = 0
  alter @ven[pwl] = [ 0 0 2n 0 2.05n $&vdig_v ]
  tran 10p 30n
  if length(v(vbb)) gt 1
    let tend = time[length(time)-1]
    if tend ge 29.9e-9
      set tran0 = $curplot
      let iref_peak0 = vecmax(v(iref))
      set ok = 6
    end
  end
end

* code 0, enabled
if $ok eq 6
  alter @ven[pwl] = [ 0 $&vdig_v 1e-9 $&vdig_v ]
  op
  if length(v(vbb)) eq 1
    let ibias0_ma = -i(vbias)*1e3
    let ileg0_ua = -(i(vlegp) + i(vlegn))*1e6
    set ibias0 = "$&ibias0_ma"
    set ileg0 = "$&ileg0_ua"
    set voff0 = "$&v(voff)"
    set vbb0 = "$&v(vbb)"
    let droop_mv = (v(voff) - $voff7)*1e3
    set droop = "$&droop_mv"
    set ok = 7
  end
end

if $ok eq 7
  setplot $tran0
  let late = abs(v(vbb)/$vbb0 - 1) gt 0.01
  let tlast = vecmax(time*late)
  if tlast lt 25n
    let t0_ns = (tlast - 2n)*1e9
    set tsettle0 = "$&t0_ns"
    let tworst = max(t0_ns, $tsettle7)
    set tsettle = "$&tworst"
    let ipk = max(iref_peak0, $ipeak)
    set ipeak = "$&ipk"
    set ok = 8
  end
end

if $ok eq 8
  echo "icore_ma = $icore"
  echo "ibuf_ma = $ibuf"
  echo "vbb_v = $vbbf"
  echo "vgb_v = $vgbf"
  echo "vcas_v = $vcasf"
  echo "vcas_emitter_v = $vemit"
  echo "ibias_ma = $ibias"
  echo "ibias_code0_ma = $ibias0"
  echo "icore_off_ua = $icore_off"
  echo "ibias_off_ua = $ibias_off"
  echo "ileg_p_ma = $ilegp"
  echo "ileg_n_ma = $ilegn"
  echo "ileg_high_ve_ma = $ileghi"
  echo "ileg_code0_ua = $ileg0"
  echo "ileg_disabled_ua = $ileg_dis"
  echo "qref_vce_v = $vce"
  echo "qref_vcb_v = $vcb"
  echo "qc_vcb_v = $vcbc"
  echo "iref_v = $irefv"
  echo "iref_peak_v = $ipeak"
  echo "follower_gate_drain_peak_v = $gpeak"
  echo "voff_v = $voff0"
  echo "voff_loaded_v = $voff7"
  echo "voff_droop_mv = $droop"
  echo "voff_disabled_v = $voff_dis"
  echo "tsettle_code7_ns = $tsettle7"
  echo "tsettle_code0_ns = $tsettle0"
  echo "tsettle_ns = $tsettle"
  echo "tsettle_vcas_ns = $tsettle_cas"
  echo "tsettle_vgb_ns = $tsettle_gb"
end
rusage time
.endc
.end
