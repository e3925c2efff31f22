LOBAR start-up from enable

.include circuits/lobar.spice

* band code and tuning voltage
.param band=4 vtune={vdd/2}

* supply and pins
vvcc vccs 0 {vdd}
rvcc vccs vcc 0.1
iiref 0 iref 0.5m
rirefpar iref 0 200k
ven enx 0 pwl(0 0 0.2n 0 0.25n {vdig})
ren enx en 1k
vband2 band2x 0 {vdig*floor(band/4)}
rband2 band2x band2 1k
vband1 band1x 0 {vdig*(floor(band/2)-2*floor(band/4))}
rband1 band1x band1 1k
vband0 band0x 0 {vdig*(band-2*floor(band/2))}
rband0 band0x band0 1k
vtunep vtunepx 0 {vdd/2+vtune/2}
rtunep vtunepx vtunep 100
vtunen vtunenx 0 {vdd/2-vtune/2}
rtunen vtunenx vtunen 100
rload outp outn 100

xdut vcc 0 iref en band2 band1 band0 vtunep vtunen outp outn lobar

* tank noise held for 5 ps: about 29 pA/rtHz at 77 GHz from the tank bench's .noise at tt (28.5 in the last whole run)
itank 0 xdut.basep dc 0 trrandom(2 5p 0 12u 0)
.save v(outp) v(outn) v(vccs) i(vvcc) v(xdut.colp) v(xdut.coln) v(xdut.emitp) v(xdut.emitn) v(xdut.xbuffer.dp) v(xdut.xbuffer.dn) v(xdut.basep) v(xdut.basen) v(xdut.rep) v(iref)

.control
* a 0.25 ps step: at 0.5 ps the step stalled while the reference hbts of the bias
* saturate for a moment after enable (ff transistors against wcs passives)
tran 0.25p 14n 0 0.25p

* gear fallback
* the kit's devices can stall the trapezoidal step at a corner's initial point,
* so a run that stops short is repeated with gear integration and reltol 1e-4
set complete = 0
strcmp noplot $curplot const
if $noplot ne 0
  if length(time) gt 1
    let tend = time[length(time)-1]
    if tend ge 13.999e-9
      set complete = 1
    end
  end
end
if $complete eq 0
  echo "trapezoidal run stopped short, repeated with gear"
  option method=gear reltol=1e-4
  destroy all
  tran 0.25p 14n 0 0.25p
end
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(outp) v(outn) v(vccs) i(vvcc) v(xdut.colp) v(xdut.coln) v(xdut.emitp) v(xdut.emitn) v(xdut.xbuffer.dp) v(xdut.xbuffer.dn) v(xdut.basep) v(xdut.basen) v(xdut.rep) v(iref)
rusage time
.endc
.end
