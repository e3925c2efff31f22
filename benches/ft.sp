npn13G2 transit frequency against collector current
* fT from h21 at 10 GHz with VCE = 1.0 V, swept in VBE

.param vbe=0.85
vcc c 0 1.0
vb b 0 dc {vbe} ac 1
xq c b 0 0 npn13G2 Nx=8

.control
set nx = 8
let vbe_start = 0.80
let vbe_step = 0.005
let count = 45
let ic_list = vector(count)
let ft_list = vector(count)
let k = 0
while k < count
  let v = vbe_start + k * vbe_step
  alterparam vbe = $&v
  reset
  op
  let icol = -i(vcc)
  ac lin 1 10g 10g
  let h21 = mag(i(vcc)/i(vb))
  let fthere = h21 * 10e9
  let icthere = op1.icol
  set ftval = $&fthere
  set icval = $&icthere
  setplot const
  let ic_list[k] = $icval
  let ft_list[k] = $ftval
  destroy all
  let k = k + 1
end
let best = 0
let k = 1
while k < count
  if ft_list[k] > ft_list[best]
    let best = k
  end
  let k = k + 1
end
if best = 0
  echo "ft sweep found no peak"
  quit 1
end
if best = count - 1
  echo "ft sweep found no peak"
  quit 1
end
let peak_ft_ghz = ft_list[best] / 1e9
let peak_ic_ma = ic_list[best] * 1e3
let peak_ic_per_nx_ma = peak_ic_ma / $nx
echo "peak_ft_ghz = $&peak_ft_ghz"
echo "peak_ic_ma = $&peak_ic_ma"
echo "peak_ic_per_nx_ma = $&peak_ic_per_nx_ma"
rusage time
.endc
.end
