* ==========================================================================
* fbnet.sp: input, feedback and servo network
* ==========================================================================
* Every MIM unit is its own instance, so each draws its own mismatch. Top plates sit on the
* high-impedance side (INP, INN, AZ), bottom plates on the driven side.
* Junctions: every diffusion is 0.29 um long, and perimeters include the gate edge.

.subckt fbnet VDD VSS LEADP LEADN INP INN OUT AZ rst rst_b TUNE VBO M1 M2 N1 W1 W2

* ---- Cin: 40 rows of 10 units a side, 20 pF ------------------------------
XCINN  INN  LEADN  fbnet_cin
XCINP  INP  LEADP  fbnet_cin
* ---- Cf: 4 units a side, 200 fF ------------------------------------------
* the same unit as Cin, so Cin/Cf is 100 at every corner
XCFN1  INN  OUT  sky130_fd_pr__cap_mim_m3_1  w=4.85  l=4.85
XCFN2  INN  OUT  sky130_fd_pr__cap_mim_m3_1  w=4.85  l=4.85
XCFN3  INN  OUT  sky130_fd_pr__cap_mim_m3_1  w=4.85  l=4.85
XCFN4  INN  OUT  sky130_fd_pr__cap_mim_m3_1  w=4.85  l=4.85
XCFP1  INP  VSS  sky130_fd_pr__cap_mim_m3_1  w=4.85  l=4.85
XCFP2  INP  VSS  sky130_fd_pr__cap_mim_m3_1  w=4.85  l=4.85
XCFP3  INP  VSS  sky130_fd_pr__cap_mim_m3_1  w=4.85  l=4.85
XCFP4  INP  VSS  sky130_fd_pr__cap_mim_m3_1  w=4.85  l=4.85

* ---- reset switches S1, S2 and well resistors Rw -------------------------
XS1   INN  rst_b  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.061  as=0.122  pd=0.71  ps=1.42  nf=1  ; lvt at min L: on at Vgs = -0.65 V
XRWN  INN  VDD    VDD  VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=4     ad=0.061  as=0.122  pd=0.71  ps=1.42  nf=1  ; L=4: over 1e13 ohm at fast
XS2   INP  rst_b  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.061  as=0.122  pd=0.71  ps=1.42  nf=1
XRWP  INP  VDD    VDD  VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=4     ad=0.061  as=0.122  pd=0.71  ps=1.42  nf=1

* ---- Rs: 2 elements, gates on followers, wells on buffers ----------------
* Each element's gate follows its middle node down by the follower's Vgs, which rstune's
* replica loop sets through TUNE, so an element conducts alike in both directions.
* L=0.5: at L=1 the slow corner needs 0.36 V of Vsg, more than the middle node's 0.33 V
XRS1A  OUT  G1  M1  W1  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.122  as=0.061  pd=1.42  ps=0.71  nf=1  ; minimum diffusion: junction conduction at fast about half the target
XRS1B  N1   G1  M1  W1  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.122  as=0.061  pd=1.42  ps=0.71  nf=1
XRS2A  N1   G2  M2  W2  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.122  as=0.061  pd=1.42  ps=0.71  nf=1
XRS2B  AZ   G2  M2  W2  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  ad=0.122  as=0.061  pd=1.42  ps=0.71  nf=1

* ---- gate followers, the replica's copy ----------------------------------
XF1   VDD  M1    G1   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1  ; lvt: tens of mV of Vgs at fast
XK1   G1   TUNE  VSS  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=4    ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1
XF2   VDD  M2    G2   VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1
XK2   G2   TUNE  VSS  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=4    ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1
* reset: gates to VSS, so the elements conduct hard and the ladder follows OUT
XRG1  G1   rst   VSS  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1
XRG2  G2   rst   VSS  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1

* ---- well buffers --------------------------------------------------------
* each well driven to its middle node, supplying the well's substrate leakage
XB1  VDD  VSS  VBO  M1  W1  fbnet_buf
XB2  VDD  VSS  VBO  M2  W2  fbnet_buf

* ---- Cs: 18 rows to VDD, 18 rows to VSS, 18 pF ---------------------------
* half to each rail, so AZ follows VDD/2 as VMID does; with rstune's Rs, 18 pF puts the lower
* corner at 0.54 Hz at typ
XCSD01  AZ  VDD  fbnet_mimrow10
XCSD02  AZ  VDD  fbnet_mimrow10
XCSD03  AZ  VDD  fbnet_mimrow10
XCSD04  AZ  VDD  fbnet_mimrow10
XCSD05  AZ  VDD  fbnet_mimrow10
XCSD06  AZ  VDD  fbnet_mimrow10
XCSD07  AZ  VDD  fbnet_mimrow10
XCSD08  AZ  VDD  fbnet_mimrow10
XCSD09  AZ  VDD  fbnet_mimrow10
XCSD10  AZ  VDD  fbnet_mimrow10
XCSD11  AZ  VDD  fbnet_mimrow10
XCSD12  AZ  VDD  fbnet_mimrow10
XCSD13  AZ  VDD  fbnet_mimrow10
XCSD14  AZ  VDD  fbnet_mimrow10
XCSD15  AZ  VDD  fbnet_mimrow10
XCSD16  AZ  VDD  fbnet_mimrow10
XCSD17  AZ  VDD  fbnet_mimrow10
XCSD18  AZ  VDD  fbnet_mimrow10
XCSS01  AZ  VSS  fbnet_mimrow10
XCSS02  AZ  VSS  fbnet_mimrow10
XCSS03  AZ  VSS  fbnet_mimrow10
XCSS04  AZ  VSS  fbnet_mimrow10
XCSS05  AZ  VSS  fbnet_mimrow10
XCSS06  AZ  VSS  fbnet_mimrow10
XCSS07  AZ  VSS  fbnet_mimrow10
XCSS08  AZ  VSS  fbnet_mimrow10
XCSS09  AZ  VSS  fbnet_mimrow10
XCSS10  AZ  VSS  fbnet_mimrow10
XCSS11  AZ  VSS  fbnet_mimrow10
XCSS12  AZ  VSS  fbnet_mimrow10
XCSS13  AZ  VSS  fbnet_mimrow10
XCSS14  AZ  VSS  fbnet_mimrow10
XCSS15  AZ  VSS  fbnet_mimrow10
XCSS16  AZ  VSS  fbnet_mimrow10
XCSS17  AZ  VSS  fbnet_mimrow10
XCSS18  AZ  VSS  fbnet_mimrow10

* ---- S4 and its dummy S4D -----------------------------------------------
* Both sit in an isolated p-well on OUT (deep n-well on VDD), so AZ's only diffusions face a
* p-well at OUT's level and carry no current in steady state.
XS4   OUT  rst    AZ  OUT  sky130_fd_pr__nfet_01v8  w=0.42  l=0.37  ad=0.122  as=0.122  pd=1.42  ps=1.0   nf=1  ; L=0.37: half its channel plus one overlap equal S4D's charge
XS4D  AZ   rst_b  AZ  OUT  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.001  as=0.122  pd=0.43  ps=1.42  nf=1  ; near diffusion counted in S4

* ---- wire loads and Rs well capacitance (estimates) ----------------------
Cwm1  M1  VSS  2f
Cwm2  M2  VSS  2f
Cwn1  N1  VSS  1f
Cwg1  G1  VSS  1f
Cwg2  G2  VSS  1f
.ends fbnet

* ---- row of ten 50 fF unit MIMs, top plate on a --------------------------
.subckt fbnet_mimrow10 a b
XU0  a  b  sky130_fd_pr__cap_mim_m3_1  w=4.85  l=4.85  ; (4.85 + 0.15)^2 x 2 fF/um2 = 50 fF
XU1  a  b  sky130_fd_pr__cap_mim_m3_1  w=4.85  l=4.85
XU2  a  b  sky130_fd_pr__cap_mim_m3_1  w=4.85  l=4.85
XU3  a  b  sky130_fd_pr__cap_mim_m3_1  w=4.85  l=4.85
XU4  a  b  sky130_fd_pr__cap_mim_m3_1  w=4.85  l=4.85
XU5  a  b  sky130_fd_pr__cap_mim_m3_1  w=4.85  l=4.85
XU6  a  b  sky130_fd_pr__cap_mim_m3_1  w=4.85  l=4.85
XU7  a  b  sky130_fd_pr__cap_mim_m3_1  w=4.85  l=4.85
XU8  a  b  sky130_fd_pr__cap_mim_m3_1  w=4.85  l=4.85
XU9  a  b  sky130_fd_pr__cap_mim_m3_1  w=4.85  l=4.85
.ends fbnet_mimrow10

* ---- Cin bank: 40 rows of ten units, 20 pF -------------------------------
.subckt fbnet_cin a b
XR0  a  b  fbnet_cin10
XR1  a  b  fbnet_cin10
XR2  a  b  fbnet_cin10
XR3  a  b  fbnet_cin10
.ends fbnet_cin

* ---- ten rows of ten units, 5 pF -----------------------------------------
.subckt fbnet_cin10 a b
XR0  a  b  fbnet_mimrow10
XR1  a  b  fbnet_mimrow10
XR2  a  b  fbnet_mimrow10
XR3  a  b  fbnet_mimrow10
XR4  a  b  fbnet_mimrow10
XR5  a  b  fbnet_mimrow10
XR6  a  b  fbnet_mimrow10
XR7  a  b  fbnet_mimrow10
XR8  a  b  fbnet_mimrow10
XR9  a  b  fbnet_mimrow10
.ends fbnet_cin10

* ---- unity buffer of a well ----------------------------------------------
* five-transistor OTA on the nA mirror. Long devices for gain: at L = 2 and 4 the diode side's
* Vds, far from the output's, left 20 mV of offset at fast (7 mV now, 1.2 mV at typ).
.subckt fbnet_buf VDD VSS VBO IN OUT
XT   TL  VBO  VSS  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=8  ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1  ; about 0.25 nA
XI1  DA  IN   TL   VSS  sky130_fd_pr__nfet_01v8_lvt  w=1     l=4  ad=0.29   as=0.29   pd=2.58  ps=2.58  nf=1
XI2  OUT OUT  TL   VSS  sky130_fd_pr__nfet_01v8_lvt  w=1     l=4  ad=0.29   as=0.29   pd=2.58  ps=2.58  nf=1
XL1  DA  DA   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8  ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1
XL2  OUT DA   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8  ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1
CWT  TL  VSS  1f
.ends fbnet_buf
