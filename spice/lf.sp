* lf: third-order passive loop filter of POISE-TILE.
* VCP (pump output) -> R1 + C1 (zero) in parallel with C2 (first pole) -> R3 -> VCTRL with C3 (third pole).
* Values from the architecture's loop plan (fc 1.9 MHz, zero at fc/5, C1/C2 ~ 40, R3 C3 pole ~ 8 fc):
*   R1 = 11.0 k, C1 = 40 pF  -> zero 1/(2 pi R1 C1) = 362 kHz ~ fc/5
*   C2 = 1.0 pF              -> pole ~ (C1+C2)/(2 pi R1 C1 C2) = 14.8 MHz
*   R3 = 50 k, C3 = 75 fF    -> pole 42 MHz; C3 = C2/13 keeps the pump's load ~ C1 + C2. The plan's
*                               8 fc pole left 53 deg of margin at ss_hot once the pump's 0.2 pF
*                               at VCP and the v2i's lag were counted (blocks bench)
* Values measured at tt by a DC and AC probe of the kit's devices: rppd 264 ohm/square with heads,
* cap_cmim 1.52 fF/um^2. Corners move R by +12 / -10 % and C by +10 / -10 % (ss_hot / ff_cold).
* R1's rppd is w = 1 um, the unit of the bias block's R_ref, so that Icp R1 tracks over corners.
.subckt lf VCP VCTRL VSS
XR1 VCP nz VSS rppd w=1u l=42.6u b=0 $ 11.0 k: sets fc with Icp (Icp R1 Kvco / 2 pi N); w = 1 um, matched to R_ref
XC1 nz VSS cap_cmim w=81.6u l=81.6u m=4 $ 40 pF: zero at fc/5 for phase margin; C1 <= 45 pF (area)
XC2 VCP VSS cap_cmim w=25.8u l=25.8u $ 1.0 pF = C1/40: smooths the pump's pulses, pole near 8 fc
XR3 VCP VCTRL VSS rppd w=0.5u l=99u b=0 $ 50 k: with C3 a third pole at 42 MHz, the reference spur's rejection against the margin
XC3 VCTRL VSS cap_cmim w=7.05u l=7.05u $ 75 fF = C2/13: small, so the third pole leaves the margin
.ends lf
