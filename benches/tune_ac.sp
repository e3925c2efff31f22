lobar_tune base capacitance against vtune at 77 GHz, small signal

.include circuits/lobar_tune.spice

.param vbase=1.4

* off-state level stand-in, band code 0
voff voff 0 0.85
vband band 0 0

* vtune = 0 v
vbp0 bp0 0 dc {vbase} ac 0.5
vbn0 bn0 0 dc {vbase} ac 0.5 180
vtp0 tp0 0 {vdd/2}
vtn0 tn0 0 {vdd/2}
x0 bp0 bn0 tp0 tn0 band band band voff 0 0 lobar_tune

* vtune = vcc
vbpx bpx 0 dc {vbase} ac 0.5
vbnx bnx 0 dc {vbase} ac 0.5 180
vtpx tpx 0 {vdd}
vtnx tnx 0 0
xx bpx bnx tpx tnx band band band voff 0 0 lobar_tune

.control
ac lin 1 77g 77g
* per side, from the differential admittance
let c0_ff = 2e15 * imag(-i(vbp0) / (v(bp0) - v(bn0))) / (2 * 3.14159265 * 77e9)
let cx_ff = 2e15 * imag(-i(vbpx) / (v(bpx) - v(bnx))) / (2 * 3.14159265 * 77e9)
if c0_ff < 1
  echo "no base capacitance at vtune = 0"
  quit 1
end
let ctune_change_pct = 100 * (1 - cx_ff / c0_ff)
print c0_ff cx_ff ctune_change_pct
.endc

.end
