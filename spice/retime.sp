* retime: TSPC flop on the VCO edge that makes CLK_DIV
.subckt retime VDD VSS CK D Q
XM1 DN D VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ input inverter: stage 1 needs D's complement
XM2 DN D VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ 2:1
XM3 x1 DN VDD VDD sg13_lv_pmos w=1.0u l=0.13u $ stage 1: X = D while CK low, 2-stack pull-up
XM4 X CK x1 VDD sg13_lv_pmos w=1.0u l=0.13u $ clocked PMOS next to X
XM5 X DN VSS VSS sg13_lv_nmos w=0.4u l=0.13u $ pull-down, one gate load on X
XM6 Y CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ stage 2 precharge in the clock-low half
XM7 Y X y1 VSS sg13_lv_nmos w=1.2u l=0.13u $ fast Y discharge after CK rises
XM8 y1 CK VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ same as the stack
XM9 Z Y VDD VDD sg13_lv_pmos w=1.4u l=0.13u $ stage 3 pull-up: Z rises = CLK_DIV's rising edge
XM10 Z CK z1 VSS sg13_lv_nmos w=1.0u l=0.13u $ stage 3 pull-down stack, clock next to Z
XM11 z1 Y VSS VSS sg13_lv_nmos w=1.0u l=0.13u $ same as the stack
XM12 ZN Z VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ buffer 1 (fan-out ~3)
XM13 ZN Z VDD VDD sg13_lv_pmos w=1.6u l=0.13u $ 2:1
XM16 Z ZN VSS VSS sg13_lv_nmos w=0.15u l=0.6u $ weak keeper: with the VCO parked low nothing drives Z, which leaked to 0.28 V (tt)
XM17 Z ZN VDD VDD sg13_lv_pmos w=0.15u l=0.6u $ weak keeper, loses to the stage-3 stack
XM14 Q ZN VSS VSS sg13_lv_nmos w=2.4u l=0.13u $ buffer 2 into ~30 fF
XM15 Q ZN VDD VDD sg13_lv_pmos w=4.8u l=0.13u $ 2:1, clean ~40 ps rising edge

* wire loads, 0.2 fF/um
CWDN DN VSS 0.4f $ 2 um
CWX X VSS 0.4f $ 2 um
CWY Y VSS 0.4f $ 2 um
CWZ Z VSS 0.6f $ 3 um
CWZN ZN VSS 0.6f $ 3 um
.ends
