include = "signoff/tsen.toml"
name = "crossings"

[[corner]]
name = "fast_hot_low_supply"
process = "ff"
vdd = 1.62
temp = 110
res = "low"
cap = "low"

[[corner]]
name = "slow_cold_low_passives"
process = "ss"
vdd = 1.62
temp = -20
res = "low"
cap = "low"

[[corner]]
name = "fast_hot_high_passives"
process = "ff"
vdd = 1.98
temp = 110
res = "high"
cap = "high"
