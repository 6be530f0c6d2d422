* lowstep_hp.sp writes lowstep_hp.dat: 0.5 mV differential step at 0.1 s, gain 100, high-pass at 0.5 Hz and a 450 Hz pole, OUT at 0.35 V
Vin in 0 pwl(0 0 0.1 0 0.100001 0.5m)
* high-pass at 0.5 Hz: 1 uF with 318.31 k
C1 in a 1u
R1 a 0 318.309886k
* ideal gain of 100 referred to a 0.35 V output level
Vm m 0 0.35
E1 b m a 0 100
* one pole at 450 Hz: 1 k with 353.68 nF
R2 b out 1k
C2 out m 353.677651n
.control
tran 1m 1.2 0 2m
wrdata lowstep_hp.dat v(out)
.endc
.end
