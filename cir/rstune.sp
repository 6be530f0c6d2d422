* ==========================================================================
* rstune.sp: replica loop setting the servo resistor
* ==========================================================================
* The replica devices are fbnet's element device at AZ's level, saturated. The loop holds X at
* AZ and sinks there exactly the reference's charge, so each device carries C_ref f (VDD - X) / k.

.subckt rstune VDD VSS AZ OUT X TUNE VBO P1 P2 rst pd pd_b

* ---- switched-capacitor reference ----------------------------------------
* 1024 Hz: C_ref charges to VDD in P1 and empties into X in P2
XSA   TOP  P1  VDD  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1  ; off at -0.35 V of Vgs in P2
XSB   TOP  P2  X    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1
XCREF TOP  VSS  sky130_fd_pr__cap_mim_m3_1  w=2.1  l=2.1  ; (2.1 + 0.15)^2 x 2 fF/um2 = 10 fF: f_low 0.73 Hz at typ with 15 fF

* ---- replica: 40 element devices, source at X ----------------------------
XREP0  X  GX  VSS  rstune_rep10
XREP1  X  GX  VSS  rstune_rep10
XREP2  X  GX  VSS  rstune_rep10
XREP3  X  GX  VSS  rstune_rep10

* ---- replica's follower, as fbnet's --------------------------------------
XFX   VDD  X     GX   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1
XKX   GX   TUNE  VSS  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=4    ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1
* fbnet's reset pull-down, held off: its leakage as on the elements' gates
XRGX  GX   VSS   VSS  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1

* ---- integrator: X held at AZ ---------------------------------------------
* NMOS pair on the nA mirror; CO falls as X rises. CINT sets the loop's crossover, about
* I_ref / (n Vt CINT), and the clock's ramp on CO, 5 fC / CINT. CX takes each charge packet
* first: without it X jumped 186 mV a period, faster than the pair can follow.
XT    TL   VBO  VSS  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=8  ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1  ; about 0.25 nA
XIA   DA   AZ   TL   VSS  sky130_fd_pr__nfet_01v8_lvt  w=1     l=2  ad=0.29   as=0.29   pd=2.58  ps=2.58  nf=1
XIB   CO   X    TL   VSS  sky130_fd_pr__nfet_01v8_lvt  w=1     l=2  ad=0.29   as=0.29   pd=2.58  ps=2.58  nf=1
XLA   DA   DA   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=4  ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1
XLB   CO   DA   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=4  ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1
XCINT X    CO   sky130_fd_pr__cap_mim_m3_1  w=12.1  l=12.1  ; 0.3 pF: 17 mV a period on CO, 1 % in about 20 ms
XCX   X    VSS  sky130_fd_pr__cap_mim_m3_1  w=22    l=22    ; 1 pF: 5 mV a period on X

* ---- control: CO to the followers' sink current --------------------------
XPC   TUNE  CO    VDD  VDD  sky130_fd_pr__pfet_01v8      w=2     l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58  nf=1  ; not lvt: an lvt's leakage at fast held TUNE at 0.27 V
XDT   TUNE  TUNE  VSS  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=4    ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1  ; the sinks' twin

* ---- reset: X to OUT, near AZ's level ------------------------------------
* the reference alone would take about 60 ms to charge CX from VSS
XPX   X     rst   OUT  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1

* ---- power-down ----------------------------------------------------------
XPDC  CO    pd_b  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1
XPDT  TUNE  pd    VSS  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1

* ---- wire loads (estimates) ----------------------------------------------
CWTOP  TOP   VSS  1f
CWX    X     VSS  5f
CWGX   GX    VSS  5f
CWCO   CO    VSS  2f
CWTU   TUNE  VSS  5f
CWTL   TL    VSS  1f
.ends rstune

* ---- ten replica devices -------------------------------------------------
* each device its own instance, drawn as fbnet's element devices
.subckt rstune_rep10 X GX VSS
XU0  VSS  GX  X  X  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.122  as=0.061  pd=1.42  ps=0.71  nf=1
XU1  VSS  GX  X  X  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.122  as=0.061  pd=1.42  ps=0.71  nf=1
XU2  VSS  GX  X  X  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.122  as=0.061  pd=1.42  ps=0.71  nf=1
XU3  VSS  GX  X  X  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.122  as=0.061  pd=1.42  ps=0.71  nf=1
XU4  VSS  GX  X  X  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.122  as=0.061  pd=1.42  ps=0.71  nf=1
XU5  VSS  GX  X  X  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.122  as=0.061  pd=1.42  ps=0.71  nf=1
XU6  VSS  GX  X  X  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.122  as=0.061  pd=1.42  ps=0.71  nf=1
XU7  VSS  GX  X  X  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.122  as=0.061  pd=1.42  ps=0.71  nf=1
XU8  VSS  GX  X  X  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.122  as=0.061  pd=1.42  ps=0.71  nf=1
XU9  VSS  GX  X  X  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.122  as=0.061  pd=1.42  ps=0.71  nf=1
.ends rstune_rep10
