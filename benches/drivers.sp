* Bench drivers of kit devices: every clock and data edge a bench makes reaches the IP through one,
* so the blocks see a real source impedance and real edges.

* Clock driver: two inverters, fan-out about 3 each, like the logic's clock buffers
.subckt clock_driver VDD VSS IN OUT
XN1 MID IN VSS VSS sg13_lv_nmos w=1u l=0.13u $ first inverter: a light load on the source
XP1 MID IN VDD VDD sg13_lv_pmos w=2u l=0.13u $ PMOS 2x for equal edges
XN2 OUT MID VSS VSS sg13_lv_nmos w=3u l=0.13u $ output: drives the pfd input and ~30 fF of wiring in ~30 ps
XP2 OUT MID VDD VDD sg13_lv_pmos w=6u l=0.13u $ PMOS 2x for equal edges
.ends clock_driver

* Ring output stage: the ring's B2, B4 and O1 inverters (spice/ring.sp), so the MMD, retime and
* outbuf see the ring's own output impedance and edges
.subckt ring_output VDD VSS IN OUT
XB2N B2 IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as the ring's XB2N
XB2P B2 IN VDD VDD sg13_lv_pmos w=1u l=0.13u $ as XB2P
XB4N B4 B2 VSS VSS sg13_lv_nmos w=1u l=0.13u $ as XB4N
XB4P B4 B2 VDD VDD sg13_lv_pmos w=2u l=0.13u $ as XB4P
XO1N OUT B4 VSS VSS sg13_lv_nmos w=3u l=0.13u $ as XO1N
XO1P OUT B4 VDD VDD sg13_lv_pmos w=6u l=0.13u $ as XO1P
.ends ring_output

* Logic output: the kit's sg13g2_buf_1, device for device, as the P register's pins
.subckt logic_driver VDD VSS IN OUT
XN0 MID IN VSS VSS sg13_lv_nmos w=0.55u l=0.13u $ sg13g2_buf_1 XN0
XP0 MID IN VDD VDD sg13_lv_pmos w=0.84u l=0.13u $ sg13g2_buf_1 XP0
XN1 OUT MID VSS VSS sg13_lv_nmos w=0.74u l=0.13u $ sg13g2_buf_1 XN1
XP1 OUT MID VDD VDD sg13_lv_pmos w=1.12u l=0.13u $ sg13g2_buf_1 XP1
.ends logic_driver
