* bias: reference currents and ladder taps of POISE-TILE (design notes, oscillator)

.subckt bias VDD VSS EN IB_V2I IB_UGB IB_RING IREF_CP VL VM VH

* ---- enable
XMI1 ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ enable inverter: drives only gates, minimum size
XMI2 ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u $ enable inverter pull-up, 2x for the PMOS's weaker mobility

* ---- beta multiplier
XM1 VBN VBN VSS VSS sg13_lv_nmos w=16u l=2u ng=4 $ diode, 5 uA near weak inversion; l=2u for matching and low lambda
XM2 VBP VBN NS VSS sg13_lv_nmos w=64u l=2u ng=16 $ K = 4 x M1: I = n VT ln4 / Rs in weak inversion
XRS NS VSS VSS rppd w=1u l=47u b=0 $ Rs ~ 12.2 k, w of R_u: 5 uA a branch (M2's body effect adds to n VT ln4)
XM3 N3 VBP VDD VDD sg13_lv_pmos w=10u l=2u ng=5 $ top of M1's branch: 5 fingers at 1 uA, the mirror unit
XM3C VBN VPC N3 VDD sg13_lv_pmos w=10u l=0.5u ng=5 $ cascode: holds N3 at the same VSD as every copy
XM4 N4 VBP VDD VDD sg13_lv_pmos w=10u l=2u ng=5 $ top of M2's branch, 5 unit fingers
XM4C VBP VPC N4 VDD sg13_lv_pmos w=10u l=0.5u ng=5 $ low-voltage cascode, diode taken at its drain (VBP)
XCBP VBP VDD cap_cmim w=10u l=10u $ 0.15 pF: holds VBP against supply steps and output kicks

* ---- start-up: SU high injects into M1 until the loop runs, then MS2 pulls SU low
XMS1 SU ENB VDD VDD sg13_lv_pmos w=0.3u l=20u $ weak pull-up, 0.3..0.8 uA over corners; off while EN low
XMS2 SU VBN VSS VSS sg13_lv_nmos w=4u l=1u $ sense: ~2.5 uA running (3x MS1, SU < 35 mV), lets SU rise until VBN nears its running value
XMS3 VDD SU VBN VSS sg13_lv_nmos w=1u l=0.5u $ injects a few uA into M1 while SU is high
XMS4 SU ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ holds SU low while EN is low (no fight with MSW1)

* ---- power-down switches
XMSW1 VBP EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ EN low: beta PMOS gates to VDD
XMSW2 VBN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ EN low: beta NMOS gates to VSS
XMSW3 G EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ EN low: R_ref mirror gates to VDD (OTA tail is off)

* ---- cascode bias VPC
XRB VDD NRB VSS rppd w=0.5u l=126u b=0 $ R_b ~ 65 k: ~2.2 uA x 65 k = 0.15 V top-device VSD at tt (0.12..0.20 V, PTAT)
XMBC VPC VPC NRB VDD sg13_lv_pmos w=4u l=0.5u ng=2 $ replica of two cascode fingers at 1 uA each
XMBN VPC VBN VSS VSS sg13_lv_nmos w=6.4u l=2u ng=2 $ 2 uA = 0.4 x M1

* ---- ladder: 12 R_u units, taps at 3, 6, 9 units from VSS
XMLS NLT ENB VDD VDD sg13_lv_pmos w=8u l=0.13u $ ladder switch: ~0.3 k on, 0.2 % of the 133 k ladder
XRL12 NLT NL11 VSS rppd w=1u l=42.6u b=0 $ ladder unit = R_u: same unit as R_ref and R1
XRL11 NL11 NL10 VSS rppd w=1u l=42.6u b=0 $ ladder unit
XRL10 NL10 VH VSS rppd w=1u l=42.6u b=0 $ ladder unit
XRL9 VH NL8 VSS rppd w=1u l=42.6u b=0 $ ladder unit
XRL8 NL8 NL7 VSS rppd w=1u l=42.6u b=0 $ ladder unit
XRL7 NL7 VM VSS rppd w=1u l=42.6u b=0 $ ladder unit
XRL6 VM NL5 VSS rppd w=1u l=42.6u b=0 $ ladder unit
XRL5 NL5 NL4 VSS rppd w=1u l=42.6u b=0 $ ladder unit
XRL4 NL4 VL VSS rppd w=1u l=42.6u b=0 $ ladder unit
XRL3 VL NL2 VSS rppd w=1u l=42.6u b=0 $ ladder unit
XRL2 NL2 NL1 VSS rppd w=1u l=42.6u b=0 $ ladder unit
XRL1 NL1 VSS VSS rppd w=1u l=42.6u b=0 $ ladder unit

* ---- IREF_CP: OTA forces VM across R_ref; NMOS input pair at the 0.6 V common mode, PMOS load
* whose diode sits at VDD - VSG like the output G, so the OTA's systematic offset is small
XM7 NT VBN VSS VSS sg13_lv_nmos w=6.4u l=2u ng=2 $ OTA tail 2 uA = 0.4 x M1
XM5 NO1 X NT VSS sg13_lv_nmos w=8u l=1u ng=2 $ + input (R_ref top): weak inversion, leaves the tail ~0.35 V
XM6 G VM NT VSS sg13_lv_nmos w=8u l=1u ng=2 $ - input (VM): matched to M5
XM8 NO1 NO1 VDD VDD sg13_lv_pmos w=2u l=2u $ load diode: one mirror unit, so NO1 ~ G (no systematic offset)
XM9 G NO1 VDD VDD sg13_lv_pmos w=2u l=2u $ load copy
XM10 N10 G VDD VDD sg13_lv_pmos w=18u l=2u ng=9 $ R_ref master: 9 unit fingers at 1 uA
XM10C X VPC N10 VDD sg13_lv_pmos w=18u l=0.5u ng=9 $ master cascode: N10 at the copy's VSD
XRR6 X NR5 VSS rppd w=1u l=42.6u b=0 $ R_ref = 6 R_u in series: same unit as R1
XRR5 NR5 NR4 VSS rppd w=1u l=42.6u b=0 $ R_ref unit
XRR4 NR4 NR3 VSS rppd w=1u l=42.6u b=0 $ R_ref unit
XRR3 NR3 NR2 VSS rppd w=1u l=42.6u b=0 $ R_ref unit
XRR2 NR2 NR1 VSS rppd w=1u l=42.6u b=0 $ R_ref unit
XRR1 NR1 VSS VSS rppd w=1u l=42.6u b=0 $ R_ref unit
XM11 N11 G VDD VDD sg13_lv_pmos w=20u l=2u ng=10 $ IREF_CP copy: 10 unit fingers, 10/9 of the master
XM11C IREF_CP VPC N11 VDD sg13_lv_pmos w=20u l=0.5u ng=10 $ cascode: output resistance over 0.3..0.8 V
XCG G VDD cap_cmim w=18u l=18u $ 0.5 pF: dominant pole of the R_ref loop

* ---- bias outputs: copies of the beta branch (5 unit fingers = 5 uA)
XM12 N12 VBP VDD VDD sg13_lv_pmos w=40u l=2u ng=20 $ IB_V2I 20 uA: 20 unit fingers
XM12C IB_V2I VPC N12 VDD sg13_lv_pmos w=40u l=0.5u ng=20 $ cascode, 20 fingers
XM13 N13 VBP VDD VDD sg13_lv_pmos w=20u l=2u ng=10 $ IB_UGB 10 uA: 10 unit fingers
XM13C IB_UGB VPC N13 VDD sg13_lv_pmos w=20u l=0.5u ng=10 $ cascode, 10 fingers
XM14 N14 VBP VDD VDD sg13_lv_pmos w=20u l=2u ng=10 $ IB_RING 10 uA: 10 unit fingers
XM14C IB_RING VPC N14 VDD sg13_lv_pmos w=20u l=0.5u ng=10 $ cascode, 10 fingers

.ends bias
