* ==========================================================================
* ctlsettle.inc: settle the servo's tuning loop, then pin TUNE
* ==========================================================================
* Needs ctlpin.inc and dcpins.inc, and the deck's analyses in a later .control block. The
* transient runs from the operating point with the supplies at their DC values and the DC pins
* at 1e9 H (at 1e20 H the steps at REF's edges failed); TUNE is then pinned at its mean over the
* last five reference periods and the pins go back to 1e20 H.

.control
save v(vdd) v(vdd18) v(xdut.xl.tune) v(xdut.xl.x) v(xdut.xl.az)
op
let ctl_vdd = v(vdd)
let ctl_vdd18 = v(vdd18)
alter @vdd[pwl] = [ 0 $&ctl_vdd 1 $&ctl_vdd ]
alter @vdd18[pwl] = [ 0 $&ctl_vdd18 1 $&ctl_vdd18 ]
foreach pin lpininp lpininn lpinaz lpinn1 lpinm1 lpinm2
  alter @$pin[inductance] = 1e9
end
tran 5u 60m 0 20u
meas tran ctl_tune avg v(xdut.xl.tune) from=55.117m to=60m
meas tran ctl_x avg v(xdut.xl.x) from=55.117m to=60m
meas tran ctl_az avg v(xdut.xl.az) from=55.117m to=60m
let tune_mv = 1000*ctl_tune
let x_az_mv = 1000*(ctl_x - ctl_az)
echo "tune_mv = $&tune_mv"
echo "x_az_mv = $&x_az_mv"
foreach pin lpininp lpininn lpinaz lpinn1 lpinm1 lpinm2
  alter @$pin[inductance] = 1e20
end
alter vctlpin dc = $&ctl_tune
alter vctlon dc = 1
delete all
.endc
