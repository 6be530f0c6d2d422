* ==========================================================================
* ovl.sp: hard and soft window detector on OUT
* ==========================================================================
* Each edge is a weak-inversion pair whose trip point is about n kT/q ln(K), K the product of the
* pair's and the load mirror's size ratios: no resistor, and no current into VMID, only gates.

* ---- one comparator: load mirror, second stage, flag ---------------------
* DB is the mirror's diode, on the pair's B side; OA its output, on the A side. F goes high once
* the mirror's copy of I_B beats I_A.
.subckt ovl_cmp VDD VSS VBO pd_t pd_b DB OA F FB
* diode stack, 4 lvt units W=0.42 L=8 in series: VSG above 4 kT/q at ff, 70 C
XLD1   DB    DB    LD1   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLD2   LD1   DB    LD2   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLD3   LD2   DB    LD3   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLD4   LD3   DB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
* output stack, 8+32 units: mirror ratio 4/40 while F is low, 4/32 while high
XLO1   LO1   DB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO2   LO2   DB    LO1   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO3   LO3   DB    LO2   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO4   LO4   DB    LO3   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO5   LO5   DB    LO4   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO6   LO6   DB    LO5   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO7   LO7   DB    LO6   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO8   LO8   DB    LO7   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO9   LO9   DB    LO8   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO10  LO10  DB    LO9   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO11  LO11  DB    LO10  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO12  LO12  DB    LO11  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO13  LO13  DB    LO12  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO14  LO14  DB    LO13  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO15  LO15  DB    LO14  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO16  LO16  DB    LO15  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO17  LO17  DB    LO16  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO18  LO18  DB    LO17  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO19  LO19  DB    LO18  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO20  LO20  DB    LO19  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO21  LO21  DB    LO20  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO22  LO22  DB    LO21  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO23  LO23  DB    LO22  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO24  LO24  DB    LO23  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO25  LO25  DB    LO24  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO26  LO26  DB    LO25  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO27  LO27  DB    LO26  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO28  LO28  DB    LO27  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO29  LO29  DB    LO28  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO30  LO30  DB    LO29  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO31  LO31  DB    LO30  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO32  LO32  DB    LO31  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO33  LO33  DB    LO32  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO34  LO34  DB    LO33  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO35  LO35  DB    LO34  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO36  LO36  DB    LO35  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO37  LO37  DB    LO36  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO38  LO38  DB    LO37  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO39  LO39  DB    LO38  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XLO40  OA    DB    LO39  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
* hysteresis: shorts the top units while F is high
XSX    LO8   FB    VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42

* ---- second stage --------------------------------------------------------
* a stack like the diode's against a sixth of a unit: O2 falls once OA rises past the diode
XS2P1  O2    OA    S2P1  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XS2P2  S2P1  OA    S2P2  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XS2P3  S2P2  OA    S2P3  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XS2P4  S2P3  OA    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XS2N   O2    VBO   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=8    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42

* ---- power-down: OA to VSS, O2 to VDD ------------------------------------
XPDA   OA    pd_t  VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XPU2   O2    pd_b  VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42  $ the 1.8 V gate holds it off in run

* ---- flag: two inverters -------------------------------------------------
* L=0.5 keeps the ff leakage at 0.75 V to pA; speed does not matter here
XI1P   F     O2    VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XI1N   F     O2    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XI2P   FB    F     VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XI2N   FB    F     VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42

* ---- wire loads (estimates) ----------------------------------------------
CWDB  DB   VSS  2f
CWOA  OA   VSS  2f
CWO2  O2   VSS  2f
.ends ovl_cmp

* ==========================================================================
.subckt ovl VDD VSS OUT VMID VBO pd_t pd_b OH OS

* ---- hard, high side: A on VMID, B on OUT -------------------------------
* A: 4 x W=0.42 L=1.0 in parallel; B: 1 x W=0.42 L=1.0 in series
XHPA1  OHP   VMID  THP   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHPA2  OHP   VMID  THP   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHPA3  OHP   VMID  THP   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHPA4  OHP   VMID  THP   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHPB1  DHP   OUT   THP   VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
* tail: W=1 L=8 on the unit's gate, 0.6 nA
XTHPT  THP   VBO   VSS   VSS  sky130_fd_pr__nfet_01v8      w=1     l=8    nf=1  ad=0.29    pd=2.58   as=0.29    ps=2.58
XHPC   VDD  VSS  VBO  pd_t  pd_b  DHP  OHP  FHP  FHPB  ovl_cmp

* ---- hard, low side: A on OUT, B on VMID --------------------------------
XHNA1  OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA2  OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA3  OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA4  OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA5  OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA6  OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA7  OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA8  OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA9  OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA10 OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA11 OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA12 OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA13 OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA14 OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA15 OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA16 OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA17 OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA18 OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA19 OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA20 OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA21 OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA22 OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA23 OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA24 OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA25 OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA26 OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA27 OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA28 OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA29 OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA30 OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA31 OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNA32 OHN   OUT   THN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNB1  DHN   VMID  THN   VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNB2  DHN   VMID  THN   VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNB3  DHN   VMID  THN   VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XHNB4  DHN   VMID  THN   VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XTHNT  THN   VBO   VSS   VSS  sky130_fd_pr__nfet_01v8      w=1     l=8    nf=1  ad=0.29    pd=2.58   as=0.29    ps=2.58
XHNC   VDD  VSS  VBO  pd_t  pd_b  DHN  OHN  FHN  FHNB  ovl_cmp

* ---- soft, high side: A on VMID, B on OUT -------------------------------
XSPA1  OSP   VMID  TSP   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XSPB1  DSP   OUT   TSP   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XTSPT  TSP   VBO   VSS   VSS  sky130_fd_pr__nfet_01v8      w=1     l=8    nf=1  ad=0.29    pd=2.58   as=0.29    ps=2.58
XSPC   VDD  VSS  VBO  pd_t  pd_b  DSP  OSP  FSP  FSPB  ovl_cmp

* ---- soft, low side: A on OUT, B on VMID --------------------------------
XSNA1  OSN   OUT   TSN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XSNB1  DSN   VMID  TSN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=1    nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XTSNT  TSN   VBO   VSS   VSS  sky130_fd_pr__nfet_01v8      w=1     l=8    nf=1  ad=0.29    pd=2.58   as=0.29    ps=2.58
XSNC   VDD  VSS  VBO  pd_t  pd_b  DSN  OSN  FSN  FSNB  ovl_cmp

* ---- flags: OH = FHP or FHN, OS = FSP or FSN -----------------------------
XOHP1  OH    FHPB  VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XOHP2  OH    FHNB  VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XOHN1  OH    FHPB  OHX   VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XOHN2  OHX   FHNB  VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XOSP1  OS    FSPB  VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XOSP2  OS    FSNB  VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XOSN1  OS    FSPB  OSX   VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42
XOSN2  OSX   FSNB  VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  nf=1  ad=0.1218  pd=1.42   as=0.1218  ps=1.42

* ---- wire loads (estimates) ----------------------------------------------
CWVBO  VBO  VSS  5f
CWOH   OH   VSS  2f
CWOS   OS   VSS  2f
.ends ovl
