# base.toml: locked corners and benches of the crossings test case
kind = "models"
kit  = "sky130"

[[corner]]
name    = "slow"
process = "ss"
vdd     = 0.65
temp    = 0
res     = "high"
cap     = "high"
params  = {vdd18 = 1.60}

[[corner]]
name    = "fast"
process = "ff"
vdd     = 0.75
temp    = 70
res     = "low"
cap     = "low"
params  = {vdd18 = 1.95}

[[bench]]
name = "stab"
deck = "benches/stab.sp"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "pd"
deck = "benches/pd.sp"
