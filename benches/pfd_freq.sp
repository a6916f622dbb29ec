pfd frequency detection: FB 10 % slow and 10 % fast against REF at 100 MHz, loaded by the pump
* Two copies of the PFD, each with its own clock drivers and its own pump (code 32, with its bias
* block) into the loop filter. FB1 runs at 90.9 MHz (11 ns period, the divided clock too slow),
* FB2 at 111.1 MHz (9 ns, too fast). A tri-state detector then holds UP (or DN) high for most of
* the time, through the cycle slips, and never the other way round.
* Prints the mean of (UP - DN) / vdd over 15 REF cycles after the first 5:
*   pfd_fslow_net (> 0: pumps up), pfd_ffast_net (< 0: pumps down).
* An ideal detector gives +-0.5 over whole beat periods (110 and 90 ns); the 150 ns window
* is not one: magnitudes of 0.40 to 0.54 were seen over the three corners.
.include benches/drivers.sp

VDDS vdds 0 {vdd}
VEN en 0 {vdd}
VREFS refs 0 PULSE(0 {vdd} 2n 40p 40p 4.96n 10n)
VFB1S fb1s 0 PULSE(0 {vdd} 2n 40p 40p 5.46n 11n)
VFB2S fb2s 0 PULSE(0 {vdd} 2n 40p 40p 4.46n 9n)
XDREF1 vdds 0 refs ref1 clock_driver
XDREF2 vdds 0 refs ref2 clock_driver
XDFB1 vdds 0 fb1s fb1 clock_driver
XDFB2 vdds 0 fb2s fb2 clock_driver
X1 vdds 0 ref1 fb1 up1 upb1 dn1 dnb1 pfd
X2 vdds 0 ref2 fb2 up2 upb2 dn2 dnb2 pfd
* joining nets' wires, as in spice/poise_analog.sp
CWfb1 fb1 0 6f
CWup1 up1 0 4f
CWupb1 upb1 0 4f
CWdn1 dn1 0 4f
CWdnb1 dnb1 0 4f
CWfb2 fb2 0 6f
CWup2 up2 0 4f
CWupb2 upb2 0 4f
CWdn2 dn2 0 4f
CWdnb2 dnb2 0 4f

* loads: a pump with its bias into the filter for each copy
XBIAS1 vdds 0 en ib_v2i1 ib_ugb1 ib_ring1 iref_cp1 vl1 vm1 vh1 bias
XCP1 vdds 0 up1 upb1 dn1 dnb1 iref_cp1 ib_ugb1 icp5 icp4 icp3 icp2 icp1 icp0 force fsel1 fsel0 vl1 vm1 vh1 vcp1 vhi1 vlo1 cp
XLF1 vcp1 vctrl1 0 lf
XCV1 vctrl1 0 cap_cmim w=3.6u l=3.6u $ the v2i's gate at VCTRL, ~20 fF
XBIAS2 vdds 0 en ib_v2i2 ib_ugb2 ib_ring2 iref_cp2 vl2 vm2 vh2 bias
XCP2 vdds 0 up2 upb2 dn2 dnb2 iref_cp2 ib_ugb2 icp5 icp4 icp3 icp2 icp1 icp0 force fsel1 fsel0 vl2 vm2 vh2 vcp2 vhi2 vlo2 cp
XLF2 vcp2 vctrl2 0 lf
XCV2 vctrl2 0 cap_cmim w=3.6u l=3.6u $ as XCV1
VICP5 icp5 0 {vdd}
VICP4 icp4 0 0
VICP3 icp3 0 0
VICP2 icp2 0 0
VICP1 icp1 0 0
VICP0 icp0 0 0
VFORCE force 0 0
VFSEL1 fsel1 0 0
VFSEL0 fsel0 0 {vdd}
.ic v(vcp1)={vdd/2} v(vctrl1)={vdd/2} v(xlf1.nz)={vdd/2} v(vcp2)={vdd/2} v(vctrl2)={vdd/2} v(xlf2.nz)={vdd/2}
.nodeset v(xcp1.dum)=0.6 v(xcp2.dum)=0.6 v(xbias1.x)=0.6 v(xbias1.vbn)=0.25 v(xbias1.vbp)=0.71 v(xbias1.g)=0.71 v(xbias1.vpc)=0.62
+ v(xbias2.x)=0.6 v(xbias2.vbn)=0.25 v(xbias2.vbp)=0.71 v(xbias2.g)=0.71 v(xbias2.vpc)=0.62
.option method=trap
.tran 5p 200n 0 20p

.control
set noaskquit
run
let vsup = mean(v(vdds))
meas tran n1 avg v(up1) from=50n to=200n
meas tran m1 avg v(dn1) from=50n to=200n
meas tran n2 avg v(up2) from=50n to=200n
meas tran m2 avg v(dn2) from=50n to=200n
let pfd_fslow_net = (n1 - m1) / vsup
let pfd_ffast_net = (n2 - m2) / vsup
echo "pfd_fslow_net = $&pfd_fslow_net"
echo "pfd_ffast_net = $&pfd_ffast_net"
.endc
.end
