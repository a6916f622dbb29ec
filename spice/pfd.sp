* pfd: tri-state phase-frequency detector of NAND latches with an RC reset delay
.subckt pfd VDD VSS REF FB UP UPB DN DNB

* ---- REF side (UP) ----
* arm latch A = nand(REF, AB), AB = nand(A, RSTB)
XMRA1 AU REF VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ re-arms while REF is low: has half a period, so small
XMRA2 AU ABU VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ latch keeper, small
XMRA3 AU REF nau1 VSS sg13_lv_nmos w=0.6u l=0.13u $ stack of two: clears A within the reset pulse
XMRA4 nau1 ABU VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ stack of two, as above
XMRB1 ABU AU VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ AB high when disarmed
XMRB2 ABU RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ reset disarms: not in the UP/DN overlap path
XMRB3 ABU AU nab1 VSS sg13_lv_nmos w=0.6u l=0.13u $ stack of two, holds AB low while armed
XMRB4 nab1 RSTB VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ stack of two, as above
* set gate S = nand3(REF, A, RSTB), REF nearest the output as it arrives last
XMRS1 SU REF VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ S rise on REF fall: not timing-critical
XMRS2 SU AU VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as above, from the arm
XMRS3 SU RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ reset lifts S so Q can fall (set-dominant latch)
XMRS4 SU REF nsu1 VSS sg13_lv_nmos w=2.0u l=0.13u $ stack of three at 4x unit: REF rise to S fall 30 ps at tt, into Q and QR
XMRS5 nsu1 AU nsu2 VSS sg13_lv_nmos w=2.0u l=0.13u $ stack of three, as above
XMRS6 nsu2 RSTB VSS VSS sg13_lv_nmos w=2.0u l=0.13u $ stack of three, as above
* output latch Q = nand(S, QB), QB = nand(Q, RSTB)
XMRQ1 QU SU VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ sets Q on S low: Q drives QB's gates only, S fall to Q rise 29 ps at tt
XMRQ2 QU QBU VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ holds Q high after REF falls
XMRQ3 QU SU nqu1 VSS sg13_lv_nmos w=0.6u l=0.13u $ stack of two: clears Q after reset (not in the overlap)
XMRQ4 nqu1 QBU VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ stack of two, as above
XMRP1 QBU QU VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ QB high while Q low
XMRP2 QBU RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ reset lifts QB (N is already held low by RST)
XMRP3 QBU QU nqbu1 VSS sg13_lv_nmos w=1.2u l=0.13u $ stack of two: Q rise to QB fall 43 ps at tt, on the set path
XMRP4 nqbu1 RSTB VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ stack of two, as above
* reset copy QR = nand(S, QB), drives the reset nand only
XMRR1 QRU SU VDD VDD sg13_lv_pmos w=2u l=0.13u $ QR rise starts the reset: drives a 3u nand input, QR rise to RST0 fall 29 ps at tt
XMRR2 QRU QBU VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ QR stays high while Q is set and REF is low
XMRR3 QRU SU nqru1 VSS sg13_lv_nmos w=0.6u l=0.13u $ stack of two: QR falls with Q after reset
XMRR4 nqru1 QBU VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ stack of two, as above
* pulse gate N = nor(QB, RST)
XMRN1 nnu1 RST VDD VDD sg13_lv_pmos w=4u l=0.13u $ stack of two at 4u: set edge of N into X's 4.5u, QB fall to N rise 45 ps at tt
XMRN2 NU QBU nnu1 VDD sg13_lv_pmos w=4u l=0.13u $ stack of two, QB (the late input) at the output
XMRN3 NU QBU VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ pulls N low when no set is pending
XMRN4 NU RST VSS VSS sg13_lv_nmos w=2u l=0.13u $ reset ends UP: one n pull-down, RST rise to N fall 54 ps at tt
* output splitter: X = inv(N); UP = inv(X); UPB = X through a transmission gate
XMRX1 XU NU VDD VDD sg13_lv_pmos w=3u l=0.13u $ X drives UP's inverter (6u) and the gate into UPB's 10 fF: 3x unit
XMRX2 XU NU VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ as above
XMRO1 UP XU VDD VDD sg13_lv_pmos w=4u l=0.13u $ UP into 10 fF: 34 ps 20-80 % rise at tt
XMRO2 UP XU VSS VSS sg13_lv_nmos w=2u l=0.13u $ as above
XMRT1 UPB VDD XU VSS sg13_lv_nmos w=1.1u l=0.13u $ always-on pass gate, sized so UPB crosses mid-rail within 2 ps of UP at every corner
XMRT2 UPB VSS XU VDD sg13_lv_pmos w=2.2u l=0.13u $ pass gate, p half, 2x the n as for the inverters
XMRK1 UPB UP VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ weak cross-coupled pair: pulls the UP/UPB crossing to mid-rail
XMRK2 UPB UP VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as above
XMRK3 UP UPB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ as above
XMRK4 UP UPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as above

* ---- FB side (DN), a copy of the REF side ----
XMFA1 AD FB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XMRA1
XMFA2 AD ABD VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XMRA2
XMFA3 AD FB nad1 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMRA3
XMFA4 nad1 ABD VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMRA4
XMFB1 ABD AD VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XMRB1
XMFB2 ABD RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XMRB2
XMFB3 ABD AD nbd1 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMRB3
XMFB4 nbd1 RSTB VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMRB4
XMFS1 SD FB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XMRS1
XMFS2 SD AD VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XMRS2
XMFS3 SD RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XMRS3
XMFS4 SD FB nsd1 VSS sg13_lv_nmos w=2.0u l=0.13u $ as XMRS4
XMFS5 nsd1 AD nsd2 VSS sg13_lv_nmos w=2.0u l=0.13u $ as XMRS5
XMFS6 nsd2 RSTB VSS VSS sg13_lv_nmos w=2.0u l=0.13u $ as XMRS6
XMFQ1 QD SD VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ as XMRQ1
XMFQ2 QD QBD VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XMRQ2
XMFQ3 QD SD nqd1 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMRQ3
XMFQ4 nqd1 QBD VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMRQ4
XMFP1 QBD QD VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XMRP1
XMFP2 QBD RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XMRP2
XMFP3 QBD QD nqbd1 VSS sg13_lv_nmos w=1.2u l=0.13u $ as XMRP3
XMFP4 nqbd1 RSTB VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ as XMRP4
XMFR1 QRD SD VDD VDD sg13_lv_pmos w=2u l=0.13u $ as XMRR1
XMFR2 QRD QBD VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ as XMRR2
XMFR3 QRD SD nqrd1 VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMRR3
XMFR4 nqrd1 QBD VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ as XMRR4
XMFN1 nnd1 RST VDD VDD sg13_lv_pmos w=4u l=0.13u $ as XMRN1
XMFN2 ND QBD nnd1 VDD sg13_lv_pmos w=4u l=0.13u $ as XMRN2
XMFN3 ND QBD VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as XMRN3
XMFN4 ND RST VSS VSS sg13_lv_nmos w=2u l=0.13u $ as XMRN4
XMFX1 XD ND VDD VDD sg13_lv_pmos w=3u l=0.13u $ as XMRX1
XMFX2 XD ND VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ as XMRX2
XMFO1 DN XD VDD VDD sg13_lv_pmos w=4u l=0.13u $ as XMRO1
XMFO2 DN XD VSS VSS sg13_lv_nmos w=2u l=0.13u $ as XMRO2
XMFT1 DNB VDD XD VSS sg13_lv_nmos w=1.1u l=0.13u $ as XMRT1
XMFT2 DNB VSS XD VDD sg13_lv_pmos w=2.2u l=0.13u $ as XMRT2
XMFK1 DNB DN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ as XMRK1
XMFK2 DNB DN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as XMRK2
XMFK3 DN DNB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ as XMRK3
XMFK4 DN DNB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as XMRK4

* ---- reset: RST = delayed and(QRU, QRD); RSTB = not RST ----
XMN1 RST0 QRU VDD VDD sg13_lv_pmos w=1u l=0.13u $ release edge: ends the reset, not timing-critical
XMN2 RST0 QRD VDD VDD sg13_lv_pmos w=1u l=0.13u $ as above
XMN3 RST0 QRU nrs1 VSS sg13_lv_nmos w=3u l=0.13u $ stack of two at 3u drives the RC: its on-resistance is small beside R's ~4.7 k
XMN4 nrs1 QRD VSS VSS sg13_lv_nmos w=3u l=0.13u $ stack of two, as above
XRD RST0 RCN VSS rppd w=0.5u l=9u b=0 $ delay resistor ~4.7 k: RST0 fall to RCN mid-rail 136 ps at tt, most of the 212 ps overlap
XCD VSS RCN VSS VSS sg13_lv_nmos w=2u l=1u $ gate capacitor, inverted over the sensed swing (VDD..VDD/2); with the sensing inverter's gate RC ~0.2 ns
XMD1 RST RCN VDD VDD sg13_lv_pmos w=6u l=0.13u $ senses the falling RC ramp: drives both nors (6u each) and RSTB's inverter, RCN to RST 85 ps at tt
XMD2 RST RCN VSS VSS sg13_lv_nmos w=2u l=0.13u $ 3:1 p to n: trips early on the falling ramp
XMD3 RSTB RST VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ RSTB for the latches (12 gate inputs): only clears them, off the UP/DN overlap path
XMD4 RSTB RST VSS VSS sg13_lv_nmos w=0.75u l=0.13u $ as above

* wire loads, 0.2 fF/um
CWAU AU VSS 0.6f $ 3 um
CWABU ABU VSS 0.6f $ 3 um
CWSU SU VSS 0.6f $ 3 um
CWQU QU VSS 0.6f $ 3 um
CWQBU QBU VSS 1f $ 5 um
CWQRU QRU VSS 0.8f $ 4 um
CWNU NU VSS 0.8f $ 4 um
CWXU XU VSS 0.8f $ 4 um
CWAD AD VSS 0.6f $ 3 um
CWABD ABD VSS 0.6f $ 3 um
CWSD SD VSS 0.6f $ 3 um
CWQD QD VSS 0.6f $ 3 um
CWQBD QBD VSS 1f $ 5 um
CWQRD QRD VSS 0.8f $ 4 um
CWND ND VSS 0.8f $ 4 um
CWXD XD VSS 0.8f $ 4 um
CWRST0 RST0 VSS 0.8f $ 4 um
CWRCN RCN VSS 0.6f $ 3 um
CWRST RST VSS 3f $ 15 um
CWRSTB RSTB VSS 4f $ 20 um
.ends pfd
