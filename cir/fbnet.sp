* ==========================================================================
* fbnet.sp: input, feedback and servo network
* ==========================================================================
* Every MIM unit is its own instance, so each draws its own mismatch. Top plates sit on the
* high-impedance side (INP, INN, AZ), bottom plates on the driven side.
* Junctions: every diffusion is 0.29 um long, and perimeters include the gate edge.

.subckt fbnet VDD VSS LEADP LEADN INP INN OUT AZ rst rst_b

* ---- Cin: 40 rows of 10 units a side, 20 pF ------------------------------
XCINN01  INN  LEADN  fbnet_mimrow10
XCINN02  INN  LEADN  fbnet_mimrow10
XCINN03  INN  LEADN  fbnet_mimrow10
XCINN04  INN  LEADN  fbnet_mimrow10
XCINN05  INN  LEADN  fbnet_mimrow10
XCINN06  INN  LEADN  fbnet_mimrow10
XCINN07  INN  LEADN  fbnet_mimrow10
XCINN08  INN  LEADN  fbnet_mimrow10
XCINN09  INN  LEADN  fbnet_mimrow10
XCINN10  INN  LEADN  fbnet_mimrow10
XCINN11  INN  LEADN  fbnet_mimrow10
XCINN12  INN  LEADN  fbnet_mimrow10
XCINN13  INN  LEADN  fbnet_mimrow10
XCINN14  INN  LEADN  fbnet_mimrow10
XCINN15  INN  LEADN  fbnet_mimrow10
XCINN16  INN  LEADN  fbnet_mimrow10
XCINN17  INN  LEADN  fbnet_mimrow10
XCINN18  INN  LEADN  fbnet_mimrow10
XCINN19  INN  LEADN  fbnet_mimrow10
XCINN20  INN  LEADN  fbnet_mimrow10
XCINN21  INN  LEADN  fbnet_mimrow10
XCINN22  INN  LEADN  fbnet_mimrow10
XCINN23  INN  LEADN  fbnet_mimrow10
XCINN24  INN  LEADN  fbnet_mimrow10
XCINN25  INN  LEADN  fbnet_mimrow10
XCINN26  INN  LEADN  fbnet_mimrow10
XCINN27  INN  LEADN  fbnet_mimrow10
XCINN28  INN  LEADN  fbnet_mimrow10
XCINN29  INN  LEADN  fbnet_mimrow10
XCINN30  INN  LEADN  fbnet_mimrow10
XCINN31  INN  LEADN  fbnet_mimrow10
XCINN32  INN  LEADN  fbnet_mimrow10
XCINN33  INN  LEADN  fbnet_mimrow10
XCINN34  INN  LEADN  fbnet_mimrow10
XCINN35  INN  LEADN  fbnet_mimrow10
XCINN36  INN  LEADN  fbnet_mimrow10
XCINN37  INN  LEADN  fbnet_mimrow10
XCINN38  INN  LEADN  fbnet_mimrow10
XCINN39  INN  LEADN  fbnet_mimrow10
XCINN40  INN  LEADN  fbnet_mimrow10
XCINP01  INP  LEADP  fbnet_mimrow10
XCINP02  INP  LEADP  fbnet_mimrow10
XCINP03  INP  LEADP  fbnet_mimrow10
XCINP04  INP  LEADP  fbnet_mimrow10
XCINP05  INP  LEADP  fbnet_mimrow10
XCINP06  INP  LEADP  fbnet_mimrow10
XCINP07  INP  LEADP  fbnet_mimrow10
XCINP08  INP  LEADP  fbnet_mimrow10
XCINP09  INP  LEADP  fbnet_mimrow10
XCINP10  INP  LEADP  fbnet_mimrow10
XCINP11  INP  LEADP  fbnet_mimrow10
XCINP12  INP  LEADP  fbnet_mimrow10
XCINP13  INP  LEADP  fbnet_mimrow10
XCINP14  INP  LEADP  fbnet_mimrow10
XCINP15  INP  LEADP  fbnet_mimrow10
XCINP16  INP  LEADP  fbnet_mimrow10
XCINP17  INP  LEADP  fbnet_mimrow10
XCINP18  INP  LEADP  fbnet_mimrow10
XCINP19  INP  LEADP  fbnet_mimrow10
XCINP20  INP  LEADP  fbnet_mimrow10
XCINP21  INP  LEADP  fbnet_mimrow10
XCINP22  INP  LEADP  fbnet_mimrow10
XCINP23  INP  LEADP  fbnet_mimrow10
XCINP24  INP  LEADP  fbnet_mimrow10
XCINP25  INP  LEADP  fbnet_mimrow10
XCINP26  INP  LEADP  fbnet_mimrow10
XCINP27  INP  LEADP  fbnet_mimrow10
XCINP28  INP  LEADP  fbnet_mimrow10
XCINP29  INP  LEADP  fbnet_mimrow10
XCINP30  INP  LEADP  fbnet_mimrow10
XCINP31  INP  LEADP  fbnet_mimrow10
XCINP32  INP  LEADP  fbnet_mimrow10
XCINP33  INP  LEADP  fbnet_mimrow10
XCINP34  INP  LEADP  fbnet_mimrow10
XCINP35  INP  LEADP  fbnet_mimrow10
XCINP36  INP  LEADP  fbnet_mimrow10
XCINP37  INP  LEADP  fbnet_mimrow10
XCINP38  INP  LEADP  fbnet_mimrow10
XCINP39  INP  LEADP  fbnet_mimrow10
XCINP40  INP  LEADP  fbnet_mimrow10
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

* ---- Rs: 2 elements, each a pfet pair in its own well --------------------
* The well rides on the element's middle node, so Rs has no body effect and does not rectify.
* Two elements, not four: each floating well leaks to substrate, that current comes down the
* ladder from OUT, and OUT - AZ grows as the square of the element count at a given Rs.
XRS1A  OUT  m1  m1  m1  sky130_fd_pr__pfet_01v8  w=1.7  l=1  ad=0.493  as=0.247  pd=4.0  ps=2.0  nf=1  ; W=1.7: with Cs 18 pF, lower corner 0.6 Hz at fast
XRS1B  n1   m1  m1  m1  sky130_fd_pr__pfet_01v8  w=1.7  l=1  ad=0.493  as=0.247  pd=4.0  ps=2.0  nf=1
XRS2A  n1   m2  m2  m2  sky130_fd_pr__pfet_01v8  w=1.7  l=1  ad=0.493  as=0.247  pd=4.0  ps=2.0  nf=1
XRS2B  AZ   m2  m2  m2  sky130_fd_pr__pfet_01v8  w=1.7  l=1  ad=0.493  as=0.247  pd=4.0  ps=2.0  nf=1

* ---- Cs: 18 rows to VDD, 18 rows to VSS, 18 pF ---------------------------
* half to each rail, so AZ follows VDD/2 as VMID does; 18 pF with the two-element Rs puts
* the lower corner near 0.6 Hz at fast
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

* ---- S4, its dummy S4D and the leakage balance BAL -----------------------
* BAL's p+ junctions push up the current that the n+ of S4 and S4D pull down from AZ
XS4   OUT  rst    AZ  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.37  ad=0.122  as=0.122  pd=1.42  ps=1.0   nf=1  ; L=0.37: half its channel plus one overlap equal S4D's charge
XS4D  AZ   rst_b  AZ  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.001  as=0.122  pd=0.43  ps=1.42  nf=1  ; near diffusion counted in S4
XBAL  AZ   VDD    AZ  VDD  sky130_fd_pr__pfet_01v8  w=0.56  l=0.15  ad=0.162  as=0.162  pd=1.70  ps=1.70  nf=1  ; perimeter: S4 and S4D's n+ leakage plus the Rs wells' share

* ---- Rs ladder precharge in reset ----------------------------------------
* Gates go to rst_b, 1.8 V in run, because at VDD the switches leaked enough at 70 C to drag
* the high-pass corner to 10 Hz at fast.
XPA1  OUT  rst_b  m1   m1  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1
XPB1  n1   rst_b  m1   m1  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1
XPA2  n1   rst_b  m2   m2  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1
XPB2  AZ   rst_b  m2   m2  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1
* dummies: release charge of each switch taken back
XDA1  OUT  rst    OUT  m1  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1
XDB1  n1   rst    n1   m1  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1
XDA2  n1   rst    n1   m2  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1
XDB2  AZ   rst    AZ   m2  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42  ps=1.42  nf=1

* ---- wire loads and Rs well capacitance (estimates) ----------------------
Cwm1  m1  VSS  2f
Cwm2  m2  VSS  2f
Cwn1  n1  VSS  1f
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
