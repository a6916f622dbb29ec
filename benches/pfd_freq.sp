pfd frequency detection: FB 10 % slow and 10 % fast against REF at 100 MHz
* Two copies of the PFD share REF (100 MHz). FB1 runs at 90.9 MHz (11 ns period, the divided
* clock too slow), FB2 at 111.1 MHz (9 ns, too fast). A tri-state detector then holds UP (or
* DN) high for most of the time, through the cycle slips, and never the other way round.
* Prints the mean of (UP - DN) / vdd over 15 REF cycles after the first 5:
*   pfd_fslow_net (> 0: pumps up), pfd_ffast_net (< 0: pumps down).
* An ideal detector gives +-0.5 over whole beat periods (110 and 90 ns); the 150 ns window
* is not one: magnitudes of 0.40 to 0.54 were seen over the three corners.
VDDS vdds 0 {vdd}
VREF ref 0 PULSE(0 {vdd} 2n 40p 40p 4.96n 10n)
VFB1 fb1 0 PULSE(0 {vdd} 2n 40p 40p 5.46n 11n)
VFB2 fb2 0 PULSE(0 {vdd} 2n 40p 40p 4.46n 9n)
X1 vdds 0 ref fb1 up1 upb1 dn1 dnb1 pfd
X2 vdds 0 ref fb2 up2 upb2 dn2 dnb2 pfd
C1a up1 0 10f
C1b upb1 0 10f
C1c dn1 0 10f
C1d dnb1 0 10f
C2a up2 0 10f
C2b upb2 0 10f
C2c dn2 0 10f
C2d dnb2 0 10f
.option method=trap
.tran 5p 200n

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
