lobar_tune varactor C and Q at 77 GHz, large signal

.include circuits/lobar_tune.spice

* two periods from the operating point and four measured read the same figures to five
* digits as ten and ten at tt
.param fdrv=77g vbase=1.4 vpk=0.3 periods=4
.param tper={1/fdrv} tstep={tper/100} tstart={2*tper} tstop={tstart+periods*tper}
.param scale_ff={1e15/(periods*3.14159265*vpk)}
.csparam tstep={tstep}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam scale_ff={scale_ff}

* off-state level, one for each instance
* A diode stands in for the bias block's VBE-referred level, so it follows temperature and corner.
.subckt offlevel voff
ilevel 0 voff 100u
rlevel voff 0 200k
xdiode voff voff 0 0 npn13G2 Nx=1
xhold voff 0 cap_cmim w=25.8u l=25.8u
.ends offlevel

* reference phases
vcos cosine 0 sin(0 1 {fdrv} 0 0 90)
vsin sine 0 sin(0 1 {fdrv})

* band code 0
vband band 0 0
rband0 band band0 1k
rband1 band band1 1k
rband2 band band2 1k

* differential drive at vtune = 0, vdd/2, vdd
vdp0 bp0 0 sin({vbase} {vpk} {fdrv})
vdn0 bn0 0 sin({vbase} {vpk} {fdrv} 0 0 180)
vtp0 tp0 0 {vdd/2}
vtn0 tn0 0 {vdd/2}
xld0 offd0 offlevel
xd0 bp0 bn0 tp0 tn0 band0 band1 band2 offd0 0 0 lobar_tune

vdpm bpm 0 sin({vbase} {vpk} {fdrv})
vdnm bnm 0 sin({vbase} {vpk} {fdrv} 0 0 180)
vtpm tpm 0 {vdd*3/4}
vtnm tnm 0 {vdd/4}
xldm offdm offlevel
xdm bpm bnm tpm tnm band0 band1 band2 offdm 0 0 lobar_tune

vdpx bpx 0 sin({vbase} {vpk} {fdrv})
vdnx bnx 0 sin({vbase} {vpk} {fdrv} 0 0 180)
vtpx tpx 0 {vdd}
vtnx tnx 0 0
xldx offdx offlevel
xdx bpx bnx tpx tnx band0 band1 band2 offdx 0 0 lobar_tune

* varactor branch alone
* Only basep is driven here, so the p-side varactor current is the one that leaves through the tuning pins.
vsp0 sp0 0 sin({vbase} {vpk} {fdrv})
vsn0 sn0 0 {vbase}
vup0 up0 0 {vdd/2}
vun0 un0 0 {vdd/2}
xls0 offs0 offlevel
xs0 sp0 sn0 up0 un0 band0 band1 band2 offs0 0 0 lobar_tune

vspm spm 0 sin({vbase} {vpk} {fdrv})
vsnm snm 0 {vbase}
vupm upm 0 {vdd*3/4}
vunm unm 0 {vdd/4}
xlsm offsm offlevel
xsm spm snm upm unm band0 band1 band2 offsm 0 0 lobar_tune

vspx spx 0 sin({vbase} {vpk} {fdrv})
vsnx snx 0 {vbase}
vupx upx 0 {vdd}
vunx unx 0 0
xlsx offsx offlevel
xsx spx snx upx unx band0 band1 band2 offsx 0 0 lobar_tune

* fundamental products
btot0c pt0c 0 v=-i(vdp0)*v(cosine)
btot0s pt0s 0 v=-i(vdp0)*v(sine)
btotmc ptmc 0 v=-i(vdpm)*v(cosine)
btotms ptms 0 v=-i(vdpm)*v(sine)
btotxc ptxc 0 v=-i(vdpx)*v(cosine)
btotxs ptxs 0 v=-i(vdpx)*v(sine)
bvar0c pv0c 0 v=(i(vup0)+i(vun0))*v(cosine)
bvar0s pv0s 0 v=(i(vup0)+i(vun0))*v(sine)
bvarmc pvmc 0 v=(i(vupm)+i(vunm))*v(cosine)
bvarms pvms 0 v=(i(vupm)+i(vunm))*v(sine)
bvarxc pvxc 0 v=(i(vupx)+i(vunx))*v(cosine)
bvarxs pvxs 0 v=(i(vupx)+i(vunx))*v(sine)

.option reltol=1e-4
.save v(pt0c) v(pt0s) v(ptmc) v(ptms) v(ptxc) v(ptxs) v(pv0c) v(pv0s) v(pvmc) v(pvms) v(pvxc) v(pvxs)

.control
tran $&tstep $&tstop 0 $&tstep
if time[length(time)-1] < tstop*0.9999
  echo "tune_cv: transient stopped early, retried with gear"
  option method=gear
  tran $&tstep $&tstop 0 $&tstep
end
if time[length(time)-1] < tstop*0.9999
  echo "tune_cv: transient failed at every method"
  quit 1
end

* A failed meas leaves its vector as it was, so every target starts at a sentinel.
let sentinel = 1e30
let tot0_cos = sentinel
let tot0_sin = sentinel
let totm_cos = sentinel
let totm_sin = sentinel
let totx_cos = sentinel
let totx_sin = sentinel
let var0_cos = sentinel
let var0_sin = sentinel
let varm_cos = sentinel
let varm_sin = sentinel
let varx_cos = sentinel
let varx_sin = sentinel

meas tran tot0_cos integ v(pt0c) from=$&tstart to=$&tstop
meas tran tot0_sin integ v(pt0s) from=$&tstart to=$&tstop
meas tran totm_cos integ v(ptmc) from=$&tstart to=$&tstop
meas tran totm_sin integ v(ptms) from=$&tstart to=$&tstop
meas tran totx_cos integ v(ptxc) from=$&tstart to=$&tstop
meas tran totx_sin integ v(ptxs) from=$&tstart to=$&tstop
meas tran var0_cos integ v(pv0c) from=$&tstart to=$&tstop
meas tran var0_sin integ v(pv0s) from=$&tstart to=$&tstop
meas tran varm_cos integ v(pvmc) from=$&tstart to=$&tstop
meas tran varm_sin integ v(pvms) from=$&tstart to=$&tstop
meas tran varx_cos integ v(pvxc) from=$&tstart to=$&tstop
meas tran varx_sin integ v(pvxs) from=$&tstart to=$&tstop

let check = abs(tot0_cos)
let check = check + abs(tot0_sin)
let check = check + abs(totm_cos)
let check = check + abs(totm_sin)
let check = check + abs(totx_cos)
let check = check + abs(totx_sin)
let check = check + abs(var0_cos)
let check = check + abs(var0_sin)
let check = check + abs(varm_cos)
let check = check + abs(varm_sin)
let check = check + abs(varx_cos)
let check = check + abs(varx_sin)
if check >= sentinel
  echo "tune_cv: a measure failed, no figure printed"
  quit 1
end

let cvar_v0_ff = var0_cos*scale_ff
let cvar_vmid_ff = varm_cos*scale_ff
let cvar_vmax_ff = varx_cos*scale_ff
let cvar_change_pct = 100*(1 - varx_cos/var0_cos)
let ctot_v0_ff = tot0_cos*scale_ff
let ctot_vmid_ff = totm_cos*scale_ff
let ctot_vmax_ff = totx_cos*scale_ff

* The tuning pins miss the varactor substrate current, which is mostly in phase,
* so Q is taken from the whole side at band code 0 and reads low.
let qvar_v0 = tot0_cos/tot0_sin
let qvar_vmid = totm_cos/totm_sin
let qvar_vmax = totx_cos/totx_sin

echo "cvar_v0_ff = $&cvar_v0_ff"
echo "cvar_vmid_ff = $&cvar_vmid_ff"
echo "cvar_vmax_ff = $&cvar_vmax_ff"
echo "cvar_change_pct = $&cvar_change_pct"
echo "ctot_v0_ff = $&ctot_v0_ff"
echo "ctot_vmid_ff = $&ctot_vmid_ff"
echo "ctot_vmax_ff = $&ctot_vmax_ff"
echo "qvar_v0 = $&qvar_v0"
echo "qvar_vmid = $&qvar_vmid"
echo "qvar_vmax = $&qvar_vmax"
rusage time
.endc

.end
