* Bench drivers of kit devices: every clock and data edge a bench makes reaches the IP through one,
* so the blocks see a real source impedance and real edges.

* Clock driver: two inverters, fan-out about 3 each, like the logic's clock buffers
.subckt clock_driver VDD VSS IN OUT
XN1 MID IN VSS VSS sg13_lv_nmos w=1u l=0.13u $ first inverter: a light load on the source
XP1 MID IN VDD VDD sg13_lv_pmos w=2u l=0.13u $ PMOS 2x for equal edges
XN2 OUT MID VSS VSS sg13_lv_nmos w=3u l=0.13u $ output: drives the pfd input and ~30 fF of wiring in ~30 ps
XP2 OUT MID VDD VDD sg13_lv_pmos w=6u l=0.13u $ PMOS 2x for equal edges
.ends clock_driver
