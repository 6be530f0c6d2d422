* negative_current.sp: shot_noise.inc given a negative current (a sign slip): no noise run
.temp 70
.include standin.inc
.control
op
let jshot_well = 1e-12
let jshot_az   = 0.25e-12
let jshot_rs   = -0.5e-12
let jshot_rsw  = 0.5e-12
.endc
.include ../../../benches/inc/shot_noise.inc
.end
