# step.toml: configuration of the step-crossing test case
include = "tests/cases/sweeps/step_crossing/limits.toml"

[library]
cells = []

[[bench]]
name = "rc"
deck = "tests/cases/sweeps/step_crossing/benches/rc.sp"

[[bench]]
name = "rc_fine"
deck = "tests/cases/sweeps/step_crossing/benches/rc_fine.sp"

[[spec]]
name   = "end"
figure = "rc.v_end_mv"
min    = 690.0
unit   = "mV"

[[spec]]
name   = "fine_charge"
figure = "rc_fine.v_tau_mv"
min    = 400.0
max    = 460.0
unit   = "mV"
