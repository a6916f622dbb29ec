# Plant for the logic's cocotb bench, fast corner (ff, 1.26 V, -40 C, passives bcs).
# Band table: the vco bench's printed table at ff_cold, from the second CI run on a clean clone, whose
# cover (377 / 2253 MHz) the project's front page quotes under
# Results. Pump unit, R1 and C1: the blocks bench in the same run.
# C2, R3 and C3: spice/lf.sp's values moved as its corner note says (R -10 %, C -10 %).
# Bias start-up, reset delay and divider latency: the bias, pfd and loop benches at ff_cold.
# Divider top: not measured at ff_cold; tt's 2.4 GHz (the review of the first transistor loop, L1) is taken.
name = "ff_cold"
vdd = 1.26
icp_unit_a = 1.23338e-6
icp_mismatch = -0.0000108
r1_ohm = 9830.17
c1_f = 36.0001e-12
c2_f = 0.9e-12
r3_ohm = 75.6e3
c3_f = 0.1125e-12
divider_latency_s = 1.36003e-9
divider_top_hz = 2.4e9
bias_startup_s = 0.351e-6
pfd_reset_s = 185e-12
force_r_ohm = 1000.0
bands_mhz = [
  [ 377.2,  429.2,  480.0,  530.3,  582.8],
  [ 496.6,  561.4,  624.1,  685.6,  749.4],
  [ 610.7,  686.7,  759.7,  830.8,  904.2],
  [ 719.5,  805.5,  887.5,  967.3, 1049.3],
  [ 823.9,  918.6, 1008.8, 1096.1, 1185.8],
  [ 923.8, 1026.8, 1124.6, 1219.2, 1316.0],
  [1019.9, 1130.5, 1235.3, 1336.5, 1440.0],
  [1112.7, 1230.4, 1341.8, 1449.2, 1558.9],
  [1080.2, 1214.6, 1340.5, 1461.2, 1583.7],
  [1160.1, 1301.6, 1434.1, 1560.8, 1689.1],
  [1238.1, 1386.3, 1524.9, 1657.2, 1791.0],
  [1314.0, 1468.6, 1613.0, 1750.6, 1889.5],
  [1387.6, 1548.3, 1698.2, 1840.9, 1984.5],
  [1459.7, 1626.3, 1781.4, 1928.8, 2076.8],
  [1530.1, 1702.3, 1862.4, 2014.1, 2166.1],
  [1598.9, 1776.4, 1941.2, 2097.2, 2252.7],
]
