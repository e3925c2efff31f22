probe
vcc vcc 0 {vdd}
i1 0 iref 0.5m
x1 iref vcc vbb vgb vcas vcc 0 lobar_bias
.control
op
echo "vbb_v = $&v(iref)"
.endc
.end
