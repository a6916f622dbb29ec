* poise_analog: the analog top of POISE-TILE (a level, not a leaf)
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
* wire loads of the joining nets, 0.2 fF/um (the MMD's own, P and MMD_OUT, are in mmd)
CWVCO VCO VSS 8f $ 40 um, ring to the MMD, retime and outbuf
CWCLKDIV CLK_DIV VSS 6f $ 30 um, retime to the pfd and the logic's clock root
CWUP UP VSS 4f $ 20 um, pfd to cp
CWUPB UPB VSS 4f $ 20 um
CWDN DN VSS 4f $ 20 um
CWDNB DNB VSS 4f $ 20 um
CWVCP VCP VSS 8f $ 40 um, cp to lf
CWVCTRL VCTRL VSS 8f $ 40 um, lf to v2i
CWITUNE ITUNE VSS 4f $ 20 um, v2i to ring
CWIBV IB_V2I VSS 12f $ 60 um from bias
CWIBU IB_UGB VSS 12f $ 60 um
CWIBR IB_RING VSS 12f $ 60 um
CWIREF IREF_CP VSS 12f $ 60 um
CWVL VL VSS 12f $ 60 um
CWVM VM VSS 12f $ 60 um
CWVH VH VSS 12f $ 60 um
.ends poise_analog
