* known_currents.sp: shot_noise.inc at 70 C on the stand-in, 1 pA, 0.25 pA, 0.5 pA and 0.5 pA
.temp 70
.include standin.inc
.control
op
let jshot_well = 1e-12
let jshot_az   = 0.25e-12
let jshot_rs   = 1e-12
let jshot_rsw  = 1e-12
.endc
.include ../../../benches/inc/shot_noise.inc
.end
