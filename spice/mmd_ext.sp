* mmd_ext: range extension (moduli 4..15) and P load register of the MMD
.subckt mmd_ext VDD VSS MOD0 MOD2 CK2U CK2 MODIN1 PE2 PE1 PE0 OUT P3 P2 P1 P0
* --- load clock: LD = MOD0; LDB, LDI shared by the four flops
XMl1 LDB MOD0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ LDB drives 16 clock gates (~8 fF)
XMl2 LDB MOD0 VDD VDD sg13_lv_pmos w=1.0u l=0.13u $ 2:1
XMl3 LDI LDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ LDI drives 16 clock gates
XMl4 LDI LDB VDD VDD sg13_lv_pmos w=1.0u l=0.13u $ 2:1
* --- P3 flop: master transparent while LD low, slave while LD high; R3 = P3 loaded
XM3f1 ma3 LDB P3 VSS sg13_lv_nmos w=0.3u l=0.13u $ master input TG, on while LD low; P is slow
XM3f2 ma3 LDI P3 VDD sg13_lv_pmos w=0.3u l=0.13u $ master input TG, pmos half
XM3f3 mb3 ma3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ master inverter, drives the slave TG
XM3f4 mb3 ma3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 2:1
XM3f5 ma3 mb3 mf3n VSS sg13_lv_nmos w=0.15u l=0.13u $ master keeper (clocked inverter), minimum
XM3f6 mf3n LDI VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper on only while LD high
XM3f7 ma3 mb3 mf3p VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum
XM3f8 mf3p LDB VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper on only while LD high
XM3f9 RN3 LDI mb3 VSS sg13_lv_nmos w=0.4u l=0.13u $ slave TG, on while LD high; 150 ps to RN
XM3f10 RN3 LDB mb3 VDD sg13_lv_pmos w=0.4u l=0.13u $ slave TG, pmos half
XM3f11 R3 RN3 VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ output inverter, drives decode gates
XM3f12 R3 RN3 VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ 2:1
XM3f13 RN3 R3 sf3n VSS sg13_lv_nmos w=0.15u l=0.13u $ slave keeper (clocked inverter), minimum
XM3f14 sf3n LDB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper on only while LD low
XM3f15 RN3 R3 sf3p VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum
XM3f16 sf3p LDI VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper on only while LD low
* --- P2 flop: master transparent while LD low, slave while LD high; R2 = P2 loaded
XM2f1 ma2 LDB P2 VSS sg13_lv_nmos w=0.3u l=0.13u $ master input TG, on while LD low; P is slow
XM2f2 ma2 LDI P2 VDD sg13_lv_pmos w=0.3u l=0.13u $ master input TG, pmos half
XM2f3 mb2 ma2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ master inverter, drives the slave TG
XM2f4 mb2 ma2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 2:1
XM2f5 ma2 mb2 mf2n VSS sg13_lv_nmos w=0.15u l=0.13u $ master keeper (clocked inverter), minimum
XM2f6 mf2n LDI VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper on only while LD high
XM2f7 ma2 mb2 mf2p VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum
XM2f8 mf2p LDB VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper on only while LD high
XM2f9 RN2 LDI mb2 VSS sg13_lv_nmos w=0.4u l=0.13u $ slave TG, on while LD high; 150 ps to RN
XM2f10 RN2 LDB mb2 VDD sg13_lv_pmos w=0.4u l=0.13u $ slave TG, pmos half
XM2f11 R2 RN2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ output inverter, drives decode gates
XM2f12 R2 RN2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ 2:1
XM2f13 RN2 R2 sf2n VSS sg13_lv_nmos w=0.15u l=0.13u $ slave keeper (clocked inverter), minimum
XM2f14 sf2n LDB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper on only while LD low
XM2f15 RN2 R2 sf2p VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum
XM2f16 sf2p LDI VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper on only while LD low
* --- P1 flop: master transparent while LD low, slave while LD high; R1 = P1 loaded
XM1f1 ma1 LDB P1 VSS sg13_lv_nmos w=0.3u l=0.13u $ master input TG, on while LD low; P is slow
XM1f2 ma1 LDI P1 VDD sg13_lv_pmos w=0.3u l=0.13u $ master input TG, pmos half
XM1f3 mb1 ma1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ master inverter, drives the slave TG
XM1f4 mb1 ma1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 2:1
XM1f5 ma1 mb1 mf1n VSS sg13_lv_nmos w=0.15u l=0.13u $ master keeper (clocked inverter), minimum
XM1f6 mf1n LDI VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper on only while LD high
XM1f7 ma1 mb1 mf1p VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum
XM1f8 mf1p LDB VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper on only while LD high
XM1f9 RN1 LDI mb1 VSS sg13_lv_nmos w=0.4u l=0.13u $ slave TG, on while LD high; 150 ps to RN
XM1f10 RN1 LDB mb1 VDD sg13_lv_pmos w=0.4u l=0.13u $ slave TG, pmos half
XM1f11 R1 RN1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ output inverter, drives decode gates
XM1f12 R1 RN1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ 2:1
XM1f13 RN1 R1 sf1n VSS sg13_lv_nmos w=0.15u l=0.13u $ slave keeper (clocked inverter), minimum
XM1f14 sf1n LDB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper on only while LD low
XM1f15 RN1 R1 sf1p VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum
XM1f16 sf1p LDI VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper on only while LD low
* --- P0 flop: master transparent while LD low, slave while LD high; R0 = P0 loaded
XM0f1 ma0 LDB P0 VSS sg13_lv_nmos w=0.3u l=0.13u $ master input TG, on while LD low; P is slow
XM0f2 ma0 LDI P0 VDD sg13_lv_pmos w=0.3u l=0.13u $ master input TG, pmos half
XM0f3 mb0 ma0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ master inverter, drives the slave TG
XM0f4 mb0 ma0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 2:1
XM0f5 ma0 mb0 mf0n VSS sg13_lv_nmos w=0.15u l=0.13u $ master keeper (clocked inverter), minimum
XM0f6 mf0n LDI VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper on only while LD high
XM0f7 ma0 mb0 mf0p VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum
XM0f8 mf0p LDB VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper on only while LD high
XM0f9 RN0 LDI mb0 VSS sg13_lv_nmos w=0.4u l=0.13u $ slave TG, on while LD high; 150 ps to RN
XM0f10 RN0 LDB mb0 VDD sg13_lv_pmos w=0.4u l=0.13u $ slave TG, pmos half
XM0f11 R0 RN0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ output inverter, drives decode gates
XM0f12 R0 RN0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ 2:1
XM0f13 RN0 R0 sf0n VSS sg13_lv_nmos w=0.15u l=0.13u $ slave keeper (clocked inverter), minimum
XM0f14 sf0n LDB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper on only while LD low
XM0f15 RN0 R0 sf0p VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum
XM0f16 sf0p LDI VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper on only while LD low
* --- decode
XMd1 EN R3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ EN = NOR(R3,R2) = P below 4
XMd2 EN R2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ NOR pull-down
XMd3 d1 R3 VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ NOR 2-stack pull-up
XMd4 EN R2 d1 VDD sg13_lv_pmos w=0.8u l=0.13u $ NOR 2-stack pull-up
XMd5 PE1 RN1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ PE1 = NOR(RN1,EN) = R1 & E
XMd6 PE1 EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ NOR pull-down
XMd7 d2 RN1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ NOR 2-stack pull-up, drives cell 1's P (2 gates)
XMd8 PE1 EN d2 VDD sg13_lv_pmos w=0.8u l=0.13u $ NOR 2-stack pull-up
XMd9 PE0 RN0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ PE0 = NOR(RN0,EN) = R0 & E
XMd10 PE0 EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ NOR pull-down
XMd11 d3 RN0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ NOR 2-stack pull-up, drives cell 0's P
XMd12 PE0 EN d3 VDD sg13_lv_pmos w=0.8u l=0.13u $ NOR 2-stack pull-up
XMd13 PE2 RN2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ PE2 = R2, inverter from RN2
XMd14 PE2 RN2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 2:1
* --- MODIN1 = MOD2 | !R3 = NAND(!MOD2, R3)
XMx1 M2N MOD2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ MOD2 inverter
XMx2 M2N MOD2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 2:1
XMx3 MODIN1 M2N x1 VSS sg13_lv_nmos w=0.6u l=0.13u $ NAND 2-stack, double width
XMx4 x1 R3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ NAND 2-stack
XMx5 MODIN1 M2N VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up, drives cell 1's MODIN (4 gates)
XMx6 MODIN1 R3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up
* --- CK2 = CK2U & R3: clock gate of the range-extension cell
XMg1 CG CK2U g1 VSS sg13_lv_nmos w=1.0u l=0.13u $ NAND 2-stack, double width
XMg2 g1 R3 VSS VSS sg13_lv_nmos w=1.0u l=0.13u $ NAND 2-stack
XMg3 CG CK2U VDD VDD sg13_lv_pmos w=1.0u l=0.13u $ parallel pull-up
XMg4 CG R3 VDD VDD sg13_lv_pmos w=1.0u l=0.13u $ parallel pull-up
XMg5 CK2 CG VSS VSS sg13_lv_nmos w=1.0u l=0.13u $ drives cell 2's clock load (~12 fF)
XMg6 CK2 CG VDD VDD sg13_lv_pmos w=2.0u l=0.13u $ 2:1
* --- OUT: MOD0 through two inverters, so that OUT moves >= 100 ps after the VCO edge at ff_cold
XMo1 o1 MOD0 VSS VSS sg13_lv_nmos w=0.4u l=0.2u $ OUT 114 ps after the VCO edge at ff_cold; four stages at l=0.3u put it 515 ps late at ss_hot with the wire loads
XMo2 o1 MOD0 VDD VDD sg13_lv_pmos w=0.8u l=0.2u $ 2:1
XMo3 OUT o1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ output stage, drives the retime D input and its wire
XMo4 OUT o1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ 2:1

* wire loads, 0.2 fF/um
CWLDB LDB VSS 4f $ 20 um
CWLDI LDI VSS 4f $ 20 um
CWma3 ma3 VSS 0.4f $ 2 um
CWmb3 mb3 VSS 0.4f $ 2 um
CWRN3 RN3 VSS 1.2f $ 6 um
CWR3 R3 VSS 1.6f $ 8 um
CWma2 ma2 VSS 0.4f $ 2 um
CWmb2 mb2 VSS 0.4f $ 2 um
CWRN2 RN2 VSS 1.2f $ 6 um
CWR2 R2 VSS 1.6f $ 8 um
CWma1 ma1 VSS 0.4f $ 2 um
CWmb1 mb1 VSS 0.4f $ 2 um
CWRN1 RN1 VSS 1.2f $ 6 um
CWR1 R1 VSS 1.6f $ 8 um
CWma0 ma0 VSS 0.4f $ 2 um
CWmb0 mb0 VSS 0.4f $ 2 um
CWRN0 RN0 VSS 1.2f $ 6 um
CWR0 R0 VSS 1.6f $ 8 um
CWEN EN VSS 1.2f $ 6 um
CWM2N M2N VSS 0.4f $ 2 um
CWCG CG VSS 0.6f $ 3 um
CWo1 o1 VSS 0.4f $ 2 um
.ends
