* v2i: linear voltage-to-current converter for the ring, POISE-TILE
*
*   ITUNE = VCTRL / R1  +  (VDD/4) / R2 ,   R1 = rppd 1u x 75u (~20 k), R2 = 40u (0.533 R1)
*         = (VCTRL + 0.469 VDD) / R1       (about 44 uA at VL, 60 uA at VM, 77 uA at VH, tt)
*
* ITUNE is SOURCED by this block INTO the ring's ITUNE port (the ring sinks it in an NMOS
* diode at about 0.45..0.5 V), the same convention as the bias currents.
* Servo 1 holds node Y at VCTRL with a rail-to-rail input OTA (NMOS and PMOS pairs summed,
* since VCTRL spans 0.25..0.75 vdd) driving the PMOS MO1; MO1C copies MO1's current out.
* Servo 2 holds node Z at VDD/4 (rppd divider) and adds the offset (VDD/4)/R2 the same way.
* Both terms are a voltage over rppd of one kind and width and scale with vdd, so the current
* ratio I(VH)/I(VL) = (0.75 + 0.469)/(0.25 + 0.469) = 1.70 holds over process, vdd and
* temperature; the ring's f ~ I^0.7 turns it into f(VH)/f(VL) of about 1.38..1.49.
* MO1C's copy grows a little above MO1 near VH (MO1's Vsd falls to 0.3 V): ITUNE's slope rises
* ~15 % from VL to VH, which offsets part of the ring's compressive f(I).
* VCTRL sees only four gates (no DC load on the loop filter).
* BAND[3:0]: the upper half of the bands (BAND3 high), where the ring's f(I) bends more, gets a
* wider current range: BAND3 low shorts R2's second segment (R2 = 0.533 R1), BAND3 high opens
* it (R2 = 0.711 R1, offset 0.352 VDD / R1, current ratio 1.83). BAND2..BAND0 are not used.
* IB_V2I: 20 uA sourced by the bias block, sunk in MB0; tails and the PMOS bias are mirrored from it.
.subckt v2i VDD VSS EN VCTRL IB_V2I BAND3 BAND2 BAND1 BAND0 ITUNE

* ---------------------------------------------------------------- bias
XMB0 IB_V2I IB_V2I VSS VSS sg13_lv_nmos w=2u l=1u m=2 $ IB_V2I diode (20 uA); L = 1u for mirror accuracy
XMB1 VBPV IB_V2I VSS VSS sg13_lv_nmos w=2u l=1u m=1 $ 10 uA into the PMOS bias diode
XMB2 VBPV VBPV VDD VDD sg13_lv_pmos w=4u l=1u m=1 $ PMOS bias diode (10 uA)

* ---------------------------------------------------------------- servo 1: Y = VCTRL, rail-to-rail input
XMTN TN IB_V2I VSS VSS sg13_lv_nmos w=2u l=1u m=1 $ NMOS pair tail, 10 uA
XMN1 NA Y TN VSS sg13_lv_nmos w=4u l=0.5u $ NMOS pair, Y side; weak inversion for gm, L 0.5u for offset
XMN2 NB VCTRL TN VSS sg13_lv_nmos w=4u l=0.5u $ NMOS pair, VCTRL side
XMTP TP VBPV VDD VDD sg13_lv_pmos w=4u l=1u m=1 $ PMOS pair tail, 10 uA
XMP1 NC Y TP VDD sg13_lv_pmos w=8u l=0.5u $ PMOS pair, Y side: carries the loop when VCTRL is below the NMOS pair's range
XMP2 ND VCTRL TP VDD sg13_lv_pmos w=8u l=0.5u $ PMOS pair, VCTRL side
XMLA NA NA VDD VDD sg13_lv_pmos w=2u l=0.5u $ load diode for NMOS-pair Y side (plus PMOS-pair VCTRL side via MLD2)
XMLB NB NB VDD VDD sg13_lv_pmos w=2u l=0.5u $ load diode for NMOS-pair VCTRL side
XMLC NC NC VSS VSS sg13_lv_nmos w=1u l=0.5u $ load diode for PMOS-pair Y side (plus NMOS-pair VCTRL side via MLB2)
XMLD ND ND VSS VSS sg13_lv_nmos w=1u l=0.5u $ load diode for PMOS-pair VCTRL side
XMLB2 NC NB VDD VDD sg13_lv_pmos w=2u l=0.5u $ folds I(MN2) into NC
XMLD2 NA ND VSS VSS sg13_lv_nmos w=1u l=0.5u $ folds I(MP2) into NA
XMLA2 O1 NA VDD VDD sg13_lv_pmos w=2u l=0.5u $ sources I(MN1)+I(MP2) into O1
XMLC2 O1 NC VSS VSS sg13_lv_nmos w=1u l=0.5u $ sinks I(MP1)+I(MN2): O1 rises with Y, so MO1 backs off (negative feedback)
XMO1 Y O1 VDD VDD sg13_lv_pmos w=16u l=1u m=2 $ drives R1; wide so Vsd stays in saturation at VH (0.3 V headroom); L 1u for copy accuracy
XMO1C ITUNE O1 VDD VDD sg13_lv_pmos w=16u l=1u m=2 $ copy of MO1 into the ring: the VCTRL/R1 term
XCM1 O1 Y cap_cmim w=14u l=14u $ Miller compensation (~0.3 pF): servo bandwidth ~50 MHz, far above the 2 MHz loop
XR1 Y VSS VSS rppd w=1u l=75u b=0 $ R1 ~ 20 k: 1 um wide, the same width as R2 so their ratio holds over the rppd corners

* ---------------------------------------------------------------- servo 2: Z = VDD/4, the offset term
XRD1 VDD K VSS rppd w=0.5u l=180u b=0 $ divider top, three units (~90 k): 10 uA at 1.2 V
XRD2 K VSS VSS rppd w=0.5u l=60u b=0 $ divider bottom, one unit: K = VDD/4
XMTQ TQ VBPV VDD VDD sg13_lv_pmos w=4u l=1u m=1 $ tail, 10 uA; PMOS pair since K is low (0.3 V)
XMQ1 NQ Z TQ VDD sg13_lv_pmos w=8u l=0.5u $ PMOS pair, Z side
XMQ2 O2 K TQ VDD sg13_lv_pmos w=8u l=0.5u $ PMOS pair, K side
XMQ3 NQ NQ VSS VSS sg13_lv_nmos w=1u l=0.5u $ mirror load diode
XMQ4 O2 NQ VSS VSS sg13_lv_nmos w=1u l=0.5u $ mirror load output: O2 rises with Z (negative feedback through MO2)
XMO2 Z O2 VDD VDD sg13_lv_pmos w=16u l=1u m=2 $ drives R2, same size as MO1
XMO2C ITUNE O2 VDD VDD sg13_lv_pmos w=16u l=1u m=2 $ copy of MO2 into the ring: the offset term
XCM2 O2 Z cap_cmim w=14u l=14u $ Miller compensation, as servo 1
XR2 Z R2D VSS rppd w=1u l=40u b=0 $ R2: 40/75 of R1, same width: offset (VDD/4)/R2 = 0.469 VDD/R1
XR2D R2D VSS VSS rppd w=1u l=13.3u b=0 $ R2's second segment: in series only in the upper bands (BAND3 high): R2 = 0.711 R1
XSW3 R2D BAND3B VSS VSS sg13_lv_nmos w=8u l=0.13u $ shorts R2's second segment when BAND3 is low; ~60 ohm against ~11 k
XIN3N BAND3B BAND3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ BAND3 inverter, minimum
XIN3P BAND3B BAND3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ BAND3 inverter
.ends v2i
