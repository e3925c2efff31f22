LOBAR tank admittance with its bias network

.include circuits/lobar.spice

* supply and pins
vvcc vcc 0 {vdd}
iiref 0 iref 0.5m
rirefpar iref 0 200k
ven enx 0 {vdig}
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

* differential test current
iacp 0 xdut.basep dc 0 ac 0.5
iacn xdut.basen 0 dc 0 ac 0.5

.control
ac lin 601 50g 110g
let yside = 1 / (v(xdut.basep) - v(xdut.basen))
let g = real(yside)
let b = imag(yside)
let f = frequency
meas ac fres when b=0 cross=1
meas ac gres find g at=fres
let fres_ghz = real(fres) / 1e9
let g_net_ms = real(gres) * 1000
echo "fres_ghz = $&fres_ghz"
echo "g_net_ms = $&g_net_ms"
.endc
.end
