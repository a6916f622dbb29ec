* ring: three-stage current-starved ring oscillator with 16 bands (design notes, oscillator)
.subckt ring VDD VSS EN ITUNE IB_RING BAND3 BAND2 BAND1 BAND0 VCO

* ---------------------------------------------------------------- bias: reference diodes
XMND ITUNE ITUNE VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=44 $ reference diode, 44 leg units: I_stage = I_ref (legs in use) / 44, 35..168 over the bands; 44 rather than 48 so that band 0 keeps running at VL at ff, 125 C, 1.14 V, with XCN1..3 taking the speed back; 8x the first ring's for its noise (T4)
XMNF IB_RING IB_RING VSS VSS sg13_lv_nmos w=1u l=0.26u m=4 $ IB_RING diode, 4 units
XMNF2 VPF IB_RING VSS VSS sg13_lv_nmos w=1u l=0.26u m=1 $ 1 of 4 units: 2.5 uA for the keep-alive floor
XMPF VPF VPF VDD VDD sg13_lv_pmos w=1u l=0.26u m=1 $ floor PMOS diode
XMPF2 ITUNE VPF VDD VDD sg13_lv_pmos w=1u l=0.26u m=8 $ sources 8 x 2.5 uA of floor into the reference diode, so the floor keeps its share of ITUNE
XMNP VBP ITUNE VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=48 $ copies I_ref 48/44 to the PMOS diode, so a PMOS leg unit carries I_ref / 44 as an NMOS one does
XMPD VBP VBP VDD VDD sg13_lv_pmos w=1u l=0.26u m=48 $ PMOS reference diode, 48 PMOS units: PMOS legs carry the NMOS legs' current
XCDN VSS ITUNE VSS VSS sg13_lv_nmos w=8u l=4u m=8 $ decap on VBN (~2.4 pF, 8x with the legs): keeps the stages' kickback off the mirror (pole ~100 MHz, far above the 2 MHz loop)
XCDP VDD VBP VDD VDD sg13_lv_pmos w=8u l=4u m=8 $ decap on VBP (~2.4 pF), same reason

* ---------------------------------------------------------------- band inverters
XIB0N BB0 BAND0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ BAND0 inverter, minimum: drives gates only
XIB0P BB0 BAND0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ BAND0 inverter
XIB1N BB1 BAND1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ BAND1 inverter, minimum
XIB1P BB1 BAND1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ BAND1 inverter
XIB2N BB2 BAND2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ BAND2 inverter, minimum
XIB2P BB2 BAND2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ BAND2 inverter
XIB3N BB3 BAND3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ BAND3 inverter, minimum
XIB3P BB3 BAND3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ BAND3 inverter

* ---------------------------------------------------------------- quarter switches (BAND3..2: leg gates to the bias nodes or to the rail)
XSNQ1A VNQ1 BAND3 ITUNE VSS sg13_lv_nmos w=0.5u l=0.13u m=12 $ VBN to the quarter-1 gates, with XSNQ1B an OR of BAND3 and BAND2; m=12 for 19 leg units behind it (4 a pass was the first ring's widest)
XSNQ1B VNQ1 BAND2 ITUNE VSS sg13_lv_nmos w=0.5u l=0.13u m=12 $ as XSNQ1A
XSNQ1L VNQ1 BB3 NQ1S VSS sg13_lv_nmos w=0.3u l=0.13u $ quarter-1 gates to VSS in quarter 0 only, in series with XSNQ1M
XSNQ1M NQ1S BB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as XSNQ1L
XSPQ1A VPQ1 BB3 VBP VDD sg13_lv_pmos w=1u l=0.13u m=12 $ VBP to the PMOS quarter-1 gates, as XSNQ1A
XSPQ1B VPQ1 BB2 VBP VDD sg13_lv_pmos w=1u l=0.13u m=12 $ as XSPQ1A
XSPQ1L VPQ1 BAND3 PQ1S VDD sg13_lv_pmos w=0.6u l=0.13u $ PMOS quarter-1 gates to VDD in quarter 0 only, in series with XSPQ1M
XSPQ1M PQ1S BAND2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ as XSPQ1L
XSNQ2 VNQ2 BAND3 ITUNE VSS sg13_lv_nmos w=0.5u l=0.13u m=32 $ VBN to the quarter-2 gates and on to quarter 3's: 97 leg units behind it, and its channel noise reaches all three stages at once
XSNQ2L VNQ2 BB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ quarter-2 gates to VSS when off
XSPQ2 VPQ2 BB3 VBP VDD sg13_lv_pmos w=1u l=0.13u m=32 $ VBP to the PMOS quarter-2 gates, as XSNQ2
XSPQ2L VPQ2 BAND3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ PMOS quarter-2 gates to VDD when off
XSNQ3 VNQ3 BAND2 VNQ2 VSS sg13_lv_nmos w=0.5u l=0.13u m=16 $ VNQ2 to the quarter-3 gates: taken from VNQ2, so BAND3 AND BAND2 needs no gate; 56 leg units behind it
XSNQ3L VNQ3 BB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ quarter-3 gates to VSS in quarter 2 (in quarters 0 and 1 XSNQ3 passes VNQ2's VSS)
XSPQ3 VPQ3 BB2 VPQ2 VDD sg13_lv_pmos w=1u l=0.13u m=16 $ VPQ2 to the PMOS quarter-3 gates, as XSNQ3
XSPQ3L VPQ3 BAND2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ PMOS quarter-3 gates to VDD in quarter 2

* ---------------------------------------------------------------- fine switches (BAND1..0: each quarter's legs behind that quarter's gate node)
XSN0Q0 VN0Q0 BAND0 ITUNE VSS sg13_lv_nmos w=0.5u l=0.13u m=2 $ VBN to the BAND0 legs of quarter 0; about one pass unit for two leg units, as the quarter switches
XSN0Q0L VN0Q0 BB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ to VSS when off
XSP0Q0 VP0Q0 BB0 VBP VDD sg13_lv_pmos w=1u l=0.13u m=2 $ PMOS side of XSN0Q0
XSP0Q0L VP0Q0 BAND0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ to VDD when off
XSN0Q1 VN0Q1 BAND0 VNQ1 VSS sg13_lv_nmos w=0.5u l=0.13u $ the quarter-1 node to its BAND0 legs, 1 leg units: on when BAND0 and the quarter are
XSN0Q1L VN0Q1 BB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ gates to VSS when BAND0 is low (the quarter's own pull-down holds them otherwise)
XSP0Q1 VP0Q1 BB0 VPQ1 VDD sg13_lv_pmos w=1u l=0.13u $ PMOS side of XSN0Q1
XSP0Q1L VP0Q1 BAND0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ to VDD when off
XSN0Q2 VN0Q2 BAND0 VNQ2 VSS sg13_lv_nmos w=0.5u l=0.13u m=2 $ the quarter-2 node to its BAND0 legs, 5 leg units: on when BAND0 and the quarter are
XSN0Q2L VN0Q2 BB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ to VSS when off
XSP0Q2 VP0Q2 BB0 VPQ2 VDD sg13_lv_pmos w=1u l=0.13u m=2 $ PMOS side of XSN0Q2
XSP0Q2L VP0Q2 BAND0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ to VDD when off
XSN0Q3 VN0Q3 BAND0 VNQ3 VSS sg13_lv_nmos w=0.5u l=0.13u m=2 $ the quarter-3 node to its BAND0 legs, 6 leg units: on when BAND0 and the quarter are
XSN0Q3L VN0Q3 BB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ to VSS when off
XSP0Q3 VP0Q3 BB0 VPQ3 VDD sg13_lv_pmos w=1u l=0.13u m=2 $ PMOS side of XSN0Q3
XSP0Q3L VP0Q3 BAND0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ to VDD when off
XSN1Q0 VN1Q0 BAND1 ITUNE VSS sg13_lv_nmos w=0.5u l=0.13u m=4 $ VBN to the BAND1 legs of quarter 0, 8 leg units
XSN1Q0L VN1Q0 BB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ to VSS when off
XSP1Q0 VP1Q0 BB1 VBP VDD sg13_lv_pmos w=1u l=0.13u m=4 $ PMOS side of XSN1Q0
XSP1Q0L VP1Q0 BAND1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ to VDD when off
XSN1Q1 VN1Q1 BAND1 VNQ1 VSS sg13_lv_nmos w=0.5u l=0.13u $ the quarter-1 node to its BAND1 legs, 2 leg units: on when BAND1 and the quarter are
XSN1Q1L VN1Q1 BB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ to VSS when off
XSP1Q1 VP1Q1 BB1 VPQ1 VDD sg13_lv_pmos w=1u l=0.13u $ PMOS side of XSN1Q1
XSP1Q1L VP1Q1 BAND1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ to VDD when off
XSN1Q2 VN1Q2 BAND1 VNQ2 VSS sg13_lv_nmos w=0.5u l=0.13u m=4 $ the quarter-2 node to its BAND1 legs, 10 leg units: on when BAND1 and the quarter are
XSN1Q2L VN1Q2 BB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ to VSS when off
XSP1Q2 VP1Q2 BB1 VPQ2 VDD sg13_lv_pmos w=1u l=0.13u m=4 $ PMOS side of XSN1Q2
XSP1Q2L VP1Q2 BAND1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ to VDD when off
XSN1Q3 VN1Q3 BAND1 VNQ3 VSS sg13_lv_nmos w=0.5u l=0.13u m=4 $ the quarter-3 node to its BAND1 legs, 12 leg units: on when BAND1 and the quarter are
XSN1Q3L VN1Q3 BB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ to VSS when off
XSP1Q3 VP1Q3 BB1 VPQ3 VDD sg13_lv_pmos w=1u l=0.13u m=4 $ PMOS side of XSN1Q3
XSP1Q3L VP1Q3 BAND1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ to VDD when off

* ---------------------------------------------------------------- stage 1: N3 -> N1
XP1B SP1 VBP VDD VDD sg13_lv_pmos w=1u l=0.26u m=35 $ PMOS base leg, always on: band 0 runs at 35/44 of I_ref, and no switch noise reaches it
XP1Q1 SP1 VPQ1 VDD VDD sg13_lv_pmos w=1u l=0.26u m=17 $ PMOS quarter leg from band 4: 52, a step of 1.106 over band 3
XP1Q2 SP1 VPQ2 VDD VDD sg13_lv_pmos w=1u l=0.26u m=26 $ PMOS quarter leg from band 8: 78, 1.164 over band 7, since the v2i's BAND3 switch gives 0.952 of ITUNE at VL
XP1Q3 SP1 VPQ3 VDD VDD sg13_lv_pmos w=1u l=0.26u m=42 $ PMOS quarter leg from band 12: 120, 1.111 over band 11
XP10Q0 SP1 VP0Q0 VDD VDD sg13_lv_pmos w=1u l=0.26u m=4 $ PMOS BAND0 leg, 4 in quarter 0
XP10Q1 SP1 VP0Q1 VDD VDD sg13_lv_pmos w=1u l=0.26u m=1 $ PMOS BAND0 leg from quarter 1: 5 in all
XP10Q2 SP1 VP0Q2 VDD VDD sg13_lv_pmos w=1u l=0.26u m=5 $ PMOS BAND0 leg from quarter 2: 10 in all
XP10Q3 SP1 VP0Q3 VDD VDD sg13_lv_pmos w=1u l=0.26u m=6 $ PMOS BAND0 leg from quarter 3: 16 in all
XP11Q0 SP1 VP1Q0 VDD VDD sg13_lv_pmos w=1u l=0.26u m=8 $ PMOS BAND1 leg, twice BAND0's in every quarter
XP11Q1 SP1 VP1Q1 VDD VDD sg13_lv_pmos w=1u l=0.26u m=2 $ PMOS BAND1 leg from quarter 1: 10 in all
XP11Q2 SP1 VP1Q2 VDD VDD sg13_lv_pmos w=1u l=0.26u m=10 $ PMOS BAND1 leg from quarter 2: 20 in all
XP11Q3 SP1 VP1Q3 VDD VDD sg13_lv_pmos w=1u l=0.26u m=12 $ PMOS BAND1 leg from quarter 3: 32 in all
XP1I N1 N3 SP1 VDD sg13_lv_pmos w=4u l=0.13u m=8 $ switching PMOS: minimum L for the top band's speed, 2x NMOS width for mobility
XN1I N1 N3 SN1 VSS sg13_lv_nmos w=2u l=0.13u m=8 $ switching NMOS: minimum L; its drive stays well above the top band's stage current
XN1B SN1 ITUNE VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=35 $ NMOS base leg, always on: band 0 runs at 35/44 of I_ref, and no switch noise reaches it
XN1Q1 SN1 VNQ1 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=17 $ NMOS quarter leg from band 4: 52, a step of 1.106 over band 3
XN1Q2 SN1 VNQ2 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=26 $ NMOS quarter leg from band 8: 78, 1.164 over band 7, since the v2i's BAND3 switch gives 0.952 of ITUNE at VL
XN1Q3 SN1 VNQ3 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=42 $ NMOS quarter leg from band 12: 120, 1.111 over band 11
XN10Q0 SN1 VN0Q0 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=4 $ NMOS BAND0 leg, 4 in quarter 0
XN10Q1 SN1 VN0Q1 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=1 $ NMOS BAND0 leg from quarter 1: 5 in all
XN10Q2 SN1 VN0Q2 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=5 $ NMOS BAND0 leg from quarter 2: 10 in all
XN10Q3 SN1 VN0Q3 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=6 $ NMOS BAND0 leg from quarter 3: 16 in all
XN11Q0 SN1 VN1Q0 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=8 $ NMOS BAND1 leg, twice BAND0's in every quarter
XN11Q1 SN1 VN1Q1 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=2 $ NMOS BAND1 leg from quarter 1: 10 in all
XN11Q2 SN1 VN1Q2 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=10 $ NMOS BAND1 leg from quarter 2: 20 in all
XN11Q3 SN1 VN1Q3 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=12 $ NMOS BAND1 leg from quarter 3: 32 in all

* ---------------------------------------------------------------- stage 2: N1 -> N2
XP2B SP2 VBP VDD VDD sg13_lv_pmos w=1u l=0.26u m=35 $ as stage 1
XP2Q1 SP2 VPQ1 VDD VDD sg13_lv_pmos w=1u l=0.26u m=17 $ as stage 1
XP2Q2 SP2 VPQ2 VDD VDD sg13_lv_pmos w=1u l=0.26u m=26 $ as stage 1
XP2Q3 SP2 VPQ3 VDD VDD sg13_lv_pmos w=1u l=0.26u m=42 $ as stage 1
XP20Q0 SP2 VP0Q0 VDD VDD sg13_lv_pmos w=1u l=0.26u m=4 $ as stage 1
XP20Q1 SP2 VP0Q1 VDD VDD sg13_lv_pmos w=1u l=0.26u m=1 $ as stage 1
XP20Q2 SP2 VP0Q2 VDD VDD sg13_lv_pmos w=1u l=0.26u m=5 $ as stage 1
XP20Q3 SP2 VP0Q3 VDD VDD sg13_lv_pmos w=1u l=0.26u m=6 $ as stage 1
XP21Q0 SP2 VP1Q0 VDD VDD sg13_lv_pmos w=1u l=0.26u m=8 $ as stage 1
XP21Q1 SP2 VP1Q1 VDD VDD sg13_lv_pmos w=1u l=0.26u m=2 $ as stage 1
XP21Q2 SP2 VP1Q2 VDD VDD sg13_lv_pmos w=1u l=0.26u m=10 $ as stage 1
XP21Q3 SP2 VP1Q3 VDD VDD sg13_lv_pmos w=1u l=0.26u m=12 $ as stage 1
XP2I N2 N1 SP2 VDD sg13_lv_pmos w=4u l=0.13u m=8 $ switching PMOS, as stage 1
XN2I N2 N1 SN2 VSS sg13_lv_nmos w=2u l=0.13u m=8 $ switching NMOS, as stage 1
XN2B SN2 ITUNE VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=35 $ as stage 1
XN2Q1 SN2 VNQ1 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=17 $ as stage 1
XN2Q2 SN2 VNQ2 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=26 $ as stage 1
XN2Q3 SN2 VNQ3 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=42 $ as stage 1
XN20Q0 SN2 VN0Q0 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=4 $ as stage 1
XN20Q1 SN2 VN0Q1 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=1 $ as stage 1
XN20Q2 SN2 VN0Q2 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=5 $ as stage 1
XN20Q3 SN2 VN0Q3 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=6 $ as stage 1
XN21Q0 SN2 VN1Q0 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=8 $ as stage 1
XN21Q1 SN2 VN1Q1 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=2 $ as stage 1
XN21Q2 SN2 VN1Q2 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=10 $ as stage 1
XN21Q3 SN2 VN1Q3 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=12 $ as stage 1

* ---------------------------------------------------------------- stage 3: N2 -> N3
XP3B SP3 VBP VDD VDD sg13_lv_pmos w=1u l=0.26u m=35 $ as stage 1
XP3Q1 SP3 VPQ1 VDD VDD sg13_lv_pmos w=1u l=0.26u m=17 $ as stage 1
XP3Q2 SP3 VPQ2 VDD VDD sg13_lv_pmos w=1u l=0.26u m=26 $ as stage 1
XP3Q3 SP3 VPQ3 VDD VDD sg13_lv_pmos w=1u l=0.26u m=42 $ as stage 1
XP30Q0 SP3 VP0Q0 VDD VDD sg13_lv_pmos w=1u l=0.26u m=4 $ as stage 1
XP30Q1 SP3 VP0Q1 VDD VDD sg13_lv_pmos w=1u l=0.26u m=1 $ as stage 1
XP30Q2 SP3 VP0Q2 VDD VDD sg13_lv_pmos w=1u l=0.26u m=5 $ as stage 1
XP30Q3 SP3 VP0Q3 VDD VDD sg13_lv_pmos w=1u l=0.26u m=6 $ as stage 1
XP31Q0 SP3 VP1Q0 VDD VDD sg13_lv_pmos w=1u l=0.26u m=8 $ as stage 1
XP31Q1 SP3 VP1Q1 VDD VDD sg13_lv_pmos w=1u l=0.26u m=2 $ as stage 1
XP31Q2 SP3 VP1Q2 VDD VDD sg13_lv_pmos w=1u l=0.26u m=10 $ as stage 1
XP31Q3 SP3 VP1Q3 VDD VDD sg13_lv_pmos w=1u l=0.26u m=12 $ as stage 1
XP3I N3 N2 SP3 VDD sg13_lv_pmos w=4u l=0.13u m=8 $ switching PMOS, as stage 1
XN3I N3 N2 SN3 VSS sg13_lv_nmos w=2u l=0.13u m=8 $ switching NMOS, as stage 1
XN3B SN3 ITUNE VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=35 $ as stage 1
XN3Q1 SN3 VNQ1 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=17 $ as stage 1
XN3Q2 SN3 VNQ2 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=26 $ as stage 1
XN3Q3 SN3 VNQ3 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=42 $ as stage 1
XN30Q0 SN3 VN0Q0 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=4 $ as stage 1
XN30Q1 SN3 VN0Q1 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=1 $ as stage 1
XN30Q2 SN3 VN0Q2 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=5 $ as stage 1
XN30Q3 SN3 VN0Q3 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=6 $ as stage 1
XN31Q0 SN3 VN1Q0 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=8 $ as stage 1
XN31Q1 SN3 VN1Q1 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=2 $ as stage 1
XN31Q2 SN3 VN1Q2 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=10 $ as stage 1
XN31Q3 SN3 VN1Q3 VSS VSS sg13_lv_nmos w=0.5u l=0.26u m=12 $ as stage 1

* ---------------------------------------------------------------- stage-node capacitors
XCN1 N1 VSS cap_cmim w=7.95u l=7.95u $ MIM, linear over the full swing like the 64 fF wire load it replaces: with the 44-unit reference diode, 7.95 um puts the drawn ring alone 0.9..1.0 % inside ring_f_1000 at ss_hot and ff_cold under the MIM's +-10 % corners
XCN2 N2 VSS cap_cmim w=7.95u l=7.95u $ as XCN1
XCN3 N3 VSS cap_cmim w=7.95u l=7.95u $ as XCN1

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
XPK2P SP2 EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ stage 2 drives N2 high; minimum, beside SP2's 12 leg drains
XPK3N SN3 ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ stage 3 drives N3 low; minimum, beside SN3's 12 leg drains
.ends ring
