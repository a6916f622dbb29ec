* outbuf: gated clock output buffer into the tile's 200 fF load
.subckt outbuf VDD VSS IN OE OUT
* --- input: the only gate IN sees (1.6..1.8 fF measured, budget 5 fF) ---
XMI1N A IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small: IN sees 1.7 fF (budget 5 fF); drives I2 and I3
XMI1P A IN VDD VDD sg13_lv_pmos w=0.55u l=0.13u $ Wp/Wn 1.8 balances rise/fall delay, keeps IN's duty
* --- gate clock G (IN phase): IN's fall reaches G ~100 ps (ff_cold) before it reaches EN ---
XMI3N G A VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ drives one NAND input (~1.3 um of gate)
XMI3P G A VDD VDD sg13_lv_pmos w=0.7u l=0.13u $ balanced with XMI3N
* --- flop clocks: CK follows IN, CKB one inverter later ---
XMI2N CK A VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ drives 2 TG + 2 clocked-inverter gates (~1.5 um)
XMI2P CK A VDD VDD sg13_lv_pmos w=0.55u l=0.13u $ balanced with XMI2N
XMI4N CKB CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ same load as CK
XMI4P CKB CK VDD VDD sg13_lv_pmos w=0.55u l=0.13u $ balanced with XMI4N
* --- OE input: square up the logic's edge ---
XMO1N OEB OE VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum: OE is static between events
XMO1P OEB OE VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum, balanced
XMO2N OEI OEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ drives the master TG and the backstop
XMO2P OEI OEB VDD VDD sg13_lv_pmos w=0.55u l=0.13u $ balanced with XMO2N
* --- backstop delay: OED falls 3.3..7.5 ns after OEI falls, rises at once ---
XMD1N D1 OEI VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ fast discharge: OED follows OE rising at once
XMD1P D1 OEI VDD VDD sg13_lv_pmos w=0.15u l=2u $ weak long pull-up: with XMDC, OED falls 3.3..7.5 ns after OE (ff_cold..ss_hot)
XMDC VSS D1 VSS VSS sg13_lv_nmos w=1.8u l=1u $ moscap ~25 fF on D1: backstop waits > 2 periods of a 700 MHz IN at ff_cold
XMD2N OED D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ restores the slow D1 ramp to an edge
XMD2P OED D1 VDD VDD sg13_lv_pmos w=0.55u l=0.13u $ balanced with XMD2N
* RST = NOR(OEI, OED): high only when OE has been low for the whole delay
XMR1N RST OEI VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum: static except on OE events
XMR2N RST OED VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
XMR1P R1 OEI VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ series pair, 2x to match one nmos
XMR2P RST OED R1 VDD sg13_lv_pmos w=0.6u l=0.13u $ series pair
XMR3N RSTB RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
XMR3P RSTB RST VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum, balanced
* --- master: transparent while IN is high (CK high) ---
XMTMN OEI CK M1 VSS sg13_lv_nmos w=0.3u l=0.13u $ transmission gate: passes OE while IN high
XMTMP OEI CKB M1 VDD sg13_lv_pmos w=0.3u l=0.13u $ transmission gate, pmos half
* M2 = NAND(M1, RSTB): M2 = 1 (OE = 0) under reset
XMM1N M2 M1 MA VSS sg13_lv_nmos w=0.6u l=0.13u $ stack of two: drives S1 through the slave TG
XMM2N MA RSTB VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ stack of two
XMM1P M2 M1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ drives the slave TG and the master feedback
XMM2P M2 RSTB VDD VDD sg13_lv_pmos w=0.4u l=0.13u $ reset pull-up
* master keeper: clocked inverter M2 -> M1, on while CK is low
XMKM1P MK1 M2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper: minimum, loses to the TG
XMKM2P M1 CK MK1 VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper clock switch
XMKM2N M1 CKB MK2 VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper clock switch
XMKM1N MK2 M2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper: minimum
* --- slave: transparent while IN is low (CK low) ---
XMTSN M2 CKB S1 VSS sg13_lv_nmos w=0.5u l=0.13u $ transmission gate: passes the master on IN's fall; 0.5 um for speed
XMTSP M2 CK S1 VDD sg13_lv_pmos w=0.5u l=0.13u $ transmission gate, pmos half
* EN = NOR(S1, RST): EN = 0 under reset; drives the NAND directly (a buffer here cost 80 ps
* of the 357 ps half period at 1.4 GHz, ss_hot)
XMS1P SA S1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ series pair at ~2.5x: EN moves 90..210 ps after G falls, >= 145 ps before G rises (1.4 GHz)
XMS2P EN RST SA VDD sg13_lv_pmos w=1u l=0.13u $ series pair (S1 at EN's side measured 9 ps slower)
XMS1N EN S1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ drives the slave keeper and one NAND input (~1.7 um)
XMS2N EN RST VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ reset pull-down
* slave keeper: clocked inverter EN -> S1, on while CK is high
XMKS1P SK1 EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper: minimum
XMKS2P S1 CKB SK1 VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper clock switch
XMKS2N S1 CK SK2 VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper clock switch
XMKS1N SK2 EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper: minimum
* --- gate: X1 = NAND(G, EN) ---
XMG1N X1 G XG VSS sg13_lv_nmos w=0.8u l=0.13u $ stack of two at 2x: pull-down as strong as one 0.4 um
XMG2N XG EN VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ EN at the bottom: it is static while G moves
XMG1P X1 G VDD VDD sg13_lv_pmos w=0.9u l=0.13u $ duty trim: at 0.55 um X1 rose 10 ps late (duty +2 % at 1 GHz)
XMG2P X1 EN VDD VDD sg13_lv_pmos w=0.55u l=0.13u $ holds X1 high while EN is low
* --- output chain, fanout ~4 a stage into 200 fF ---
XMAN X2 X1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ fanout ~4 from the NAND
XMAP X2 X1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u $ balanced with XMAN
XMBN X3 X2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ fanout ~4
XMBP X3 X2 VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=2 $ balanced
XMCN OUT X3 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8 $ 68 ps fall (20-80 %) into 200 fF at tt, 99 ps at ss_hot
XMCP OUT X3 VDD VDD sg13_lv_pmos w=14u l=0.13u ng=8 $ 76 ps rise (20-80 %) at tt; wider costs power for little

* wire loads, 0.2 fF/um
CWA A VSS 0.8f $ 4 um
CWG G VSS 0.6f $ 3 um
CWCK CK VSS 1.2f $ 6 um
CWCKB CKB VSS 1.2f $ 6 um
CWOEB OEB VSS 0.4f $ 2 um
CWOEI OEI VSS 1.2f $ 6 um
CWD1 D1 VSS 0.4f $ 2 um
CWOED OED VSS 0.6f $ 3 um
CWRST RST VSS 0.8f $ 4 um
CWRSTB RSTB VSS 0.8f $ 4 um
CWM1 M1 VSS 0.4f $ 2 um
CWM2 M2 VSS 0.6f $ 3 um
CWS1 S1 VSS 0.4f $ 2 um
CWEN EN VSS 0.6f $ 3 um
CWX1 X1 VSS 0.6f $ 3 um
CWX2 X2 VSS 0.8f $ 4 um
CWX3 X3 VSS 1.6f $ 8 um
.ends
