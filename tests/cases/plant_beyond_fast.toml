# Plant beyond the fast corner: ff_cold's figures (plant_ff_cold.toml) with the oscillator at 1.33
# of its schematic, the fast end that the architecture's ring row allows the drawn ring (0.75..1.33),
# the pump unit 5 % high and R1, C1 5 % low, and the divider 20 % faster.
name = "beyond_fast"
vdd = 1.26
base = "plant_ff_cold.toml"
band_scale = 1.33
icp_unit_scale = 1.05
r_scale = 0.95
c_scale = 0.95
divider_latency_scale = 0.8
