# limits.toml: corners and limits of the step-crossing test case
kind = "models"
kit  = "sky130"

[models]
no_liberty = "a test case of ideal parts: no Liberty view"

[[corner]]
name    = "typ"
process = "tt"
vdd     = 0.70
temp    = 27

[[corner]]
name    = "slow"
process = "ss"
vdd     = 0.65
temp    = 0

[[spec]]
name   = "charge"
figure = "rc.v_tau_mv"
min    = 400.0
max    = 460.0
unit   = "mV"

[[spec]]
name   = "peak"
figure = "rc.v_peak_mv"
max    = 800.0
unit   = "mV"

[[spec]]
name    = "charge_slow"
figure  = "rc.v_tau_mv"
min     = 380.0
unit    = "mV"
corners = ["slow"]
reason  = "a row of one corner, left out at the others"
