* pfd: tri-state phase-frequency detector, static NAND logic, with an RC reset delay
*
* Each side is a resettable, rising-edge flop with D = 1, made of two NAND latches:
*   arm latch  A = nand(CK, AB), AB = nand(A, RSTB)   armed while CK is low, cleared by reset
*   set gate   S = nand3(CK, A, RSTB)                 low on the first CK rise after arming
*   out latch  Q = nand(S, QB),  QB = nand(Q, RSTB)   Q = 1 from that rise until reset
* Reset: RST0 = nand(QU, QD) -> inverter -> rppd/cap_cmim RC -> inverter -> RSTB (active low).
* The RC sets most of the reset delay, so the UP/DN overlap seen by the pump stays in
* 150..300 ps at every corner (gate delays alone spread about 2:1 from ff_cold to ss_hot).
* Outputs: Q -> inverter X; UP = inv(X), UPB = X through an always-on transmission gate
* that matches the inverter's delay; a weak cross-coupled pair pulls the two crossings
* together at mid-rail. Each output drives ~10 fF (a pump switch pair).
.subckt pfd VDD VSS REF FB UP UPB DN DNB

* ---- REF side (UP) ----
* arm latch
XMRA1 AU REF VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ arm set while REF low: only has to beat the next REF rise
XMRA2 AU ABU VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ latch keeper, minimum-ish
XMRA3 AU REF nau1 VSS sg13_lv_nmos w=0.6u l=0.13u $ stack of two, discharge A within one reset pulse
XMRA4 nau1 ABU VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ stack of two, as above
XMRB1 ABU AU VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ clears the arm on reset
XMRB2 ABU RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ clears the arm on reset
XMRB3 ABU AU nab1 VSS sg13_lv_nmos w=0.6u l=0.13u $ stack of two, holds AB low while armed
XMRB4 nab1 RSTB VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ stack of two, as above
* set gate S = nand3(REF, A, RSTB): REF nearest the output, as it arrives last
XMRS1 SU REF VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ S pull-up ends the set and starts the reset of Q
XMRS2 SU AU VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ as above, from the arm
XMRS3 SU RSTB VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ reset path: RSTB low lifts S in one gate delay
XMRS4 SU REF nsu1 VSS sg13_lv_nmos w=1.5u l=0.13u $ stack of three at 3x width: REF rise to S fall ~20 ps at tt
XMRS5 nsu1 AU nsu2 VSS sg13_lv_nmos w=1.5u l=0.13u $ stack of three, as above
XMRS6 nsu2 RSTB VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ stack of three, as above
* output latch Q = nand(S, QB), QB = nand(Q, RSTB)
XMRQ1 QU SU VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ sets Q fast on S low: drives the output inverter and the reset nand
XMRQ2 QU QBU VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ holds Q high after REF falls (S returns high)
XMRQ3 QU SU nqu1 VSS sg13_lv_nmos w=1.2u l=0.13u $ stack of two: clears Q when S and QB are both high
XMRQ4 nqu1 QBU VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ stack of two, as above
XMRP1 QBU QU VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ QB high when Q low
XMRP2 QBU RSTB VDD VDD sg13_lv_pmos w=1.0u l=0.13u $ reset lifts QB in one gate delay, in step with S
XMRP3 QBU QU nqbu1 VSS sg13_lv_nmos w=0.6u l=0.13u $ stack of two, holds QB low while Q is set
XMRP4 nqbu1 RSTB VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ stack of two, as above
* output splitter: X = inv(Q); UP = inv(X); UPB = X through a transmission gate
XMRX1 XU QU VDD VDD sg13_lv_pmos w=2.0u l=0.13u $ X drives UP's inverter and the gate into 10 fF: 2x unit
XMRX2 XU QU VSS VSS sg13_lv_nmos w=1.0u l=0.13u $ as above
XMRO1 UP XU VDD VDD sg13_lv_pmos w=2.0u l=0.13u $ UP into 10 fF, ~25 ps edge at tt
XMRO2 UP XU VSS VSS sg13_lv_nmos w=1.0u l=0.13u $ as above
XMRT1 UPB VDD XU VSS sg13_lv_nmos w=1.0u l=0.13u $ always-on pass gate: matches UP's inverter delay for UPB
XMRT2 UPB VSS XU VDD sg13_lv_pmos w=2.0u l=0.13u $ pass gate, p half
XMRK1 UPB UP VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ weak cross-coupled pair: pulls the UP/UPB crossing to mid-rail
XMRK2 UPB UP VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as above
XMRK3 UP UPB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ as above
XMRK4 UP UPB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as above

* ---- FB side (DN), a copy of the REF side ----
XMFA1 AD FB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XMRA1
XMFA2 AD ABD VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XMRA2
XMFA3 AD FB nad1 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMRA3
XMFA4 nad1 ABD VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMRA4
XMFB1 ABD AD VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XMRB1
XMFB2 ABD RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XMRB2
XMFB3 ABD AD nbd1 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMRB3
XMFB4 nbd1 RSTB VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMRB4
XMFS1 SD FB VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ as XMRS1
XMFS2 SD AD VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ as XMRS2
XMFS3 SD RSTB VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ as XMRS3
XMFS4 SD FB nsd1 VSS sg13_lv_nmos w=1.5u l=0.13u $ as XMRS4
XMFS5 nsd1 AD nsd2 VSS sg13_lv_nmos w=1.5u l=0.13u $ as XMRS5
XMFS6 nsd2 RSTB VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ as XMRS6
XMFQ1 QD SD VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ as XMRQ1
XMFQ2 QD QBD VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XMRQ2
XMFQ3 QD SD nqd1 VSS sg13_lv_nmos w=1.2u l=0.13u $ as XMRQ3
XMFQ4 nqd1 QBD VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ as XMRQ4
XMFP1 QBD QD VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XMRP1
XMFP2 QBD RSTB VDD VDD sg13_lv_pmos w=1.0u l=0.13u $ as XMRP2
XMFP3 QBD QD nqbd1 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMRP3
XMFP4 nqbd1 RSTB VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMRP4
XMFX1 XD QD VDD VDD sg13_lv_pmos w=2.0u l=0.13u $ as XMRX1
XMFX2 XD QD VSS VSS sg13_lv_nmos w=1.0u l=0.13u $ as XMRX2
XMFO1 DN XD VDD VDD sg13_lv_pmos w=2.0u l=0.13u $ as XMRO1
XMFO2 DN XD VSS VSS sg13_lv_nmos w=1.0u l=0.13u $ as XMRO2
XMFT1 DNB VDD XD VSS sg13_lv_nmos w=1.0u l=0.13u $ as XMRT1
XMFT2 DNB VSS XD VDD sg13_lv_pmos w=2.0u l=0.13u $ as XMRT2
XMFK1 DNB DN VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ as XMRK1
XMFK2 DNB DN VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as XMRK2
XMFK3 DN DNB VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ as XMRK3
XMFK4 DN DNB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as XMRK4

* ---- reset: RSTB = not(delayed(QU and QD)) ----
XMN1 RST0 QU VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ nand of the two flops; its rise (release) is not critical
XMN2 RST0 QD VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as above
XMN3 RST0 QU nrs1 VSS sg13_lv_nmos w=1.2u l=0.13u $ stack of two, fast fall: starts the reset
XMN4 nrs1 QD VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ stack of two, as above
XMD1 RST1 RST0 VDD VDD sg13_lv_pmos w=3.0u l=0.13u $ drives the RC: ~0.4 k on, small beside the 4.7 k resistor
XMD2 RST1 RST0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ as above
XRD RST1 RCN VSS rppd w=0.5u l=9u b=0 $ delay resistor ~4.7 k: RC ~ 200 ps sets most of the reset delay
XCD RCN VSS cap_cmim w=5u l=5u $ delay capacitor ~38 fF (MIM, not a gate: no Vth in the delay)
XMD3 RSTB RCN VDD VDD sg13_lv_pmos w=2.0u l=0.13u $ squares the RC ramp; drives 8 gate inputs
XMD4 RSTB RCN VSS VSS sg13_lv_nmos w=1.0u l=0.13u $ as above
.ends pfd
