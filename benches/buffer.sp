lobar buffer driven from the core collectors

.param f0=77g lc=55p lg=50p ls=20p lo=250p

vvcc vcc 0 {vdd}
vvgb vgb 0 0.7
vvcas vcas 0 1.4

* core collector stand-in
xlcp colp vcc inductor l={lc}
xlcn coln vcc inductor l={lc}
xcsp colp 0 cparasitic c=15f
xcsn coln 0 cparasitic c=15f
idrive colp coln dc 0 sin(0 10m {f0})

* gate inductors
xlgp colp inp inductor l={lg}
xlgn coln inn inductor l={lg}

xdut inp inn sourcep sourcen outp outn vgb vcas 0 lobar_buffer

* source inductors, sensed for the bias search
xlsp sourcep sp inductor l={ls}
xlsn sourcen sn inductor l={ls}
vsp sp 0 0
vsn sn 0 0

* load
xlop outp vcc inductor l={lo}
xlon outn vcc inductor l={lo}
rload outp outn 100

.option method=gear reltol=1e-4

.control
set ibias = 8e-3
set vdstarget = 0.6
set vgbv = 0.7
set vcasv = 1.4

* bias search
* vgb and vcas are searched for 8 mA and the drain target, as the bias block's replica will set them.
* every op starts from an empty plot, so a failed op leaves nothing stale to read
repeat 3
  set lo = 0.3
  set hi = 1.2
  repeat 18
    let mid = ($lo + $hi) / 2
    set vgbv = "$&mid"
    alter vvgb dc = $vgbv
    destroy all
    op
    if i(vsp) > $ibias
      set hi = $vgbv
    else
      set lo = $vgbv
    end
  end
  set lo = 0.8
  set hi = 2.0
  repeat 18
    let mid = ($lo + $hi) / 2
    set vcasv = "$&mid"
    alter vvcas dc = $vcasv
    destroy all
    op
    if v(xdut.dp) > $vdstarget
      set hi = $vcasv
    else
      set lo = $vcasv
    end
  end
end
destroy all
op
let ierr = abs(i(vsp) - $ibias)
let verr = abs(v(xdut.dp) - $vdstarget)
if ierr > 0.1e-3
  echo "error: bias search missed the drain current"
  quit 1
end
if verr > 0.01
  echo "error: bias search missed the drain voltage"
  quit 1
end
let vds = v(xdut.dp)
set vdsv = "$&vds"

* drive scaled until the collector swing is 0.14 V peak
set amp = 10e-3
set settled = 0
repeat 4
  destroy all
  alter @idrive[sin] = [ 0 $amp 77g ]

  * 64 points a period, 80 periods
  tran 0.2029221p 1.038961n 0 0.2029221p
  let tlast = time[length(time) - 1]
  if tlast < 1.0389n
    echo "error: transient stopped early"
    quit 1
  end
  let vcep = v(outp) - v(xdut.dp)
  let vcen = v(outn) - v(xdut.dn)
  let vcemax = vecmax(vcep)
  if vecmax(vcen) > vcemax
    let vcemax = vecmax(vcen)
  end
  set vcemaxv = "$&vcemax"

  * fundamentals over the last 20 periods
  linearize v(outp) v(outn) v(colp) v(coln) i(vvcc)
  if length(time) < 5120
    echo "error: short linearized run"
    quit 1
  end
  let k = vector(1280)
  let phase = 2 * pi * k / 64
  let vout = v(outp) - v(outn)
  let vcol = v(colp) - v(coln)
  let out = vout[3840,5119]
  let col = vcol[3840,5119]
  let outa = 2 * sqrt(mean(out * cos(phase))^2 + mean(out * sin(phase))^2)
  let cola = 2 * sqrt(mean(col * cos(phase))^2 + mean(col * sin(phase))^2)
  let ivcc = i(vvcc)
  let idd = -mean(ivcc[3840,5119]) * 1e3
  let pout = 10 * log10(outa^2 / 200 / 1e-3)
  let gain = 20 * log10(outa / cola)
  let vcolpk = cola / 2
  let amperr = abs(vcolpk / 0.14 - 1)
  if amperr < 0.01
    set settled = 1
    break
  end
  let newamp = $amp * 0.14 / vcolpk
  set amp = "$&newamp"
end
if $settled = 0
  echo "error: collector swing did not settle at 0.14 V"
  quit 1
end
let iamp = $amp * 1e3

echo "pout_dbm = $&pout"
echo "gain_db = $&gain"
echo "idd_ma = $&idd"
echo "vce_peak_v = $vcemaxv"
echo "vds_dc_v = $vdsv"
echo "vgb_v = $vgbv"
echo "vcas_v = $vcasv"
echo "vcol_pk_v = $&vcolpk"
echo "idrive_ma = $&iamp"
rusage time
.endc

.end
