* seq_traces.sp writes seq_ok.dat, seq_variants.dat and seq_short.dat: hand-made traces of the sequencer bench
* Schedule as in the bench: PD falls at 6.5 and 270.5 periods after the first clock edge, rises
* at 250.25, and pulses from 290.5 to 291.5. rst is due to fall 34.5 periods after each last fall.
.param tramp=50u per={1/32768} tclk=100u
.param tf1={tclk+6.5*per} tr2={tclk+250.25*per} tf3={tclk+270.5*per} tr4={tclk+290.5*per} tf4={tclk+291.5*per}
.param tend={tclk+340*per}
.param r1={tf1+34.5*per} r4={tf4+34.5*per}
.param e1={tf1+33.5*per} e4={tf4+33.5*per}
.param n4={tf3+34.5*per}

VDD   vdd   0 PWL(0 0 {tramp} 0.7)
VDD18 vdd18 0 PWL(0 0 {tramp} 1.8)
VPD   pd    0 PWL(0 0 {tramp} 1.8 {tf1} 1.8 {tf1+5n} 0 {tr2} 0 {tr2+5n} 1.8 {tf3} 1.8 {tf3+5n} 0
+                 {tr4} 0 {tr4+5n} 1.8 {tf4} 1.8 {tf4+5n} 0)

* rst: correct, one period early, polarity swapped, no restart on the pulse
VOK   rok   0 PWL(0 0 25.1u 0 25.2u 1.8 {r1} 1.8 {r1+1n} 0 {tr2+10n} 0 {tr2+11n} 1.8 {r4} 1.8 {r4+1n} 0)
VEA   rea   0 PWL(0 0 25.1u 0 25.2u 1.8 {e1} 1.8 {e1+1n} 0 {tr2+10n} 0 {tr2+11n} 1.8 {e4} 1.8 {e4+1n} 0)
ESW   rsw   0 VOL='1.8-V(rok)'
VNR   rnr   0 PWL(0 0 25.1u 0 25.2u 1.8 {r1} 1.8 {r1+1n} 0 {tr2+10n} 0 {tr2+11n} 1.8 {n4} 1.8 {n4+1n} 0)

* OUT: 20 mV above VMID in reset, VMID after it, ground under PD; unclamped; 10 mV off VMID
VOUT  out   0 PWL(0 0 {tf1} 0 {tf1+100u} 0.37 {r1} 0.37 {r1+500u} 0.35 {tr2} 0.35 {tr2+10u} 0
+                 {tf3} 0 {tf3+100u} 0.37 {tend} 0.37)
VOPD  opd   0 PWL(0 0 {tf1} 0 {tf1+100u} 0.37 {r1} 0.37 {r1+500u} 0.35 {tr2} 0.35
+                 {tf3} 0.35 {tf3+100u} 0.37 {tend} 0.37)
VOFF  ooff  0 PWL(0 0 {tf1} 0 {tf1+100u} 0.37 {r1} 0.37 {r1+500u} 0.36 {tr2} 0.36 {tr2+10u} 0
+                 {tf3} 0 {tf3+100u} 0.37 {tend} 0.37)

.control
set wr_singlescale
set numdgt=12
tran 1u 10.476m 0 50u
wrdata seq_ok.dat v(pd) v(rok) v(out) v(vdd) v(vdd18)
wrdata seq_variants.dat v(pd) v(vdd) v(vdd18) v(rok) v(rea) v(rsw) v(rnr) v(out) v(opd) v(ooff)
tran 1u 8.9m 0 50u
wrdata seq_short.dat v(pd) v(rok) v(out) v(vdd) v(vdd18)
.endc
.end
