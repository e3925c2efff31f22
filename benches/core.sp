lobar_core collector current and base capacitance at 77 GHz

.param vbase=1.45

* bases at a fixed vbb, emitters through the chokes, collectors at vcc
vcol col 0 {vdd}
vbp bp 0 dc {vbase} ac 0.5
vbn bn 0 dc {vbase} ac 0.5 180
xdut bp bn col col ep en rp rn 0 0 0 lobar_core
xleep ep rp inductor l=300p
xleen en rn inductor l=300p

.control
op
let ic_ma = -i(vcol) * 500
if ic_ma < 0.1
  echo "core draws no current"
  quit 1
end
ac lin 1 77g 77g
* per side, from the differential admittance
let cbase_ff = 2e15 * imag(-i(vbp) / (v(bp) - v(bn))) / (2 * 3.14159265 * 77e9)
print op1.ic_ma
print cbase_ff
.endc

.end
