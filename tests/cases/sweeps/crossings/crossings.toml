# crossings.toml: crossing corners of the test case
include = "base.toml"

[[corner]]
name    = "ff_hot_650mv"
process = "ff"
vdd     = 0.65
temp    = 70
res     = "low"
cap     = "low"
params  = {vdd18 = 1.60}

[[corner]]
name    = "ss_rc_low"
process = "ss"
vdd     = 0.65
temp    = 0
res     = "low"
cap     = "low"
params  = {vdd18 = 1.60}
