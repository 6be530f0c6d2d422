* window_outside.sp: iq's measurement on a run that ends before its window (no figure)
.param vdd=0.7
.param vdd18=1.8
.include ../../../benches/inc/front.inc
.include standin.inc
XDUT vdd vdd18 0 leadp leadn out ibias PD RST iq_standin
VCM cm 0 {vdd/2}
VLP lp cm 0
VLN ln cm 0
.control
tran 2u 2m 0 20u uic
.endc
.include ../../../benches/inc/iq_meas.inc
.end
