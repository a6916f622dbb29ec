# The typical corner's measured blocks for the packaged model (model/cli.py): the band table at
# VL, VM and VH from the vco bench, the filter and the divider's latency from the blocks bench,
# both in the clean-clone CI of commit 7b6a1bb at tt; the pump's settled gain per code from the
# blocks bench in the clean-clone CI of commit b5f04a8 at tt.
[tt]
vctrl_v = [0.3, 0.6, 0.9]           # VL, VM, VH: 0.25, 0.5, 0.75 of vdd
latency_s = 1.38725e-9              # divider and retime, from the VCO edge to CLK_DIV
pump_unit_a = 1.01475e-6            # settled charge per phase error a code, as a current
filter = { R1 = 11014.7, C1 = 40.0156e-12, C2 = 1.01059e-12, R3 = 50413.5, C3 = 0.0776818e-12 }

[tt.bands_mhz]                      # f at VL, VM, VH
0 = [444.6, 540.6, 627.1]
1 = [484.4, 588.1, 680.8]
2 = [523.2, 634.1, 732.7]
3 = [561.1, 678.8, 783.1]
4 = [607.1, 732.9, 843.9]
5 = [652.2, 785.4, 902.7]
6 = [696.0, 836.4, 959.7]
7 = [738.7, 886.0, 1015.0]
8 = [806.8, 992.4, 1151.1]
9 = [883.5, 1082.7, 1252.2]
10 = [957.1, 1169.2, 1348.3]
11 = [1028.0, 1251.9, 1440.1]
12 = [1109.6, 1346.8, 1544.4]
13 = [1213.8, 1467.0, 1674.9]
14 = [1313.1, 1580.4, 1796.7]
15 = [1408.2, 1687.8, 1910.2]
