* known_load.sp: iq's measurement on an 80 nA load beside the bench's 5 nA bias
.param vdd=0.7
.param vdd18=1.8
.include ../../../benches/inc/front.inc
.include standin.inc
XDUT vdd vdd18 0 leadp leadn out ibias PD RST iq_standin
VCM cm 0 {vdd/2}
VLP lp cm 0
VLN ln cm 0
.control
tran 2u 5m 0 20u uic
.endc
.include ../../../benches/inc/iq_meas.inc
.end
