# Review cases at the range crossings: the project's crossing corners, one more, and the monitor benches
include = "signoff/crossings/sevlume_crossings.toml"

# typical process, hot, high resistors, low 5 V rail: the deepest headroom case of the architecture
[[corner]]
name = "tt_hot_res_high_low_supply"
process = "tt"
vdd = 4.5
temp = 125
res = "high"
cap = "high"
params = { vdd18 = 1.62 }

[[bench]]
name = "monitor_quiet"
deck = "benches/monitor_quiet.sp"
