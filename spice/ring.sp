* ring: three-stage current-starved ring oscillator with 16 bands (design notes, oscillator)
.subckt ring VDD VSS EN ITUNE IB_RING BAND3 BAND2 BAND1 BAND0 VCO

* ---------------------------------------------------------------- bias: reference diodes
XMND ITUNE ITUNE VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=48 $ reference diode, 6 units of 8 devices: base leg (3 units) carries I_ref/2, so I_stage = I_ref (3+BAND)/6; every stage and bias device is 8x the first ring's at 8x ITUNE, for its noise as 1/sqrt(P) (T4), and the input pole stays put
XMNF IB_RING IB_RING VSS VSS sg13_lv_nmos w=1u l=0.26u m=4 $ IB_RING diode, 4 units
XMNF2 VPF IB_RING VSS VSS sg13_lv_nmos w=1u l=0.26u m=1 $ 1 of 4 units: 2.5 uA for the keep-alive floor
XMPF VPF VPF VDD VDD sg13_lv_pmos w=1u l=0.26u m=1 $ floor PMOS diode
XMPF2 ITUNE VPF VDD VDD sg13_lv_pmos w=1u l=0.26u m=8 $ sources 8 x 2.5 uA of floor into the reference diode, so the floor keeps its share of ITUNE
XMNP VBP ITUNE VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=48 $ copies I_ref to the PMOS diode, same 6 units as MND
XMPD VBP VBP VDD VDD sg13_lv_pmos w=1u l=0.26u m=48 $ PMOS reference diode, 6 PMOS units: PMOS legs carry the NMOS legs' current
XCDN VSS ITUNE VSS VSS sg13_lv_nmos w=8u l=4u m=8 $ decap on VBN (~2.4 pF, 8x with the legs): keeps the stages' kickback off the mirror (pole ~100 MHz, far above the 2 MHz loop)
XCDP VDD VBP VDD VDD sg13_lv_pmos w=8u l=4u m=8 $ decap on VBP (~2.4 pF), same reason

* ---------------------------------------------------------------- band switches (per bit: leg gate to bias or to the rail)
XIB0N BB0 BAND0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ BAND0 inverter, minimum: drives gates only
XIB0P BB0 BAND0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ BAND0 inverter
XSN0 VN0 BAND0 ITUNE VSS sg13_lv_nmos w=0.5u l=0.13u m=8 $ pass VBN to leg-0 gates; m=8 with the legs, so its on-resistance on their gates keeps its RC and noise
XSN0L VN0 BB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ leg-0 gates to VSS when off
XSP0 VP0 BB0 VBP VDD sg13_lv_pmos w=1u l=0.13u m=8 $ pass VBP to PMOS leg-0 gates
XSP0L VP0 BAND0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ PMOS leg-0 gates to VDD when off
XIB1N BB1 BAND1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ BAND1 inverter, minimum
XIB1P BB1 BAND1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ BAND1 inverter
XSN1 VN1 BAND1 ITUNE VSS sg13_lv_nmos w=0.5u l=0.13u m=8 $ pass VBN to leg-1 gates
XSN1L VN1 BB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ leg-1 gates to VSS when off
XSP1 VP1 BB1 VBP VDD sg13_lv_pmos w=1u l=0.13u m=8 $ pass VBP to PMOS leg-1 gates
XSP1L VP1 BAND1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ PMOS leg-1 gates to VDD when off
XIB2N BB2 BAND2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ BAND2 inverter, minimum
XIB2P BB2 BAND2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ BAND2 inverter
XSN2 VN2 BAND2 ITUNE VSS sg13_lv_nmos w=0.5u l=0.13u m=8 $ pass VBN to leg-2 gates
XSN2L VN2 BB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ leg-2 gates to VSS when off
XSP2 VP2 BB2 VBP VDD sg13_lv_pmos w=1u l=0.13u m=8 $ pass VBP to PMOS leg-2 gates
XSP2L VP2 BAND2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ PMOS leg-2 gates to VDD when off
XIB3N BB3 BAND3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ BAND3 inverter, minimum
XIB3P BB3 BAND3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ BAND3 inverter
XSN3 VN3 BAND3 ITUNE VSS sg13_lv_nmos w=0.5u l=0.13u m=8 $ pass VBN to leg-3 gates
XSN3L VN3 BB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ leg-3 gates to VSS when off
XSP3 VP3 BB3 VBP VDD sg13_lv_pmos w=1u l=0.13u m=8 $ pass VBP to PMOS leg-3 gates
XSP3L VP3 BAND3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ PMOS leg-3 gates to VDD when off

* ---------------------------------------------------------------- stage 1: N3 -> N1
XP1B SP1 VBP VDD VDD sg13_lv_pmos w=1u l=0.26u m=24 $ PMOS base leg, 3 units (always on)
XP10 SP1 VP0 VDD VDD sg13_lv_pmos w=1u l=0.26u m=8 $ PMOS leg BAND0, 1 unit
XP11 SP1 VP1 VDD VDD sg13_lv_pmos w=1u l=0.26u m=16 $ PMOS leg BAND1, 2 units
XP12 SP1 VP2 VDD VDD sg13_lv_pmos w=1u l=0.26u m=32 $ PMOS leg BAND2, 4 units
XP13 SP1 VP3 VDD VDD sg13_lv_pmos w=1u l=0.26u m=64 $ PMOS leg BAND3, 8 units
XP1I N1 N3 SP1 VDD sg13_lv_pmos w=4u l=0.13u m=8 $ switching PMOS: minimum L for the top band's speed, 2x NMOS width for mobility
XN1I N1 N3 SN1 VSS sg13_lv_nmos w=2u l=0.13u m=8 $ switching NMOS: minimum L; 2u keeps its drive well above the top band's ~150 uA
XN1B SN1 ITUNE VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=24 $ NMOS base leg, 3 units (always on)
XN10 SN1 VN0 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=8 $ NMOS leg BAND0, 1 unit
XN11 SN1 VN1 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=16 $ NMOS leg BAND1, 2 units
XN12 SN1 VN2 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=32 $ NMOS leg BAND2, 4 units
XN13 SN1 VN3 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=64 $ NMOS leg BAND3, 8 units
CWIRE1 N1 VSS 64f $ wire load: 0.6 of bare until a stage is drawn (8 fF at the 1x ring, scaled with the stage)

* ---------------------------------------------------------------- stage 2: N1 -> N2
XP2B SP2 VBP VDD VDD sg13_lv_pmos w=1u l=0.26u m=24 $ PMOS base leg, 3 units (always on)
XP20 SP2 VP0 VDD VDD sg13_lv_pmos w=1u l=0.26u m=8 $ PMOS leg BAND0, 1 unit
XP21 SP2 VP1 VDD VDD sg13_lv_pmos w=1u l=0.26u m=16 $ PMOS leg BAND1, 2 units
XP22 SP2 VP2 VDD VDD sg13_lv_pmos w=1u l=0.26u m=32 $ PMOS leg BAND2, 4 units
XP23 SP2 VP3 VDD VDD sg13_lv_pmos w=1u l=0.26u m=64 $ PMOS leg BAND3, 8 units
XP2I N2 N1 SP2 VDD sg13_lv_pmos w=4u l=0.13u m=8 $ switching PMOS, as stage 1
XN2I N2 N1 SN2 VSS sg13_lv_nmos w=2u l=0.13u m=8 $ switching NMOS, as stage 1
XN2B SN2 ITUNE VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=24 $ NMOS base leg, 3 units (always on)
XN20 SN2 VN0 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=8 $ NMOS leg BAND0, 1 unit
XN21 SN2 VN1 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=16 $ NMOS leg BAND1, 2 units
XN22 SN2 VN2 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=32 $ NMOS leg BAND2, 4 units
XN23 SN2 VN3 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=64 $ NMOS leg BAND3, 8 units
CWIRE2 N2 VSS 64f $ wire load: 0.6 of bare until a stage is drawn (8 fF at the 1x ring, scaled with the stage)

* ---------------------------------------------------------------- stage 3: N2 -> N3
XP3B SP3 VBP VDD VDD sg13_lv_pmos w=1u l=0.26u m=24 $ PMOS base leg, 3 units (always on)
XP30 SP3 VP0 VDD VDD sg13_lv_pmos w=1u l=0.26u m=8 $ PMOS leg BAND0, 1 unit
XP31 SP3 VP1 VDD VDD sg13_lv_pmos w=1u l=0.26u m=16 $ PMOS leg BAND1, 2 units
XP32 SP3 VP2 VDD VDD sg13_lv_pmos w=1u l=0.26u m=32 $ PMOS leg BAND2, 4 units
XP33 SP3 VP3 VDD VDD sg13_lv_pmos w=1u l=0.26u m=64 $ PMOS leg BAND3, 8 units
XP3I N3 N2 SP3 VDD sg13_lv_pmos w=4u l=0.13u m=8 $ switching PMOS, as stage 1
XN3I N3 N2 SN3 VSS sg13_lv_nmos w=2u l=0.13u m=8 $ switching NMOS, as stage 1
XN3B SN3 ITUNE VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=24 $ NMOS base leg, 3 units (always on)
XN30 SN3 VN0 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=8 $ NMOS leg BAND0, 1 unit
XN31 SN3 VN1 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=16 $ NMOS leg BAND1, 2 units
XN32 SN3 VN2 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=32 $ NMOS leg BAND2, 4 units
XN33 SN3 VN3 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=64 $ NMOS leg BAND3, 8 units
CWIRE3 N3 VSS 64f $ wire load: 0.6 of bare until a stage is drawn (8 fF at the 1x ring, scaled with the stage)

* ---------------------------------------------------------------- output: level restorer and buffer
XB1N B1 N1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=8 $ dummy first buffer: equal load on stage 1; 8x with the stage, so f stays the 1x ring's
XB1P B1 N1 VDD VDD sg13_lv_pmos w=1u l=0.13u m=8 $ dummy first buffer, PMOS
XB2N B2 N2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=8 $ first buffer: small, restores the starved stage's slow edge to full swing
XB2P B2 N2 VDD VDD sg13_lv_pmos w=1u l=0.13u m=8 $ Wp/Wn 2 puts its threshold at the middle of N2's swing: B2 at 50.0..50.4 % duty
XB3N B3 N3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=8 $ dummy first buffer: equal load on stage 3
XB3P B3 N3 VDD VDD sg13_lv_pmos w=1u l=0.13u m=8 $ dummy first buffer, PMOS
XB4N B4 B2 VSS VSS sg13_lv_nmos w=1u l=0.13u $ second buffer, fan-out 2; 1.5u pulled the ring 0.5 % up (Miller on N2)
XB4P B4 B2 VDD VDD sg13_lv_pmos w=2u l=0.13u $ Wp/Wn 2: equal rise and fall delays
XO1N VCO B4 VSS VSS sg13_lv_nmos w=3u l=0.13u $ output inverter, fan-out 3, into ~28 fF (MMD cell 0, retime, outbuf): 30..37 ps fall (20-80 %)
XO1P VCO B4 VDD VDD sg13_lv_pmos w=6u l=0.13u $ Wp/Wn 2: duty 49.4..51.5 % at every corner and band; 1.5u/1u from N3 gave 43 % (38 % at ss_hot)

* ---------------------------------------------------------------- park (EN low)
* EN low holds N1 low and turns stages 2 and 3 into plain inverters, so N2 is high, N3 and VCO
* are low, and the buffers, the MMD, retime and outbuf see rails (the v2i holds ITUNE at VSS).
* Only N1 carries a park drain, since every drain on a stage node slows the ring: one minimum
* device on each of the three nodes cost 0.66 % in f.
XIENN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ EN inverter: gates only, minimum
XIENP ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ EN inverter pull-up
XPKBP VBP EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ PMOS legs hard off; on 0.3 pF of decap, so no speed needed
XPKFP VPF EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ floor PMOS off, no current into ITUNE
XPK1N N1 ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ N1 low; minimum: it holds N1 against the off legs' leakage, the three park drains slow the ring 0.15 % (tt, band 8, VM) and move its phase noise < 0.01 dB
XPK2P SP2 EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ stage 2 drives N2 high; minimum, beside SP2's 18 leg drains
XPK3N SN3 ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ stage 3 drives N3 low; minimum, beside SN3's 18 leg drains
.ends ring
