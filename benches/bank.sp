lobar_bank band bank C and Q at 77 GHz, large signal
.include circuits/lobar_bank.spice

.param fdrv=77g vbase=1.4 vpk=0.25 periods=20
.param tper={1/fdrv} tstep={tper/200} tstart={20*tper} tstop={tstart+periods*tper}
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

* band bit levels
vlow low 0 0
vhigh high 0 {vdig}

* code 0
vdp0 bp0 0 sin({vbase} {vpk} {fdrv})
vdn0 bn0 0 sin({vbase} {vpk} {fdrv} 0 0 180)
r0b0 low g0b0 1k
r0b1 low g0b1 1k
r0b2 low g0b2 1k
xl0 off0 offlevel
xc0 bp0 bn0 g0b0 g0b1 g0b2 off0 0 lobar_bank

* code 1
vdp1 bp1 0 sin({vbase} {vpk} {fdrv})
vdn1 bn1 0 sin({vbase} {vpk} {fdrv} 0 0 180)
r1b0 high g1b0 1k
r1b1 low g1b1 1k
r1b2 low g1b2 1k
xl1 off1 offlevel
xc1 bp1 bn1 g1b0 g1b1 g1b2 off1 0 lobar_bank

* code 2
vdp2 bp2 0 sin({vbase} {vpk} {fdrv})
vdn2 bn2 0 sin({vbase} {vpk} {fdrv} 0 0 180)
r2b0 low g2b0 1k
r2b1 high g2b1 1k
r2b2 low g2b2 1k
xl2 off2 offlevel
xc2 bp2 bn2 g2b0 g2b1 g2b2 off2 0 lobar_bank

* code 4
vdp4 bp4 0 sin({vbase} {vpk} {fdrv})
vdn4 bn4 0 sin({vbase} {vpk} {fdrv} 0 0 180)
r4b0 low g4b0 1k
r4b1 low g4b1 1k
r4b2 high g4b2 1k
xl4 off4 offlevel
xc4 bp4 bn4 g4b0 g4b1 g4b2 off4 0 lobar_bank

* code 7
vdp7 bp7 0 sin({vbase} {vpk} {fdrv})
vdn7 bn7 0 sin({vbase} {vpk} {fdrv} 0 0 180)
r7b0 high g7b0 1k
r7b1 high g7b1 1k
r7b2 high g7b2 1k
xl7 off7 offlevel
xc7 bp7 bn7 g7b0 g7b1 g7b2 off7 0 lobar_bank

* fundamental products, both sides averaged
bc0c p0c 0 v=(i(vdn0)-i(vdp0))/2*v(cosine)
bc0s p0s 0 v=(i(vdn0)-i(vdp0))/2*v(sine)
bc1c p1c 0 v=(i(vdn1)-i(vdp1))/2*v(cosine)
bc1s p1s 0 v=(i(vdn1)-i(vdp1))/2*v(sine)
bc2c p2c 0 v=(i(vdn2)-i(vdp2))/2*v(cosine)
bc2s p2s 0 v=(i(vdn2)-i(vdp2))/2*v(sine)
bc4c p4c 0 v=(i(vdn4)-i(vdp4))/2*v(cosine)
bc4s p4s 0 v=(i(vdn4)-i(vdp4))/2*v(sine)
bc7c p7c 0 v=(i(vdn7)-i(vdp7))/2*v(cosine)
bc7s p7s 0 v=(i(vdn7)-i(vdp7))/2*v(sine)

.option reltol=1e-4
.save v(p0c) v(p0s) v(p1c) v(p1s) v(p2c) v(p2s) v(p4c) v(p4s) v(p7c) v(p7s)
.save v(g0b0) v(g0b2) v(xc0.xb0c2.xunit.swp) v(xc0.xb0c2.xunit.swn) v(xc0.xb2c1.xunit.swp) v(xc0.xb2c1.xunit.swn)
.save v(xc4.xb0c2.xunit.swp) v(xc7.xb0c2.xunit.swp) v(off0) v(off4)

.control
tran $&tstep $&tstop 0 $&tstep
if time[length(time)-1] < tstop*0.9999
  echo "bank: transient stopped early, retried with gear"
  option method=gear
  tran $&tstep $&tstop 0 $&tstep
end
if time[length(time)-1] < tstop*0.9999
  echo "bank: transient failed at every method"
  quit 1
end

* A failed meas leaves its vector as it was, so every target starts at a sentinel.
let sentinel = 1e30
let code0_cos = sentinel
let code0_sin = sentinel
let code1_cos = sentinel
let code1_sin = sentinel
let code2_cos = sentinel
let code2_sin = sentinel
let code4_cos = sentinel
let code4_sin = sentinel
let code7_cos = sentinel
let code7_sin = sentinel
let vdg_b0p = sentinel
let vdg_b0n = sentinel
let vdg_b2p = sentinel
let vdg_b2n = sentinel
let on_node = sentinel
let off_node = sentinel
let level0 = sentinel
let level4 = sentinel

meas tran code0_cos integ v(p0c) from=$&tstart to=$&tstop
meas tran code0_sin integ v(p0s) from=$&tstart to=$&tstop
meas tran code1_cos integ v(p1c) from=$&tstart to=$&tstop
meas tran code1_sin integ v(p1s) from=$&tstart to=$&tstop
meas tran code2_cos integ v(p2c) from=$&tstart to=$&tstop
meas tran code2_sin integ v(p2s) from=$&tstart to=$&tstop
meas tran code4_cos integ v(p4c) from=$&tstart to=$&tstop
meas tran code4_sin integ v(p4s) from=$&tstart to=$&tstop
meas tran code7_cos integ v(p7c) from=$&tstart to=$&tstop
meas tran code7_sin integ v(p7s) from=$&tstart to=$&tstop

* off switches at code 0, drain and source of the units farthest from and nearest to the ports
* The unit layout labels its switch nodes, so the extracted netlist keeps their schematic names.
let dg_b0p = v(xc0.xb0c2.xunit.swp) - v(g0b0)
let dg_b0n = v(xc0.xb0c2.xunit.swn) - v(g0b0)
let dg_b2p = v(xc0.xb2c1.xunit.swp) - v(g0b2)
let dg_b2n = v(xc0.xb2c1.xunit.swn) - v(g0b2)
meas tran vdg_b0p max dg_b0p from=$&tstart to=$&tstop
meas tran vdg_b0n max dg_b0n from=$&tstart to=$&tstop
meas tran vdg_b2p max dg_b2p from=$&tstart to=$&tstop
meas tran vdg_b2n max dg_b2n from=$&tstart to=$&tstop

* switch nodes: bit 0 on at code 7, bit 0 off at code 4
meas tran on_node avg v(xc7.xb0c2.xunit.swp) from=$&tstart to=$&tstop
meas tran off_node avg v(xc4.xb0c2.xunit.swp) from=$&tstart to=$&tstop
meas tran level0 avg v(off0) from=$&tstart to=$&tstop
meas tran level4 avg v(off4) from=$&tstart to=$&tstop

let check = abs(code0_cos)
let check = check + abs(code0_sin)
let check = check + abs(code1_cos)
let check = check + abs(code1_sin)
let check = check + abs(code2_cos)
let check = check + abs(code2_sin)
let check = check + abs(code4_cos)
let check = check + abs(code4_sin)
let check = check + abs(code7_cos)
let check = check + abs(code7_sin)
let check = check + abs(vdg_b0p)
let check = check + abs(vdg_b0n)
let check = check + abs(vdg_b2p)
let check = check + abs(vdg_b2n)
let check = check + abs(on_node)
let check = check + abs(off_node)
let check = check + abs(level0)
let check = check + abs(level4)
if check >= sentinel
  echo "bank: a measure failed, no figure printed"
  quit 1
end

* The bank is driven alone, so code 0 is the off bank, split over its 14 equal units per side.
let off_cos = code0_cos
let off_sin = code0_sin
let on0_cos = code1_cos - code0_cos + off_cos*2/14
let on0_sin = code1_sin - code0_sin + off_sin*2/14
let on1_cos = code2_cos - code0_cos + off_cos*4/14
let on1_sin = code2_sin - code0_sin + off_sin*4/14
let on2_cos = code4_cos - code0_cos + off_cos*8/14
let on2_sin = code4_sin - code0_sin + off_sin*8/14
let onall_cos = code7_cos
let onall_sin = code7_sin

let bank_b0_on_ff = on0_cos*scale_ff
let bank_b0_off_ff = off_cos*scale_ff*2/14
let bank_b0_qon = on0_cos/on0_sin
let bank_b1_on_ff = on1_cos*scale_ff
let bank_b1_off_ff = off_cos*scale_ff*4/14
let bank_b1_qon = on1_cos/on1_sin
let bank_b2_on_ff = on2_cos*scale_ff
let bank_b2_off_ff = off_cos*scale_ff*8/14
let bank_b2_qon = on2_cos/on2_sin
let bank_step_ff = (code1_cos - code0_cos)*scale_ff
let bank_ratio = on0_cos/(off_cos*2/14)
let bank_merit = bank_b0_qon*(bank_ratio - 1)
let bank_on_ff = onall_cos*scale_ff
let bank_on_q = onall_cos/onall_sin
let bank_off_ff = off_cos*scale_ff
let bank_off_q = off_cos/off_sin
let bank_vdg_peak_v = vdg_b0p
if vdg_b0n > bank_vdg_peak_v
  let bank_vdg_peak_v = vdg_b0n
end
if vdg_b2p > bank_vdg_peak_v
  let bank_vdg_peak_v = vdg_b2p
end
if vdg_b2n > bank_vdg_peak_v
  let bank_vdg_peak_v = vdg_b2n
end
let bank_on_node_v = on_node
let bank_off_node_v = off_node
let bank_voff_v = level0
let bank_voff_code4_v = level4

echo "bank_b0_on_ff = $&bank_b0_on_ff"
echo "bank_b0_off_ff = $&bank_b0_off_ff"
echo "bank_b0_qon = $&bank_b0_qon"
echo "bank_b1_on_ff = $&bank_b1_on_ff"
echo "bank_b1_off_ff = $&bank_b1_off_ff"
echo "bank_b1_qon = $&bank_b1_qon"
echo "bank_b2_on_ff = $&bank_b2_on_ff"
echo "bank_b2_off_ff = $&bank_b2_off_ff"
echo "bank_b2_qon = $&bank_b2_qon"
echo "bank_step_ff = $&bank_step_ff"
echo "bank_ratio = $&bank_ratio"
echo "bank_merit = $&bank_merit"
echo "bank_on_ff = $&bank_on_ff"
echo "bank_on_q = $&bank_on_q"
echo "bank_off_ff = $&bank_off_ff"
echo "bank_off_q = $&bank_off_q"
echo "bank_vdg_peak_v = $&bank_vdg_peak_v"
echo "bank_on_node_v = $&bank_on_node_v"
echo "bank_off_node_v = $&bank_off_node_v"
echo "bank_voff_v = $&bank_voff_v"
echo "bank_voff_code4_v = $&bank_voff_code4_v"
rusage time
.endc

.end
