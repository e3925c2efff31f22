LOBAR start-up from enable

.include circuits/lobar.spice

* supply and pins
vvcc vccs 0 {vdd}
rvcc vccs vcc 0.1
iiref 0 iref 0.5m
rirefpar iref 0 200k
ven enx 0 pwl(0 0 0.2n 0 0.25n {vdig})
ren enx en 1k
vband2 band2x 0 {vdig}
rband2 band2x band2 1k
vband1 band1x 0 0
rband1 band1x band1 1k
vband0 band0x 0 0
rband0 band0x band0 1k
vtunep vtunepx 0 {0.75*vdd}
rtunep vtunepx vtunep 100
vtunen vtunenx 0 {0.25*vdd}
rtunen vtunenx vtunen 100
rload outp outn 100

xdut vcc 0 iref en band2 band1 band0 vtunep vtunen outp outn lobar

* tank noise stand-in, 1 ps samples of the tank's thermal current density
itank 0 xdut.basep dc 0 trrandom(2 1p 0 13u 0)

.option method=gear reltol=1e-4
.save v(outp) v(outn) i(vvcc) v(xdut.colp) v(xdut.coln) v(xdut.emitp) v(xdut.emitn) v(xdut.rep) v(xdut.xbuffer.dp) v(xdut.xbuffer.dn)

.control
tran 0.5p 12n 0 0.5p
if $status <> 0
  quit 1
end
meas tran isupply avg i(vvcc) from=10n to=12n
meas tran ve avg v(xdut.rep) from=10n to=12n
meas tran vcmax max v(xdut.colp) from=10n to=12n
meas tran vcmin min v(xdut.colp) from=10n to=12n
let vce_core_p = v(xdut.colp) - v(xdut.emitp)
let vce_core_n = v(xdut.coln) - v(xdut.emitn)
let vce_buf_p = v(outp) - v(xdut.xbuffer.dp)
let vce_buf_n = v(outn) - v(xdut.xbuffer.dn)
meas tran vce1 max vce_core_p from=2n to=12n
meas tran vce2 max vce_core_n from=2n to=12n
meas tran vce3 max vce_buf_p from=2n to=12n
meas tran vce4 max vce_buf_n from=2n to=12n
let power_mw = -1000 * isupply * {vdd}
let ve_v = ve
let vc_swing_v = 0.5 * (vcmax - vcmin)
let vce_peak_v = max(max(vce1, vce2), max(vce3, vce4))
echo "power_mw = $&power_mw"
echo "ve_v = $&ve_v"
echo "vc_swing_v = $&vc_swing_v"
echo "vce_peak_v = $&vce_peak_v"
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(outp) v(outn)
rusage time
.endc
.end
