* lf: third-order passive loop filter
.subckt lf VCP VCTRL VSS
XR1 VCP nz VSS rppd w=1u l=42.6u b=0 $ 11.0 k: sets fc with Icp (Icp R1 Kvco / 2 pi N); w = 1 um, matched to R_ref
XC1 nz VSS cap_cmim w=81.6u l=81.6u m=4 $ 40 pF: zero at fc/5 for phase margin; C1 <= 45 pF (area)
XC2 VCP VSS cap_cmim w=25.8u l=25.8u $ 1.0 pF = C1/40: smooths the pump's pulses, pole near 8 fc
XR3 VCP VCTRL VSS rppd w=0.5u l=99u b=0 $ 50 k: with C3 a third pole at 42 MHz, the reference spur's rejection against the margin
XC3 VCTRL VSS cap_cmim w=7.05u l=7.05u $ 75 fF = C2/13: small, so the third pole leaves the margin

* wire loads, 0.2 fF/um
CWnz nz VSS 12f $ 60 um
CWVCP VCP VSS 8f $ 40 um
CWVCTRL VCTRL VSS 2f $ 10 um
.ends lf
