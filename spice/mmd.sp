* mmd: multi-modulus divider 4..15, three tspc23 cells and mmd_ext (a level, not a leaf)
.subckt mmd VDD VSS CKIN P3 P2 P1 P0 OUT
Xc0 VDD VSS CKIN CK1 MOD1 MOD0 PE0 tspc23
Xc1 VDD VSS CK1 CK2U MODIN1 MOD1 PE1 tspc23
Xc2 VDD VSS CK2 CK3 VDD MOD2 PE2 tspc23
Xext VDD VSS MOD0 MOD2 CK2U CK2 MODIN1 PE2 PE1 PE0 OUT P3 P2 P1 P0 mmd_ext
* wire loads, 0.2 fF/um
CWCK1 CK1 VSS 2f $ 10 um, cell 0 to cell 1
CWMOD1 MOD1 VSS 2f $ 10 um, cell 1 back to cell 0
CWMOD0 MOD0 VSS 3f $ 15 um, cell 0 to the load clock and the OUT chain
CWCK2U CK2U VSS 2f $ 10 um
CWCK2 CK2 VSS 2f $ 10 um
CWMOD2 MOD2 VSS 2f $ 10 um
CWMODIN1 MODIN1 VSS 2f $ 10 um
CWPE0 PE0 VSS 3f $ 15 um, decode to cell 0
CWPE1 PE1 VSS 2f $ 10 um
CWPE2 PE2 VSS 3f $ 15 um
CWOUT OUT VSS 2f $ 10 um to the retime flop
CWP3 P3 VSS 10f $ 50 um from the logic's P register
CWP2 P2 VSS 10f $ 50 um
CWP1 P1 VSS 10f $ 50 um
CWP0 P0 VSS 10f $ 50 um
.ends
