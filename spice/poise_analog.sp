* poise_analog: the analog top of POISE-TILE (a level above the leaf cells; included by decks,
* not listed as a cell). The logic (modulator, sequencer, registers) sits outside it and drives
* BAND, ICP, FORCE, FSEL, OE and P; it reads CLK_DIV, VHI and VLO.
*   REF -> pfd -> cp -> lf -> VCTRL -> v2i -> ring -> VCO -> outbuf -> CLK_OUT
*                                              VCO -> mmd (P) -> retime -> CLK_DIV -> pfd
* VCTRL is a port for observation only (a test pad's worth of load at most).
.subckt poise_analog VDD VSS EN REF BAND3 BAND2 BAND1 BAND0 ICP5 ICP4 ICP3 ICP2 ICP1 ICP0
+ FORCE FSEL1 FSEL0 OE P3 P2 P1 P0 CLK_DIV CLK_OUT VHI VLO VCTRL
xbias VDD VSS EN IB_V2I IB_UGB IB_RING IREF_CP VL VM VH bias
xpfd VDD VSS REF CLK_DIV UP UPB DN DNB pfd
xcp VDD VSS UP UPB DN DNB IREF_CP IB_UGB ICP5 ICP4 ICP3 ICP2 ICP1 ICP0 FORCE FSEL1 FSEL0 VL VM VH
+ VCP VHI VLO cp
xlf VCP VCTRL VSS lf
xv2i VDD VSS EN VCTRL IB_V2I BAND3 BAND2 BAND1 BAND0 ITUNE v2i
xring VDD VSS EN ITUNE IB_RING BAND3 BAND2 BAND1 BAND0 VCO ring
xmmd VDD VSS VCO P3 P2 P1 P0 MMD_OUT mmd
xrt VDD VSS VCO MMD_OUT CLK_DIV retime
xob VDD VSS VCO OE CLK_OUT outbuf
.ends poise_analog
