# Plant beyond the slow corner: ss_hot's figures (plant_ss_hot.toml) with the oscillator at 0.75 of
# its schematic, the slow end that the architecture's ring row allows the drawn ring (0.75..1.33),
# the pump unit 5 % low and R1, C1 5 % high (the +-5 % that the bias row gives Icp R1), and the
# divider 20 % slower.
name = "beyond_slow"
vdd = 1.14
base = "plant_ss_hot.toml"
band_scale = 0.75
icp_unit_scale = 0.95
r_scale = 1.05
c_scale = 1.05
divider_latency_scale = 1.2
