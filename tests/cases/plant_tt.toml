# Plant for the logic's cocotb bench, typical corner (tt, 1.2 V, 27 C).
# Band table: the vco bench's printed table at tt (f at 0.25, 0.375, 0.5, 0.625 and 0.75 vdd, MHz),
# from the second CI run on a clean clone, whose cover (329 / 1756 MHz) the project's front page
# quotes under Results.
# Pump unit, R1 and C1: the blocks bench's filter and pump probe in the same run.
# Bias start-up and reset delay: the bias and pfd benches (front page, blocks against the budgets).
# Divider latency: the loop bench's measured delay from the VCO edge to CLK_DIV.
# Divider top: the review of the first transistor loop, L1 (no CLK_DIV edge above 2.4 GHz at tt).
name = "tt"
vdd = 1.2
icp_unit_a = 1.04184e-6
icp_mismatch = -0.000190
r1_ohm = 11014.7
c1_f = 40.0036e-12
c2_f = 1.0e-12
r3_ohm = 84.0e3
c3_f = 0.125e-12
divider_latency_s = 1.40752e-9
divider_top_hz = 2.4e9
bias_startup_s = 0.419e-6
pfd_reset_s = 212e-12
# Forcing buffer's output resistance: with R1 C1 = 0.44 us, 1 kohm settles VCTRL within 1 % in
# about 1 us from a full-window start, as the architecture's bias row asks of the buffer.
force_r_ohm = 1000.0
bands_mhz = [
  [ 329.2,  370.9,  411.0,  450.0,  490.3],
  [ 423.9,  474.9,  523.6,  570.8,  619.3],
  [ 512.8,  571.9,  628.1,  682.4,  738.1],
  [ 596.8,  663.3,  726.3,  787.1,  849.2],
  [ 676.5,  749.6,  818.8,  885.4,  953.4],
  [ 752.7,  832.1,  907.1,  979.2, 1052.7],
  [ 825.7,  911.0,  991.5, 1068.7, 1147.0],
  [ 896.1,  987.0, 1072.5, 1154.4, 1237.3],
  [ 868.8,  972.8, 1069.9, 1162.1, 1254.9],
  [ 929.2, 1038.8, 1140.9, 1237.7, 1334.7],
  [ 988.0, 1102.9, 1209.7, 1310.7, 1411.6],
  [1045.3, 1165.2, 1276.4, 1381.4, 1485.7],
  [1100.8, 1225.5, 1340.9, 1449.3, 1556.7],
  [1155.1, 1284.4, 1403.7, 1515.5, 1625.6],
  [1208.1, 1341.7, 1464.7, 1579.4, 1692.0],
  [1259.9, 1397.7, 1524.0, 1641.4, 1756.0],
]
