# An oscillator at half of tt's schematic in every band (plant_tt.toml), the top band reaching
# 878 MHz at VH: a word of 9.5 fits no band, so calibration cannot succeed.
name = "slow_ring"
vdd = 1.2
base = "plant_tt.toml"
band_scale = 0.5
icp_unit_scale = 1.0
r_scale = 1.0
c_scale = 1.0
divider_latency_scale = 1.0
