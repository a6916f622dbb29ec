* v2i: VCTRL to the ring's tuning current ITUNE, 8 (VCTRL + 0.469 VDD) / R1 with BAND3 low (design notes, oscillator)
.subckt v2i VDD VSS EN VCTRL IB_V2I BAND3 BAND2 BAND1 BAND0 ITUNE

* enable
XIENN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ EN inverter: gates only, minimum
XIENP ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ EN inverter pull-up
XOFF1 O1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ EN low: servo 1 output to VDD, MO1 and MO1C off
XOFF2 O2 EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ EN low: servo 2 output to VDD
XOFF2C O2C EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ EN low: MO2C off at once, not through XRF
XOFFG G EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ EN low: copy cascode off
XOFFB VBPV EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ EN low: PMOS tails off
XOFFI ITUNE ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ EN low: ITUNE to VSS, no current into the ring

* bias
XMB0 IB_V2I IB_V2I VSS VSS sg13_lv_nmos w=2u l=1u m=2 $ IB_V2I diode (20 uA); L = 1u for mirror accuracy
XMB1 VBPV IB_V2I VSS VSS sg13_lv_nmos w=2u l=1u m=1 $ 10 uA into the PMOS bias diode
XMB2 VBPV VBPV VDD VDD sg13_lv_pmos w=4u l=1u m=1 $ PMOS bias diode (10 uA)

* servo 1: Y = VCTRL, rail-to-rail input
XMTN TN IB_V2I VSS VSS sg13_lv_nmos w=0.6u l=1u m=2 $ NMOS pair tail, 6 uA: twice the first stage's current raises servo 1's loop gain at 2.5 MHz by about 4 dB
XMN1 NA Y TN VSS sg13_lv_nmos w=2u l=0.5u $ NMOS pair, Y side; small, as its gate loads Y
XMN2 NB VCTRL TN VSS sg13_lv_nmos w=2u l=0.5u $ NMOS pair, VCTRL side
XMTP TP VBPV VDD VDD sg13_lv_pmos w=4u l=1u m=2 $ PMOS pair tail, 20 uA; the pairs and loads keep their size, so the fold nodes' poles rise with the current
XMSW SW KR TP VDD sg13_lv_pmos w=8u l=0.5u m=2 $ current switch: above VDD/2 it takes the PMOS tail as the PMOS pair turns off
XMCS SW SW VSS VSS sg13_lv_nmos w=1u l=1u m=2 $ switched current diode
XMCS2 TN SW VSS VSS sg13_lv_nmos w=1u l=1u m=2 $ adds the switched current to the NMOS tail
XMP1 NC Y TP VDD sg13_lv_pmos w=4u l=0.5u $ PMOS pair, Y side: carries the loop below the NMOS pair's range
XMP2 ND VCTRL TP VDD sg13_lv_pmos w=4u l=0.5u $ PMOS pair, VCTRL side
XMLA NA NA VDD VDD sg13_lv_pmos w=2u l=0.5u $ load diode, NMOS pair Y side
XMLB NB NB VDD VDD sg13_lv_pmos w=2u l=0.5u $ load diode, NMOS pair VCTRL side
XMLC NC NC VSS VSS sg13_lv_nmos w=1u l=0.5u $ load diode, PMOS pair Y side
XMLD ND ND VSS VSS sg13_lv_nmos w=1u l=0.5u $ load diode, PMOS pair VCTRL side
XMLB2 NC NB VDD VDD sg13_lv_pmos w=2u l=0.5u $ folds I(MN2) into NC
XMLD2 NA ND VSS VSS sg13_lv_nmos w=1u l=0.5u $ folds I(MP2) into NA
XMLA2 O1 NA VDD VDD sg13_lv_pmos w=2u l=0.5u $ sources I(MN1) + I(MP2) into O1
XMLC2 O1 NC VSS VSS sg13_lv_nmos w=1u l=0.5u $ sinks I(MP1) + I(MN2): O1 rises with Y, negative feedback
XCO1 O1 VDD cap_cmim w=17u l=17u $ ~0.45 pF: with the doubled tails it keeps ITUNE's peaking under 1 dB at ff_cold above VH (2.0 dB with 0.1 pF, 1.6 dB with 0.22 pF); MO1C's gates (~1 pF at the 4x copy) carry the rest of O1's dominant pole; a Miller capacitor on Y would put its current into MO1's, and MO1C copies it (12.7 dB peaking before)
XRS1 VDD S1 VSS rppd w=1u l=4.7u b=0 $ degeneration, 0.125 R1: with O1 at VSS Y stops just above VH + 0.1, so ITUNE stays bounded to VCTRL = vdd (ITUNE(vdd)/ITUNE(VH) 1.15 at ss_hot); 5.25u left MO1 about 0.05 V of Vsd at VH + 0.1 at ss_hot
XCB1 VDD S1 cap_cmim w=30u l=30u m=2 $ bypasses XRS1 above ~40 MHz, where the servo needs MO1's own gm
XMO1 Y O1 S1 VDD sg13_lv_pmos w=32u l=0.5u m=2 $ drives R1 at twice ITUNE's term, so R1 is halved and the pole at Y doubled; W/L 64 for weak inversion, saturated at VH after XRS1's drop
XR1 Y R1P VSS rppd w=1u l=19.74u b=0 $ R1 / 2 in the upper bands, 0.53 of it in rppd; same width as R2 so their ratio holds over the rppd corners; on Y's side, so XR1S's capacitance hangs lower on the string
XR1S R1P R1B VSS rsil w=0.5u l=55.64u b=5 $ 0.47 of R1 / 2 in rsil (+3100 ppm/K): R1 / 2 goes from 8717 to 11199 ohm over -40..125 C (+1550 ppm/K), which holds band 8 at VM within 4.0 % at every corner and supply (0.4 left 5.7 % at ss_hot, 0.5 4.8 % at ff_cold); six legs along the strip
XR1D R1B R1Q VSS rppd w=1u l=2.60u b=0 $ R1's second segment, in series in the lower bands: 1.144 x with XR1DS, so ITUNE at VM is the same either side of BAND3
XR1DS R1Q VSS VSS rsil w=0.5u l=47.29u b=0 $ 0.47 of the second segment in rsil, as XR1S, so the segments' ratio holds over temperature
XDA1 VSS R1P dantenna $ junction on the resistor-only links (XDA1..XDA4): without one a first Newton step of the op left the node with no conductance (singular matrix at XR1's end); reverse-biased, leaks pA against ~50 uA
XDA2 VSS R1Q dantenna $ as XDA1
XSW1 R1B BAND3 VSS VSS sg13_lv_nmos w=16u l=0.13u $ shorts XR1D in the upper bands; ~30 ohm against ~1.4 k

* copy into the ring at MO1's Vsd
XRS1C VDD S1C VSS rppd w=1u l=9.4u b=0 m=8 $ MO1C's degeneration, twice XRS1 for a half copy, 8 in parallel for the 4x copy
XCB1C VDD S1C cap_cmim w=30u l=30u m=8 $ as XCB1, for the 4x copy: the copy's bypass corner stays the master's
XMO1C A O1 S1C VDD sg13_lv_pmos w=32u l=0.5u m=8 $ 4x MO1: the VCTRL/R1 term, for a ring of 8x the old stage current (T4: ring noise as 1/sqrt(P))
XMK1C ITUNE G A VDD sg13_lv_pmos w=16u l=0.5u m=8 $ 8 x 16u at MO1C's 8x current; cascode, holds A at Y so MO1C copies MO1 where MO1 leaves saturation; 12u..16u keeps this loop under 1 dB peaking at ss_hot (20u rings)
XMTA TA IB_V2I VSS VSS sg13_lv_nmos w=2u l=1u m=1 $ cascode amplifier tail, 10 uA
XMA1 GA A TA VSS sg13_lv_nmos w=4u l=0.5u $ cascode amplifier, A side; NMOS pair, since it must work where Y is high
XMA2 GB Y TA VSS sg13_lv_nmos w=4u l=0.5u $ cascode amplifier, Y side
XMAA GA GA VDD VDD sg13_lv_pmos w=8u l=2u $ load diode, A side; L 2u: a systematic offset of 18 mV at ss_hot with 0.5u halved ITUNE's slope at VH
XMAB GB GB VDD VDD sg13_lv_pmos w=8u l=2u $ load diode, Y side
XMAB2 G GB VDD VDD sg13_lv_pmos w=8u l=2u $ sources the Y side's current into G
XMAA2 GN GA VDD VDD sg13_lv_pmos w=8u l=2u $ A side's current into the NMOS mirror
XMAN GN GN VSS VSS sg13_lv_nmos w=4u l=2u $ NMOS mirror diode
XMAN2 G GN VSS VSS sg13_lv_nmos w=4u l=2u $ sinks the A side's current from G: G falls when A rises above Y
XMAP G IB_V2I VSS VSS sg13_lv_nmos w=0.3u l=10u $ 0.15 uA pull-down: G to VSS (cascode fully on) where Y is below the pair's range
XRZ VDD GZ VSS rppd w=1u l=38u b=0 $ ~10 k: a zero near the copy loop's crossover (27 MHz with XCG), for 83 deg at ff_cold where the GA and GN diodes' poles sit nearest (55 deg and 2.2 dB in ITUNE without it)
XCG G GZ cap_cmim w=20u l=20u $ ~0.6 pF, dominant pole at G: the copy's cascode loop crossed at 72..79 MHz with -16..-2 deg of margin at ss_hot above 0.78 V, where G had only MK1C's gate (T1)

* servo 2: Z = VDD/4, the offset term
XRD1 VDD KR VSS rppd w=0.5u l=120u b=0 $ divider top, two units (~60 k)
XRD1B KR K VSS rppd w=0.5u l=60u b=0 $ divider, one unit: KR = VDD/2 for the current switch
XRD2 K KB VSS rppd w=0.5u l=60u b=0 $ divider bottom, one unit: K = VDD/4
XMSD KB EN VSS VSS sg13_lv_nmos w=4u l=0.13u $ divider switch at the bottom: EN low lifts K and KR to VDD, so MQ2 and MSW are off (a top switch left K at VSS, and O2 pulled up fed 78 uA through MQ2 backwards); ~0.1 k against ~32 k
XMTQ TQ VBPV VDD VDD sg13_lv_pmos w=4u l=1u m=1 $ tail, 10 uA; PMOS pair since K is low (0.3 V)
XMQ1 NQ Z TQ VDD sg13_lv_pmos w=8u l=0.5u $ PMOS pair, Z side
XMQ2 O2 K TQ VDD sg13_lv_pmos w=8u l=0.5u $ PMOS pair, K side
XMQ3 NQ NQ VSS VSS sg13_lv_nmos w=1u l=0.5u $ mirror load diode
XMQ4 O2 NQ VSS VSS sg13_lv_nmos w=1u l=0.5u $ mirror load output: O2 rises with Z, negative feedback through MO2
XCM2 O2 VDD cap_cmim w=12u l=12u $ ~0.2 pF, dominant pole at O2, as XCO1: ITUNE/K peaks under 0.1 dB at every corner (1.5..2.7 dB with a Miller capacitor)
XRS2 VDD S2 VSS rppd w=1u l=26u b=0 $ degeneration, ~7 k, 0.2 V at the offset current: MO2's channel noise reaches Z divided by 1 + gm Rs (about 7)
XMO2 Z O2 S2 VDD sg13_lv_pmos w=16u l=1u m=2 $ drives R2
XRF O2 O2C VSS rhigh w=0.5u l=50u b=0 $ ~140 k with XCF and MO2C's gates (~6 pF, 0.8 us, so the offset settles well inside seq's start-up waits): servo 2, K, R2 and MO2 reach ITUNE only below ~200 kHz, where the loop takes them out; no DC current
XCF O2C VDD cap_cmim w=30u l=30u m=3 $ ~4 pF beside MO2C's gates (~2 pF): the filter's own noise above its corner falls as 1/C
XRS2C VDD S2C VSS rppd w=1u l=26u b=0 m=8 $ XRS2 for the 8x copy: MO2 and MO2C were 40 % of ITUNE's noise at 1..10 MHz undegenerated
XMO2C ITUNE O2C S2C VDD sg13_lv_pmos w=16u l=1u m=16 $ 8x MO2 into the ring: the offset term; Vsd 0.5..0.7 V after XRS2C, saturated at every VCTRL
XR2 Z R2P VSS rppd w=1u l=23.98u b=0 $ R2 in the lower bands: 0.533 R1, offset (VDD/4)/R2 = 0.469 VDD/R1; 0.53 of it in rppd
XR2S R2P R2D VSS rsil w=0.5u l=57.83u b=6 $ 0.47 of R2 in rsil, R1's share, so R2 / R1 holds over temperature and over both sheets' corners; seven legs along the strip
XR2D R2D R2Q VSS rppd w=1u l=4.00u b=0 $ R2's second segment, in series in the upper bands: R2 = 0.711 x 75u of rppd at 27 C (same resistance at 27 C, tt, as before the rsil share)
XR2DS R2Q VSS VSS rsil w=0.5u l=35.17u b=1 $ 0.47 of the second segment in rsil, as XR2S
XDA3 VSS R2P dantenna $ as XDA1
XDA4 VSS R2Q dantenna $ as XDA1
XSW3 R2D BAND3B VSS VSS sg13_lv_nmos w=8u l=0.13u $ shorts XR2D in the lower bands; ~60 ohm against ~2 k
XIN3N BAND3B BAND3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ BAND3 inverter, minimum
XIN3P BAND3B BAND3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ BAND3 inverter

* wire loads
CW_Y Y VSS 6f $ wire load: ~60 um at 0.1 fF/um, R1 to MO1's drain and the three pairs' gates
CW_O1 O1 VSS 8f $ wire load: ~80 um, servo 1's output to MO1 and the MO1C array
CW_S1 S1 VSS 3f $ wire load: ~30 um, XRS1 to MO1's sources
CW_S1C S1C VSS 6f $ wire load: ~60 um, XRS1C to the MO1C array's sources
CW_A A VSS 6f $ wire load: ~60 um, MO1C's drains to MK1C and MA1's gate
CW_G G VSS 4f $ wire load: ~40 um, the cascode amplifier to MK1C's gates
CW_GA GA VSS 2f $ wire load: ~20 um, mirror node
CW_GB GB VSS 2f $ wire load: ~20 um, mirror node
CW_GN GN VSS 2f $ wire load: ~20 um, mirror node
CW_NA NA VSS 2f $ wire load: ~20 um, servo 1 fold node
CW_NB NB VSS 2f $ wire load: ~20 um, servo 1 fold node
CW_NC NC VSS 2f $ wire load: ~20 um, servo 1 fold node
CW_ND ND VSS 2f $ wire load: ~20 um, servo 1 fold node
CW_O2 O2 VSS 6f $ wire load: ~60 um, servo 2's output to MO2 and XRF
CW_O2C O2C VSS 6f $ wire load: ~60 um, XCF to the MO2C array's gates
CW_S2C S2C VSS 6f $ wire load: ~60 um, XRS2C to the MO2C array's sources
CW_Z Z VSS 4f $ wire load: ~40 um, R2 to MO2 and MQ1's gate
CW_R1P R1P VSS 2f $ wire load: ~20 um, XR1 to XR1S
CW_R1Q R1Q VSS 2f $ wire load: ~20 um, XR1D to XR1DS
CW_R2P R2P VSS 2f $ wire load: ~20 um, XR2 to XR2S
CW_R2Q R2Q VSS 2f $ wire load: ~20 um, XR2D to XR2DS
CW_K K VSS 10f $ wire load: ~100 um along the divider to MQ2's gate
CW_KR KR VSS 6f $ wire load: ~60 um, divider tap to MSW's gate
.ends v2i
