cp leakage into VCP held over 0.185..0.955 V (VL-0.1..VH+0.1 at ss_hot), every bit off, FORCE low, pump idle
vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ib_v2i iugb ib_ring iref vl vm vh bias
vcp vcp 0 {0.5*vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vf force 0 0
vs1 fs1 0 0
vs0 fs0 0 {vdd}
xcp vdd 0 up upb dn dnb iref iugb b5 b4 b3 b2 b1 b0 force fs1 fs0 vl vm vh vcp vhi vlo cp
.nodeset v(xcp.dum)=0.6 v(xbias.x)=0.6 v(xbias.vbn)=0.25 v(xbias.vbp)=0.71 v(xbias.g)=0.71 v(xbias.vpc)=0.62
.control
dc vcp 0.185 0.955 0.05
let lk = 1e9*vecmax(abs(vcp#branch))
echo leak_code0_na = $&lk
.endc
.end
