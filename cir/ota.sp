* ==========================================================================
* ota.sp: two-stage bulk-driven self-cascode OTA
* ==========================================================================
* Every device that must match is a repeated instance, never m=. Junctions are those of the
* planned drawing: 0.29 um contacted diffusion, and nf=2 devices carry the drain on the inner
* stripe (ad = wf x 0.29, pd = 2 (wf + 0.29)) with both sources outside.

.subckt ota VDD VSS INP INN VB AZ VMID IBA VBP2 OUT RST

* ---- input pair: 4 self-cascode units a side -----------------------------
* main W=5 L=4: weak inversion at 5 nA, 20 um2 a unit for flicker noise
* cascode W=20 L=1: W/L 16x the main's puts the inner node 85 mV below VDD
* INN inverts: INN up, less current into X, Y up, OUT down
XM1A1  SA1  VB  VDD  INN  sky130_fd_pr__pfet_01v8_lvt  w=5   l=4  nf=2  ad=0.73  pd=5.58   as=1.45  ps=11.16
XM2A1  X    VB  SA1  INN  sky130_fd_pr__pfet_01v8_lvt  w=20  l=1  nf=2  ad=2.9   pd=20.58  as=5.8   ps=41.16
XM1A2  SA2  VB  VDD  INN  sky130_fd_pr__pfet_01v8_lvt  w=5   l=4  nf=2  ad=0.73  pd=5.58   as=1.45  ps=11.16
XM2A2  X    VB  SA2  INN  sky130_fd_pr__pfet_01v8_lvt  w=20  l=1  nf=2  ad=2.9   pd=20.58  as=5.8   ps=41.16
XM1A3  SA3  VB  VDD  INN  sky130_fd_pr__pfet_01v8_lvt  w=5   l=4  nf=2  ad=0.73  pd=5.58   as=1.45  ps=11.16
XM2A3  X    VB  SA3  INN  sky130_fd_pr__pfet_01v8_lvt  w=20  l=1  nf=2  ad=2.9   pd=20.58  as=5.8   ps=41.16
XM1A4  SA4  VB  VDD  INN  sky130_fd_pr__pfet_01v8_lvt  w=5   l=4  nf=2  ad=0.73  pd=5.58   as=1.45  ps=11.16
XM2A4  X    VB  SA4  INN  sky130_fd_pr__pfet_01v8_lvt  w=20  l=1  nf=2  ad=2.9   pd=20.58  as=5.8   ps=41.16
XM1B1  SB1  VB  VDD  INP  sky130_fd_pr__pfet_01v8_lvt  w=5   l=4  nf=2  ad=0.73  pd=5.58   as=1.45  ps=11.16
XM2B1  Y    VB  SB1  INP  sky130_fd_pr__pfet_01v8_lvt  w=20  l=1  nf=2  ad=2.9   pd=20.58  as=5.8   ps=41.16
XM1B2  SB2  VB  VDD  INP  sky130_fd_pr__pfet_01v8_lvt  w=5   l=4  nf=2  ad=0.73  pd=5.58   as=1.45  ps=11.16
XM2B2  Y    VB  SB2  INP  sky130_fd_pr__pfet_01v8_lvt  w=20  l=1  nf=2  ad=2.9   pd=20.58  as=5.8   ps=41.16
XM1B3  SB3  VB  VDD  INP  sky130_fd_pr__pfet_01v8_lvt  w=5   l=4  nf=2  ad=0.73  pd=5.58   as=1.45  ps=11.16
XM2B3  Y    VB  SB3  INP  sky130_fd_pr__pfet_01v8_lvt  w=20  l=1  nf=2  ad=2.9   pd=20.58  as=5.8   ps=41.16
XM1B4  SB4  VB  VDD  INP  sky130_fd_pr__pfet_01v8_lvt  w=5   l=4  nf=2  ad=0.73  pd=5.58   as=1.45  ps=11.16
XM2B4  Y    VB  SB4  INP  sky130_fd_pr__pfet_01v8_lvt  w=20  l=1  nf=2  ad=2.9   pd=20.58  as=5.8   ps=41.16

* ---- stage 1 mirror load -------------------------------------------------
* main W=6 L=8: its flicker noise reaches the input times gm/gmb1 (about 3.7), so it gets the area
XM4A1  NX  X  VSS  VSS  sky130_fd_pr__nfet_01v8      w=6   l=8  nf=1  ad=1.74  pd=12.58  as=1.74  ps=12.58
XM4A2  NX  X  VSS  VSS  sky130_fd_pr__nfet_01v8      w=6   l=8  nf=1  ad=1.74  pd=12.58  as=1.74  ps=12.58
XM4A3  NX  X  VSS  VSS  sky130_fd_pr__nfet_01v8      w=6   l=8  nf=1  ad=1.74  pd=12.58  as=1.74  ps=12.58
XM4A4  NX  X  VSS  VSS  sky130_fd_pr__nfet_01v8      w=6   l=8  nf=1  ad=1.74  pd=12.58  as=1.74  ps=12.58
XM4B1  NY  X  VSS  VSS  sky130_fd_pr__nfet_01v8      w=6   l=8  nf=1  ad=1.74  pd=12.58  as=1.74  ps=12.58
XM4B2  NY  X  VSS  VSS  sky130_fd_pr__nfet_01v8      w=6   l=8  nf=1  ad=1.74  pd=12.58  as=1.74  ps=12.58
XM4B3  NY  X  VSS  VSS  sky130_fd_pr__nfet_01v8      w=6   l=8  nf=1  ad=1.74  pd=12.58  as=1.74  ps=12.58
XM4B4  NY  X  VSS  VSS  sky130_fd_pr__nfet_01v8      w=6   l=8  nf=1  ad=1.74  pd=12.58  as=1.74  ps=12.58
* cascode lvt W=12 L=1: W/L 8x the main's holds NX near 0.1 V
XM3A1  X   X  NX   VSS  sky130_fd_pr__nfet_01v8_lvt  w=12  l=1  nf=2  ad=1.74  pd=12.58  as=3.48  ps=25.16
XM3A2  X   X  NX   VSS  sky130_fd_pr__nfet_01v8_lvt  w=12  l=1  nf=2  ad=1.74  pd=12.58  as=3.48  ps=25.16
XM3B1  Y   X  NY   VSS  sky130_fd_pr__nfet_01v8_lvt  w=12  l=1  nf=2  ad=1.74  pd=12.58  as=3.48  ps=25.16
XM3B2  Y   X  NY   VSS  sky130_fd_pr__nfet_01v8_lvt  w=12  l=1  nf=2  ad=1.74  pd=12.58  as=3.48  ps=25.16

* ---- auxiliary (servo) pair ----------------------------------------------
* W/L 40: deep weak inversion keeps IBA's mirror saturated at slow with the gates at VMID
* L=1 keeps VMID's load at 40 um2 of gate; gm_aux about gmb1/2, +/-40 mV of offset range
XMA1  X  AZ    IBA  VSS  sky130_fd_pr__nfet_01v8_lvt  w=40  l=1  nf=8  ad=5.8  pd=42.32  as=7.25  ps=52.9
XMA2  Y  VMID  IBA  VSS  sky130_fd_pr__nfet_01v8_lvt  w=40  l=1  nf=8  ad=5.8  pd=42.32  as=7.25  ps=52.9

* ---- stage 2 -------------------------------------------------------------
* current density of the stage-1 load, so Y = X at balance
XM6C   OUT  Y     N2   VSS  sky130_fd_pr__nfet_01v8_lvt  w=24  l=1  nf=2  ad=3.48  pd=24.58  as=6.96  ps=49.16
XM6M   N2   Y     VSS  VSS  sky130_fd_pr__nfet_01v8      w=12  l=4  nf=2  ad=1.74  pd=12.58  as=3.48  ps=25.16
* load: 4 units of the bias block's VBP2 replica
* The load is lvt over lvt because a pfet_01v8 main device needs about 0.8 V of Vsg for
* nanoamps, more than the 0.65 V supply.
XM5M1  P2   VBP2  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2   l=4  nf=1  ad=0.58  pd=4.58   as=0.58  ps=4.58
XM5M2  P2   VBP2  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2   l=4  nf=1  ad=0.58  pd=4.58   as=0.58  ps=4.58
XM5M3  P2   VBP2  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2   l=4  nf=1  ad=0.58  pd=4.58   as=0.58  ps=4.58
XM5M4  P2   VBP2  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2   l=4  nf=1  ad=0.58  pd=4.58   as=0.58  ps=4.58
XM5C1  OUT  VBP2  P2   VDD  sky130_fd_pr__pfet_01v8_lvt  w=6   l=1  nf=1  ad=1.74  pd=12.58  as=1.74  ps=12.58
XM5C2  OUT  VBP2  P2   VDD  sky130_fd_pr__pfet_01v8_lvt  w=6   l=1  nf=1  ad=1.74  pd=12.58  as=1.74  ps=12.58
XM5C3  OUT  VBP2  P2   VDD  sky130_fd_pr__pfet_01v8_lvt  w=6   l=1  nf=1  ad=1.74  pd=12.58  as=1.74  ps=12.58
XM5C4  OUT  VBP2  P2   VDD  sky130_fd_pr__pfet_01v8_lvt  w=6   l=1  nf=1  ad=1.74  pd=12.58  as=1.74  ps=12.58

* ---- compensation --------------------------------------------------------
* Cc 0.35 pF sets the upper corner
XCC   OUT  Y    sky130_fd_pr__cap_mim_m3_1  w=13  l=13
* Cc2 5 pF is added in reset only, for the auto-zero loop with Cs on OUT. A capacitor moves no
* DC level, so releasing reset leaves OUT where the auto-zero loop put it.
XSWC  Y    RST  YC                          VSS   sky130_fd_pr__nfet_01v8  w=1  l=0.15  nf=1  ad=0.29  pd=2.58  as=0.29  ps=2.58
XCC2  OUT  YC   sky130_fd_pr__cap_mim_m3_1  w=50  l=50

.ends ota
