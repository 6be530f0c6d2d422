seq_tb: sequencer in d_cosim driving the channel's fitted model, wake-up and recovery
* ==========================================================================
* seq_tb.sp: self-checking sequencer bench around the channel model
* ==========================================================================
* meas.seqcheck runs it in $SIGNOFF_DIR, with the $ROOT includes inlined, and judges the trace.
.include $SIGNOFF_HEADER
.include $SIGNOFF_DIR/channel_fit.inc

* ---- schedule, in clock periods ---------------------------------------------
* The clock rises at (k + 1/2) periods. PD falls on whole periods, half a period from an edge, so
* the count's window of N + 2 to N + 3 periods has half a period of room on each side. The pulse at 300
* falls inside the count that starts at 270. rst last falls at t0, an edge, and the prescaler's
* ticks follow every 32 periods after it; flag edges sit about half a tick from any tick.
.param nrst   = 80
.param per    = {1/32768}
.param tick   = {32*per}
.param tr     = 5n
.param tramp  = 50u
.param tfall1 = {6*per}
.param trise2 = {250*per}
.param tfall3 = {270*per}
.param trise4 = {300*per}
.param tfall4 = {301*per}
.param t0     = {tfall4 + (nrst + 2.5)*per}

* hard window: 990 periods high (31 ticks less 2 periods), then 1030 (32 ticks and 6 periods)
.param h1r    = {t0 + 200*tick + 16.25*per}
.param h1f    = {h1r + 990*per}
.param h2r    = {t0 + 240*tick + 16.25*per}
.param h2f    = {h2r + 1030*per}
.param t1     = {t0 + 272*tick + nrst*per}

* soft window: 447 of 512 ticks high, then 448 of 512
.param s1r    = {t1 + 16.25*per}
.param s1f    = {t1 + 100*tick + 16.25*per}
.param s2r    = {t1 + 165*tick + 16.25*per}
.param s2f    = {t1 + 612*tick + 16.25*per}
.param s3r    = {t1 + 676*tick + 16.25*per}
.param s3f    = {t1 + 1024*tick + 16.25*per}
.param t2     = {t1 + 1024*tick + nrst*per}

* AREC low, then LOFF high, each for 17000 periods with both flags high; PD rises inside the
* recovery that follows the LOFF release
.param a1f    = {t2 + 100.25*per}
.param f1r    = {t2 + 200.25*per}
.param a1r    = {t2 + 17200.25*per}
.param f1f    = {a1r + 1058*per}
.param t3     = {a1r + 1200*per}
.param l1r    = {t3 + 100.25*per}
.param f2r    = {t3 + 200.25*per}
.param l1f    = {t3 + 17200.25*per}
.param trise5 = {l1f + 1058*per}
.param tfall5 = {trise5 + 100*per}
.param tstop  = {tfall5 + 200*per}

* ---- supplies and PD --------------------------------------------------------
VDD    vdd    0      PWL(0 0 {tramp} {vdd})
VDD18  vdd18  0      PWL(0 0 {tramp} {vdd18})
VPDS   pds    0      PWL(0 0 {tramp} {vdd18} {tfall1} {vdd18} {tfall1+tr} 0
+                        {trise2} 0 {trise2+tr} {vdd18} {tfall3} {vdd18} {tfall3+tr} 0
+                        {trise4} 0 {trise4+tr} {vdd18} {tfall4} {vdd18} {tfall4+tr} 0
+                        {trise5} 0 {trise5+tr} {vdd18} {tfall5} {vdd18} {tfall5+tr} 0)
RPD    pds    PD     1k

* ---- recovery controls and window flags -------------------------------------
VARS   ars    0      PWL(0 0 {tramp} {vdd18} {a1f} {vdd18} {a1f+tr} 0 {a1r} 0 {a1r+tr} {vdd18})
RAR    ars    AREC   1k
VLOS   los    0      PWL(0 0 {l1r} 0 {l1r+tr} {vdd18} {l1f} {vdd18} {l1f+tr} 0)
RLO    los    LOFF   1k
VOHS   ohs    0      PWL(0 0 {h1r} 0 {h1r+tr} {vdd18} {h1f} {vdd18} {h1f+tr} 0
+                        {h2r} 0 {h2r+tr} {vdd18} {h2f} {vdd18} {h2f+tr} 0
+                        {f1r} 0 {f1r+tr} {vdd18} {f1f} {vdd18} {f1f+tr} 0
+                        {f2r} 0 {f2r+tr} {vdd18} {trise5} {vdd18} {trise5+tr} 0)
ROH    ohs    OVH    1k
VOSS   oss    0      PWL(0 0 {s1r} 0 {s1r+tr} {vdd18} {s1f} {vdd18} {s1f+tr} 0
+                        {s2r} 0 {s2r+tr} {vdd18} {s2f} {vdd18} {s2f+tr} 0
+                        {s3r} 0 {s3r+tr} {vdd18} {s3f} {vdd18} {s3f+tr} 0
+                        {f1r} 0 {f1r+tr} {vdd18} {f1f} {vdd18} {f1f+tr} 0
+                        {f2r} 0 {f2r+tr} {vdd18} {trise5} {vdd18} {trise5+tr} 0)
ROS    oss    OVS    1k

* ---- leads, load and channel ----------------------------------------------
VCM    cm     0      {vdd/2}
RLP    cm     leadp  1meg
RLN    cm     leadn  1meg
CLOAD  out    0      1p
CSAMP  out    0      1p
Xch vdd 0 leadp leadn out PD RST channel_fit
COVL   OVL    0      20f
CREF   REF    0      20f

* a digital clock: 2.4 s of an analog one would cost minutes of steps
.include $ROOT/benches/inc/seq_cosim_dclk.inc

* 1 us maximum step: with 2 us Icarus reports time reversal at ref_clk's edges in a wake-up
.tran 1u {tstop} 0 1u uic

.control
set num_threads=1
* 15 digits keep the time column strictly increasing at the clock and reset edges
set numdgt=15
save v(PD) v(RST) v(OVL) v(out) v(vdd) v(vdd18) v(AREC) v(LOFF) v(OVH) v(OVS) v(REF)
run
wrdata seq_tb.dat v(PD) v(RST) v(OVL) v(out) v(vdd) v(vdd18) v(AREC) v(LOFF) v(OVH) v(OVS) v(REF)
.endc
.end
