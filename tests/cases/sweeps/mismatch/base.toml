# base.toml: the slow corner and benches of the mismatch test case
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

[[bench]]
name = "func"
deck = "benches/func.sp"

[[bench]]
name = "wake"
deck = "benches/wake.sp"
