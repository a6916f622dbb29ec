* ring: three-stage current-starved ring oscillator with 16 bands, POISE-TILE
*
* EN:    high runs the ring; low parks it with every node at a rail (park, at the end).
* ITUNE: the tuning current, SOURCED by v2i INTO this port and sunk here in the NMOS diode MND
*        (the bias currents' convention). About 46..80 uA at tt over VL..VH; the port sits at
*        one NMOS Vgs (about 0.45..0.5 V).
* IB_RING: 10 uA sourced by the bias block, sunk in MNF; a quarter of it is added to ITUNE as a
*        keep-alive floor, so the ring runs (slowly) before the v2i servo has settled.
* BAND[3:0]: digital, VSS..VDD. Each stage's starving current is
*        I_stage = (ITUNE + IB_RING/4) x (3 + BAND) / 6 ,
*        by binary legs (1, 2, 4, 8 units) beside an always-on 3-unit base leg, on the NMOS and
*        the PMOS side. Bands are switched at the leg gates (gate to bias or to the rail), so the
*        stack stays four devices deep. f ~ I_stage^0.7 here (the switching devices' crowbar
*        current grows with the edge time), so 3..18 units span about 3.5x and a band ~1.45x.
* VCO:   rail-to-rail output, three inverters after stage 2 (VCO follows N3 and is low while
*        N1 is held low). Every stage output carries one identical first buffer inverter, so the
*        three stages see the same load.
* CWIRE*: wire loads standing in for the drawn ring's routing: 0.6 of bare until a stage is
*        drawn (8 fF: 1070 MHz loaded against 1732 MHz bare, band 8 at VM, tt).
*
* Unit leg: NMOS 0.5u/0.26u, PMOS 1u/0.26u: L = 2 x minimum (flicker, mirror matching), narrow
* so the legs' drain capacitance on the stage's internal nodes stays small. The switching
* devices keep minimum L: the top band needs their speed (1.7 GHz at tt, 1.33 GHz at ss_hot).
.subckt ring VDD VSS EN ITUNE IB_RING BAND3 BAND2 BAND1 BAND0 VCO

* ---------------------------------------------------------------- bias: reference diodes
XMND ITUNE ITUNE VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=6 $ reference diode, 6 units: base leg (3 units) carries I_ref/2, so I_stage = I_ref (3+BAND)/6
XMNF IB_RING IB_RING VSS VSS sg13_lv_nmos w=1u l=0.26u m=4 $ IB_RING diode, 4 units
XMNF2 VPF IB_RING VSS VSS sg13_lv_nmos w=1u l=0.26u m=1 $ 1 of 4 units: 2.5 uA for the keep-alive floor
XMPF VPF VPF VDD VDD sg13_lv_pmos w=1u l=0.26u m=1 $ floor PMOS diode
XMPF2 ITUNE VPF VDD VDD sg13_lv_pmos w=1u l=0.26u m=1 $ sources the 2.5 uA floor into the reference diode
XMNP VBP ITUNE VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=6 $ copies I_ref to the PMOS diode, same 6 units as MND
XMPD VBP VBP VDD VDD sg13_lv_pmos w=1u l=0.26u m=6 $ PMOS reference diode, 6 PMOS units: PMOS legs carry the NMOS legs' current
XCDN VSS ITUNE VSS VSS sg13_lv_nmos w=8u l=4u m=1 $ decap on VBN (~0.3 pF): keeps the stages' kickback off the mirror (pole ~100 MHz, far above the 2 MHz loop)
XCDP VDD VBP VDD VDD sg13_lv_pmos w=8u l=4u m=1 $ decap on VBP (~0.3 pF), same reason

* ---------------------------------------------------------------- band switches (per bit: leg gate to bias or to the rail)
XIB0N BB0 BAND0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ BAND0 inverter, minimum: drives gates only
XIB0P BB0 BAND0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ BAND0 inverter
XSN0 VN0 BAND0 ITUNE VSS sg13_lv_nmos w=0.5u l=0.13u $ pass VBN to leg-0 gates; gate-only load, so small
XSN0L VN0 BB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ leg-0 gates to VSS when off
XSP0 VP0 BB0 VBP VDD sg13_lv_pmos w=1u l=0.13u $ pass VBP to PMOS leg-0 gates
XSP0L VP0 BAND0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ PMOS leg-0 gates to VDD when off
XIB1N BB1 BAND1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ BAND1 inverter, minimum
XIB1P BB1 BAND1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ BAND1 inverter
XSN1 VN1 BAND1 ITUNE VSS sg13_lv_nmos w=0.5u l=0.13u $ pass VBN to leg-1 gates
XSN1L VN1 BB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ leg-1 gates to VSS when off
XSP1 VP1 BB1 VBP VDD sg13_lv_pmos w=1u l=0.13u $ pass VBP to PMOS leg-1 gates
XSP1L VP1 BAND1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ PMOS leg-1 gates to VDD when off
XIB2N BB2 BAND2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ BAND2 inverter, minimum
XIB2P BB2 BAND2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ BAND2 inverter
XSN2 VN2 BAND2 ITUNE VSS sg13_lv_nmos w=0.5u l=0.13u $ pass VBN to leg-2 gates
XSN2L VN2 BB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ leg-2 gates to VSS when off
XSP2 VP2 BB2 VBP VDD sg13_lv_pmos w=1u l=0.13u $ pass VBP to PMOS leg-2 gates
XSP2L VP2 BAND2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ PMOS leg-2 gates to VDD when off
XIB3N BB3 BAND3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ BAND3 inverter, minimum
XIB3P BB3 BAND3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ BAND3 inverter
XSN3 VN3 BAND3 ITUNE VSS sg13_lv_nmos w=0.5u l=0.13u $ pass VBN to leg-3 gates
XSN3L VN3 BB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ leg-3 gates to VSS when off
XSP3 VP3 BB3 VBP VDD sg13_lv_pmos w=1u l=0.13u $ pass VBP to PMOS leg-3 gates
XSP3L VP3 BAND3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ PMOS leg-3 gates to VDD when off

* ---------------------------------------------------------------- stage 1: N3 -> N1
XP1B SP1 VBP VDD VDD sg13_lv_pmos w=1u l=0.26u m=3 $ PMOS base leg, 3 units (always on)
XP10 SP1 VP0 VDD VDD sg13_lv_pmos w=1u l=0.26u m=1 $ PMOS leg BAND0, 1 unit
XP11 SP1 VP1 VDD VDD sg13_lv_pmos w=1u l=0.26u m=2 $ PMOS leg BAND1, 2 units
XP12 SP1 VP2 VDD VDD sg13_lv_pmos w=1u l=0.26u m=4 $ PMOS leg BAND2, 4 units
XP13 SP1 VP3 VDD VDD sg13_lv_pmos w=1u l=0.26u m=8 $ PMOS leg BAND3, 8 units
XP1I N1 N3 SP1 VDD sg13_lv_pmos w=4u l=0.13u $ switching PMOS: minimum L for the top band's speed, 2x NMOS width for mobility
XN1I N1 N3 SN1 VSS sg13_lv_nmos w=2u l=0.13u $ switching NMOS: minimum L; 2u keeps its drive well above the top band's ~150 uA
XN1B SN1 ITUNE VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=3 $ NMOS base leg, 3 units (always on)
XN10 SN1 VN0 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=1 $ NMOS leg BAND0, 1 unit
XN11 SN1 VN1 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=2 $ NMOS leg BAND1, 2 units
XN12 SN1 VN2 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=4 $ NMOS leg BAND2, 4 units
XN13 SN1 VN3 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=8 $ NMOS leg BAND3, 8 units
CWIRE1 N1 VSS 8f $ wire load: 0.6 of bare until a stage is drawn

* ---------------------------------------------------------------- stage 2: N1 -> N2
XP2B SP2 VBP VDD VDD sg13_lv_pmos w=1u l=0.26u m=3 $ PMOS base leg, 3 units (always on)
XP20 SP2 VP0 VDD VDD sg13_lv_pmos w=1u l=0.26u m=1 $ PMOS leg BAND0, 1 unit
XP21 SP2 VP1 VDD VDD sg13_lv_pmos w=1u l=0.26u m=2 $ PMOS leg BAND1, 2 units
XP22 SP2 VP2 VDD VDD sg13_lv_pmos w=1u l=0.26u m=4 $ PMOS leg BAND2, 4 units
XP23 SP2 VP3 VDD VDD sg13_lv_pmos w=1u l=0.26u m=8 $ PMOS leg BAND3, 8 units
XP2I N2 N1 SP2 VDD sg13_lv_pmos w=4u l=0.13u $ switching PMOS, as stage 1
XN2I N2 N1 SN2 VSS sg13_lv_nmos w=2u l=0.13u $ switching NMOS, as stage 1
XN2B SN2 ITUNE VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=3 $ NMOS base leg, 3 units (always on)
XN20 SN2 VN0 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=1 $ NMOS leg BAND0, 1 unit
XN21 SN2 VN1 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=2 $ NMOS leg BAND1, 2 units
XN22 SN2 VN2 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=4 $ NMOS leg BAND2, 4 units
XN23 SN2 VN3 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=8 $ NMOS leg BAND3, 8 units
CWIRE2 N2 VSS 8f $ wire load: 0.6 of bare until a stage is drawn

* ---------------------------------------------------------------- stage 3: N2 -> N3
XP3B SP3 VBP VDD VDD sg13_lv_pmos w=1u l=0.26u m=3 $ PMOS base leg, 3 units (always on)
XP30 SP3 VP0 VDD VDD sg13_lv_pmos w=1u l=0.26u m=1 $ PMOS leg BAND0, 1 unit
XP31 SP3 VP1 VDD VDD sg13_lv_pmos w=1u l=0.26u m=2 $ PMOS leg BAND1, 2 units
XP32 SP3 VP2 VDD VDD sg13_lv_pmos w=1u l=0.26u m=4 $ PMOS leg BAND2, 4 units
XP33 SP3 VP3 VDD VDD sg13_lv_pmos w=1u l=0.26u m=8 $ PMOS leg BAND3, 8 units
XP3I N3 N2 SP3 VDD sg13_lv_pmos w=4u l=0.13u $ switching PMOS, as stage 1
XN3I N3 N2 SN3 VSS sg13_lv_nmos w=2u l=0.13u $ switching NMOS, as stage 1
XN3B SN3 ITUNE VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=3 $ NMOS base leg, 3 units (always on)
XN30 SN3 VN0 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=1 $ NMOS leg BAND0, 1 unit
XN31 SN3 VN1 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=2 $ NMOS leg BAND1, 2 units
XN32 SN3 VN2 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=4 $ NMOS leg BAND2, 4 units
XN33 SN3 VN3 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=8 $ NMOS leg BAND3, 8 units
CWIRE3 N3 VSS 8f $ wire load: 0.6 of bare until a stage is drawn

* ---------------------------------------------------------------- output: level restorer and buffer
XB1N B1 N1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ dummy first buffer: equal load on stage 1
XB1P B1 N1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ dummy first buffer, PMOS
XB2N B2 N2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ first buffer: small, restores the starved stage's slow edge to full swing
XB2P B2 N2 VDD VDD sg13_lv_pmos w=1u l=0.13u $ Wp/Wn 2 puts its threshold at the middle of N2's swing: B2 at 50.0..50.4 % duty
XB3N B3 N3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ dummy first buffer: equal load on stage 3
XB3P B3 N3 VDD VDD sg13_lv_pmos w=1u l=0.13u $ dummy first buffer, PMOS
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
