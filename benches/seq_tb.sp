seq_tb: wake-up sequencer in d_cosim driving the channel's fitted model
* ==========================================================================
* seq_tb.sp: self-checking sequencer bench around the channel model
* ==========================================================================
* meas.seqcheck runs it in $SIGNOFF_DIR, with the $ROOT includes inlined, and judges the trace.
.include $SIGNOFF_HEADER
.include $SIGNOFF_DIR/channel_fit.inc

* ---- schedule, in clock periods after the first clock edge ----------------
* PD falls half a period after a clock edge, so the count's window of 34 to 35 periods has half a
* period of room on each side. The pulse at 290.5 falls inside the count that starts at 270.5.
.param tramp  = 50u
.param per    = {1/32768}
.param tclk   = {2*tramp}
.param tfall1 = {tclk + 6.5*per}
.param trise2 = {tclk + 250.25*per}
.param tfall3 = {tclk + 270.5*per}
.param trise4 = {tclk + 290.5*per}
.param tfall4 = {tclk + 291.5*per}
.param tstop  = {tclk + 340*per}

* ---- supplies, clock and PD -----------------------------------------------
VDD    vdd    0      PWL(0 0 {tramp} {vdd})
VDD18  vdd18  0      PWL(0 0 {tramp} {vdd18})
VCLKS  clks   0      PULSE(0 {vdd18} {tclk} 5n 5n {0.5*per-5n} {per})
RCLK   clks   CLK32K 1k
VPDS   pds    0      PWL(0 0 {tramp} {vdd18} {tfall1} {vdd18} {tfall1+5n} 0
+                        {trise2} 0 {trise2+5n} {vdd18} {tfall3} {vdd18} {tfall3+5n} 0
+                        {trise4} 0 {trise4+5n} {vdd18} {tfall4} {vdd18} {tfall4+5n} 0)
RPD    pds    PD     1k

* ---- leads, load and channel ----------------------------------------------
VCM    cm     0      {vdd/2}
RLP    cm     leadp  1meg
RLN    cm     leadn  1meg
CLOAD  out    0      1p
CSAMP  out    0      1p
Xch vdd 0 leadp leadn out PD RST channel_fit

.include $ROOT/benches/inc/seq_cosim.inc

.tran 1u {tstop} 0 2u uic

.control
set num_threads=1
* 15 digits keep the time column strictly increasing at the clock and reset edges
set numdgt=15
save v(PD) v(RST) v(out) v(vdd) v(vdd18)
run
wrdata seq_tb.dat v(PD) v(RST) v(out) v(vdd) v(vdd18)
.endc
.end
