LOBAR tank admittance with its bias network

* tuning point
.param band=4 vtune={vdd/2}

.include circuits/lobar.spice

* supply and pins
vvcc vcc 0 {vdd}
iiref 0 iref 0.5m
rirefpar iref 0 200k
ven enx 0 {vdig}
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

* differential test current
iacp 0 xdut.basep dc 0 ac 0.5
iacn xdut.basen 0 dc 0 ac 0.5

.control
ac lin 601 50g 110g
let yside = 1 / (v(xdut.basep) - v(xdut.basen))
let g = real(yside)
let b = imag(yside)
meas ac fres when b=0 cross=1
meas ac gres find g at=fres
let fres_ghz = real(fres) / 1e9
let g_start_ms = -1000 * real(gres)
echo "fres_ghz = $&fres_ghz"
echo "g_start_ms = $&g_start_ms"

* tank noise current, the density that the transient benches inject
noise v(xdut.basep, xdut.basen) iacp lin 1 77g 77g
setplot noise1
let vn = onoise_spectrum
set vnval = $&vn
setplot ac1
let zd = mag(v(xdut.basep) - v(xdut.basen)) / 0.5
meas ac zmag find zd at=77g
let noise_pa_rthz = $vnval / zmag * 1e12
echo "noise_pa_rthz = $&noise_pa_rthz"
rusage time
.endc
.end
