* outbuf placeholder
.subckt outbuf VDD VSS IN OE OUT
XM1 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u
XM2 OUT IN VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends
