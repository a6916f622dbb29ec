* tspc23: TSPC divide-by-2/3 cell of the multi-modulus divider
.subckt tspc23 VDD VSS CKIN CKOUT MODIN MODOUT P
* --- static input gates (settle once per output cycle; only MODIN moves, after CKOUT rises)
XMi1 MODINN MODIN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ MODIN inverter, drives 2 small gates
XMi2 MODINN MODIN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 2:1 for symmetric edges
XMi3 PN P VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ P inverter, static per cycle
XMi4 PN P VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ 2:1 for symmetric edges
XMs1 SN MODIN s1 VSS sg13_lv_nmos w=0.9u l=0.13u $ SN = NAND(MODIN,P): 2-stack; 0.9u so SN follows MODIN early in cell 0's loop
XMs2 s1 P VSS VSS sg13_lv_nmos w=0.9u l=0.13u $ second of the stack
XMs3 SN MODIN VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ parallel pull-up, as wide for SN's rise
XMs4 SN P VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ parallel pull-up
XMt1 TN MODIN t1 VSS sg13_lv_nmos w=0.6u l=0.13u $ TN = NAND(MODIN,!P): 2-stack, double width
XMt2 t1 PN VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ second of the stack
XMt3 TN MODIN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up
XMt4 TN PN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ parallel pull-up
* --- flip-flop A: stage 1 XA = NOR(A,B) while CKIN low (3-high PMOS stack, CK next to XA)
XMa1 a1 A VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ 3-stack pull-up must charge XA in < 150 ps at ss_hot
XMa2 a2 B a1 VDD sg13_lv_pmos w=1.5u l=0.13u $ same width as the stack
XMa3 XA CKIN a2 VDD sg13_lv_pmos w=1.5u l=0.13u $ clocked PMOS next to XA limits charge sharing
XMa4 XA A VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ NOR pull-down; only one gate load on XA
XMa5 XA B VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ NOR pull-down
XMa6 YA CKIN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ precharge of YA in the clock-low half
XMa7 YA XA a3 VSS sg13_lv_nmos w=1.6u l=0.13u $ fast YA discharge: A rises sooner, the start of cell 0's loop (1.2u with the wire loads left 1.70 GHz at ss_hot)
XMa8 a3 CKIN VSS VSS sg13_lv_nmos w=1.6u l=0.13u $ same as the stack above
XMa9 A YA VDD VDD sg13_lv_pmos w=2.6u l=0.13u $ output pull-up: A starts the MODIN loop (critical), into CKN and its wire
XMa10 A CKIN a4 VSS sg13_lv_nmos w=1.2u l=0.13u $ output pull-down stack, clock next to A
XMa11 a4 YA VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ same as the stack
XMa12 AN A VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ AN: drives stage-1 gates of B and M
XMa13 AN A VDD VDD sg13_lv_pmos w=1.0u l=0.13u $ 2:1
XMa14 A AN VSS VSS sg13_lv_nmos w=0.15u l=0.6u $ weak keeper: holds A while CKIN rests low
XMa15 A AN VDD VDD sg13_lv_pmos w=0.15u l=0.6u $ weak keeper, loses to the output stage
* --- flip-flop B: stage 1 XB = NOR(AN,SN) = A & MODIN & P
XMb1 b1 AN VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ 3-stack pull-up, as in A
XMb2 b2 SN b1 VDD sg13_lv_pmos w=1.5u l=0.13u $ same width as the stack
XMb3 XB CKIN b2 VDD sg13_lv_pmos w=1.5u l=0.13u $ clocked PMOS next to XB
XMb4 XB AN VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ NOR pull-down
XMb5 XB SN VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ NOR pull-down
XMb6 YB CKIN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ precharge
XMb7 YB XB b3 VSS sg13_lv_nmos w=1.2u l=0.13u $ fast discharge beats AN rising (3 stages later)
XMb8 b3 CKIN VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ same as the stack
XMb9 B YB VDD VDD sg13_lv_pmos w=1.0u l=0.13u $ B drives 4 gates only
XMb10 B CKIN b4 VSS sg13_lv_nmos w=0.8u l=0.13u $ output pull-down stack
XMb11 b4 YB VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ same as the stack
XMb12 BN B VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ BN for stage 1 of M
XMb13 BN B VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ 2:1
XMb14 B BN VSS VSS sg13_lv_nmos w=0.15u l=0.6u $ weak keeper
XMb15 B BN VDD VDD sg13_lv_pmos w=0.15u l=0.6u $ weak keeper
* --- flip-flop M (output node MODOUT): stage 1 XM = !((MODINN | BN) & (AN | TN)) = MODIN & (B | A & !P)
XMm1 m1 MODINN VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ pull-up branch MODINN-BN, 3 high with CK
XMm2 m3 BN m1 VDD sg13_lv_pmos w=1.5u l=0.13u $ same width
XMm3 m2 AN VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ pull-up branch AN-TN
XMm4 m3 TN m2 VDD sg13_lv_pmos w=1.5u l=0.13u $ same width
XMm5 XM CKIN m3 VDD sg13_lv_pmos w=2.0u l=0.13u $ clocked PMOS shared by both branches
XMm6 XM MODINN m4 VSS sg13_lv_nmos w=0.6u l=0.13u $ pull-down (MODINN | BN) in series with
XMm7 XM BN m4 VSS sg13_lv_nmos w=0.6u l=0.13u $ (AN | TN): 2-stack, 0.6u each
XMm8 m4 AN VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ lower pair of the series network
XMm9 m4 TN VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ lower pair of the series network
XMm10 YM CKIN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ precharge
XMm11 YM XM m5 VSS sg13_lv_nmos w=1.6u l=0.13u $ fast discharge: MODOUT rises sooner, the return of cell 0's loop
XMm12 m5 CKIN VSS VSS sg13_lv_nmos w=1.6u l=0.13u $ same as the stack
XMm13 MODOUT YM VDD VDD sg13_lv_pmos w=2.0u l=0.13u $ drives the previous cell's MODIN gates (~4 fF) and 10 um of wire
XMm14 MODOUT CKIN m6 VSS sg13_lv_nmos w=1.0u l=0.13u $ output pull-down stack
XMm15 m6 YM VSS VSS sg13_lv_nmos w=1.0u l=0.13u $ same as the stack
XMm16 MN MODOUT VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ MN only drives the keeper: minimum
XMm17 MN MODOUT VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ 2:1
XMm18 MODOUT MN VSS VSS sg13_lv_nmos w=0.15u l=0.6u $ weak keeper
XMm19 MODOUT MN VDD VDD sg13_lv_pmos w=0.15u l=0.6u $ weak keeper
* --- CKOUT: own two-inverter driver from A, off the logic's load (VCO edge to next cell's clock
* is the first half of the loop that must close in one VCO period: A, CKOUT, next cell, MODOUT)
XMo1 CKN A VSS VSS sg13_lv_nmos w=1.0u l=0.13u $ fan-out ~3 from A into the wider CKOUT stage
XMo2 CKN A VDD VDD sg13_lv_pmos w=2.0u l=0.13u $ 2:1
XMo3 CKOUT CKN VSS VSS sg13_lv_nmos w=2.4u l=0.13u $ next cell's clock, ~15 fF and 10 um of wire: the first half of cell 0's loop
XMo4 CKOUT CKN VDD VDD sg13_lv_pmos w=4.8u l=0.13u $ 2:1

* wire loads, 0.2 fF/um
CWMODINN MODINN VSS 0.8f $ 4 um
CWPN PN VSS 0.6f $ 3 um
CWSN SN VSS 0.8f $ 4 um
CWTN TN VSS 0.8f $ 4 um
CWXA XA VSS 0.4f $ 2 um
CWYA YA VSS 0.4f $ 2 um
CWA A VSS 1.6f $ 8 um
CWAN AN VSS 1.2f $ 6 um
CWXB XB VSS 0.4f $ 2 um
CWYB YB VSS 0.4f $ 2 um
CWB B VSS 1f $ 5 um
CWBN BN VSS 0.8f $ 4 um
CWXM XM VSS 0.6f $ 3 um
CWYM YM VSS 0.4f $ 2 um
CWMN MN VSS 0.4f $ 2 um
CWCKN CKN VSS 0.6f $ 3 um
.ends
