# Plant for the logic's cocotb bench, slow corner (ss, 1.14 V, 125 C, passives wcs).
# Band table: the vco bench's printed table at ss_hot, from the second CI run on a clean clone, whose
# cover (291 / 1382 MHz) the project's front page quotes under
# Results. Pump unit, R1 and C1: the blocks bench in the same run.
# C2, R3 and C3: spice/lf.sp's values moved as its corner note says (R +12 %, C +10 %).
# Bias start-up, reset delay and divider latency: the bias, pfd and loop benches at ss_hot.
# Divider top: the review of the first transistor loop, L1 (1.7 GHz at ss_hot).
name = "ss_hot"
vdd = 1.14
icp_unit_a = 0.888586e-6
icp_mismatch = -0.00584
r1_ohm = 12349.5
c1_f = 44.0151e-12
c2_f = 1.1e-12
r3_ohm = 94.08e3
c3_f = 0.1375e-12
divider_latency_s = 1.48102e-9
divider_top_hz = 1.7e9
bias_startup_s = 0.491e-6
pfd_reset_s = 235e-12
force_r_ohm = 1000.0
bands_mhz = [
  [ 291.3,  324.0,  355.0,  384.9,  416.1],
  [ 368.9,  408.4,  445.7,  481.5,  518.6],
  [ 440.9,  486.4,  529.2,  570.1,  612.5],
  [ 508.5,  559.3,  607.0,  652.6,  699.6],
  [ 572.2,  627.9,  680.1,  729.8,  780.9],
  [ 632.9,  693.2,  749.5,  802.9,  857.6],
  [ 690.8,  755.3,  815.3,  872.1,  929.9],
  [ 746.4,  814.7,  878.1,  937.9,  998.3],
  [ 729.0,  807.6,  879.9,  947.5, 1015.6],
  [ 776.8,  859.3,  934.9, 1005.2, 1075.6],
  [ 823.2,  909.2,  987.8, 1060.5, 1132.9],
  [ 868.2,  957.5, 1038.7, 1113.5, 1187.6],
  [ 911.7, 1004.1, 1087.6, 1164.2, 1239.6],
  [ 954.0, 1049.2, 1134.9, 1213.0, 1289.5],
  [ 995.1, 1092.9, 1180.5, 1259.8, 1337.0],
  [1035.1, 1135.2, 1224.4, 1304.7, 1382.5],
]
