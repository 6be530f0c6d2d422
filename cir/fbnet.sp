* fbnet: input, feedback and DC-servo network of the drawbulk-biopotential channel (SKY130, sky130A)
*
* Ports
*   VDD, VSS     analog supply (0.65-0.75 V) and ground/substrate
*   LEADP, LEADN electrode inputs (bottom plates of Cin)
*   INP, INN     summing nodes = n-wells of the OTA's bulk-driven input pair
*   OUT          channel output (VMID + 100 x (LEADP - LEADN) in band)
*   AZ           servo node (Cs), read by the OTA's auxiliary pair
*   rst, rst_b   0/1.8 V reset pair from swdrv: rst = 1.8 V, rst_b = 0 in reset and power-down
*
* Network
*   Cin = 400 unit MIMs per side (20.0 pF), Cf = 4 units per side (200 fF: INN-OUT, INP-VSS).
*   Cin is 20 pF rather than 10 so that the wells' junction shot noise at 70 C, a current noise
*   referred to the input through 1/(2 pi f Cin), stays under 48 uVrms with the rest.
*   The unit is 4.85 x 4.85 um: the kit's MIM model is ca (w + dw)(l + dw) with dw = 0.15 um, so
*   one unit is 2 fF/um2 x 5.0 x 5.0 um = 50.0 fF and Cin/Cf = 400/4 = 100 exactly, whatever ca
*   and dw do at the corners. Every unit is its own instance (own mismatch draw); no m=.
*   Top plate (c0) on the high-impedance side (INP, INN, AZ), bottom plate (c1, metal 3) on
*   the driven side (LEADP/LEADN, OUT, VSS).
*   Rw: pfet_01v8 W/L 0.42/4, gate = source = well = VDD, drain on the summing node: a channel of
*   >= 1e13 ohm near zero volts (Vgs = 0). Its drain stripe is shared with S1, so each summing node
*   carries one 0.42 x 0.29 p+ stripe in a VDD well, reverse-biased by VDD - V(INx) (tens of mV).
*   S1, S2: pfet_01v8_lvt 0.42/0.35, gate rst_b: Vgs = -VDD in reset, +1.1 V off in run.
*   Servo: Rs = 4 symmetric elements in series, OUT - n1 - n2 - n3 - AZ. Each element is two
*   pfet_01v8 (W/L 3.4/1) in one n-well of its own: outer drains on the ladder nodes, the shared
*   middle stripe, both gates and the well on the element's middle node mk. With the well riding
*   on mk, the element's conductance does not depend on where OUT sits (no body effect), and the
*   two halves mirror each other, so it does not rectify. Its conductance near zero volts is that
*   of two p+/n-well junctions in series (the Vgs = 0 channels add a few per cent): per element
*   I = Is tanh(V / (2 njs kT/q)): 150 mV across four elements (37 mV each) compresses it a
*   little rather than raising it, so large signals move f_hp down, not up.
*   Cs = 200 units (10.0 pF, top plate on AZ): 100 units to VDD and 100 to VSS, so AZ follows
*   VDD/2 as VMID does and a supply step cancels at the aux pair. 10 pF rather than 5 halves the
*   move at OUT of every femtocoulomb that AZ gives to or takes from the Rs ladder and its leakage.
*   Ladder precharge: in reset and power-down each element's two precharge pfets (lvt 0.42/0.35,
*   in the element's own well) tie its outer nodes to its middle node, so the whole ladder sits at
*   OUT when reset ends. Their gate is rst_b. Each switch has a dummy of equal size with source
*   and drain on the switch's outer node and its gate on rst, so the release edge moves no net
*   charge into the ladder.
*   S4: nfet_01v8 0.42/0.37, gate rst (strongly on, 1.45 V overdrive at OUT = VDD/2). Its charge
*   on Cs is taken back by S4D, nfet_01v8 0.42/0.15 with source and drain on AZ and gate on rst_b:
*   S4D's two overlaps and whole channel equal S4's one overlap and half channel at L = 0.37.
*   S4D's near diffusion is S4's AZ stripe, drawn shared (least n+ on AZ).
*   BAL: pfet_01v8 in a VDD well with both diffusions on AZ and gate at VDD (channel off, no GIDL):
*   its p+ junctions, reverse-biased by VDD - V(AZ), push up the current that S4's and S4D's n+
*   junctions (reverse-biased by V(AZ)) pull down. AZ sees nothing else with a DC bias across it:
*   Rs's end diffusion sits in element 4's well at AZ's own potential.
*
* Operating point (run state; OUT held at VDD/2, AZ free on Cs)
*   INN, INP: held at VDD by S1, S2 in reset; in run Rw and the OTA's own well junctions set them
*   near VDD. Rs carries no DC current: AZ = OUT except for the AZ leakage error.
*   Rs near 0 V: 1.23e12 ohm at fast (70 C), about 1.2e14 at typ: junction-set, so it falls
*   about 100x from 27 C to 70 C. Rs x Cs at fast = 1.23e12 x 8.56 pF (cap low) = 10.5 s >= 4.2 s:
*   f_hp = 53 / (2 pi Rs Cs) = 0.8 Hz at fast, far lower at typ and slow.
*   AZ leakage at fast: S4 + S4D n+ pull 124 fA down, BAL's p+ push 129 fA up; net 4.8 fA.
*   AZ - OUT = +5.9 mV at fast, -7.4 mV at typ (n+ and p+ leakages track to within about 8 %
*   from 70 C to 27 C; BAL is sized to split the error between the two). Without BAL: -159 mV.
*   150 mV peak across Rs: conductance -5 % at fast, -18 % at typ (compression: f_hp moves down);
*   rectification under 1.2 mV. S4's charge on Cs: under 3 uV at every corner.
*
* Junction areas: every diffusion is 0.29 um long (licon plus spacing); perimeters include the
* gate edge (the kit's models use permod = 1). Units um, um2 (the kit's .option scale=1u).

.subckt fbnet VDD VSS LEADP LEADN INP INN OUT AZ rst rst_b

* ---- Cin: 40 rows of 10 units per side (20.0 pF) ----
XCINN01 INN LEADN fbnet_mimrow10  ; 400 units: Cin = 100 Cf
XCINN02 INN LEADN fbnet_mimrow10
XCINN03 INN LEADN fbnet_mimrow10
XCINN04 INN LEADN fbnet_mimrow10
XCINN05 INN LEADN fbnet_mimrow10
XCINN06 INN LEADN fbnet_mimrow10
XCINN07 INN LEADN fbnet_mimrow10
XCINN08 INN LEADN fbnet_mimrow10
XCINN09 INN LEADN fbnet_mimrow10
XCINN10 INN LEADN fbnet_mimrow10
XCINN11 INN LEADN fbnet_mimrow10
XCINN12 INN LEADN fbnet_mimrow10
XCINN13 INN LEADN fbnet_mimrow10
XCINN14 INN LEADN fbnet_mimrow10
XCINN15 INN LEADN fbnet_mimrow10
XCINN16 INN LEADN fbnet_mimrow10
XCINN17 INN LEADN fbnet_mimrow10
XCINN18 INN LEADN fbnet_mimrow10
XCINN19 INN LEADN fbnet_mimrow10
XCINN20 INN LEADN fbnet_mimrow10
XCINN21 INN LEADN fbnet_mimrow10
XCINN22 INN LEADN fbnet_mimrow10
XCINN23 INN LEADN fbnet_mimrow10
XCINN24 INN LEADN fbnet_mimrow10
XCINN25 INN LEADN fbnet_mimrow10
XCINN26 INN LEADN fbnet_mimrow10
XCINN27 INN LEADN fbnet_mimrow10
XCINN28 INN LEADN fbnet_mimrow10
XCINN29 INN LEADN fbnet_mimrow10
XCINN30 INN LEADN fbnet_mimrow10
XCINN31 INN LEADN fbnet_mimrow10
XCINN32 INN LEADN fbnet_mimrow10
XCINN33 INN LEADN fbnet_mimrow10
XCINN34 INN LEADN fbnet_mimrow10
XCINN35 INN LEADN fbnet_mimrow10
XCINN36 INN LEADN fbnet_mimrow10
XCINN37 INN LEADN fbnet_mimrow10
XCINN38 INN LEADN fbnet_mimrow10
XCINN39 INN LEADN fbnet_mimrow10
XCINN40 INN LEADN fbnet_mimrow10
XCINP01 INP LEADP fbnet_mimrow10  ; LEADP's twin
XCINP02 INP LEADP fbnet_mimrow10
XCINP03 INP LEADP fbnet_mimrow10
XCINP04 INP LEADP fbnet_mimrow10
XCINP05 INP LEADP fbnet_mimrow10
XCINP06 INP LEADP fbnet_mimrow10
XCINP07 INP LEADP fbnet_mimrow10
XCINP08 INP LEADP fbnet_mimrow10
XCINP09 INP LEADP fbnet_mimrow10
XCINP10 INP LEADP fbnet_mimrow10
XCINP11 INP LEADP fbnet_mimrow10
XCINP12 INP LEADP fbnet_mimrow10
XCINP13 INP LEADP fbnet_mimrow10
XCINP14 INP LEADP fbnet_mimrow10
XCINP15 INP LEADP fbnet_mimrow10
XCINP16 INP LEADP fbnet_mimrow10
XCINP17 INP LEADP fbnet_mimrow10
XCINP18 INP LEADP fbnet_mimrow10
XCINP19 INP LEADP fbnet_mimrow10
XCINP20 INP LEADP fbnet_mimrow10
XCINP21 INP LEADP fbnet_mimrow10
XCINP22 INP LEADP fbnet_mimrow10
XCINP23 INP LEADP fbnet_mimrow10
XCINP24 INP LEADP fbnet_mimrow10
XCINP25 INP LEADP fbnet_mimrow10
XCINP26 INP LEADP fbnet_mimrow10
XCINP27 INP LEADP fbnet_mimrow10
XCINP28 INP LEADP fbnet_mimrow10
XCINP29 INP LEADP fbnet_mimrow10
XCINP30 INP LEADP fbnet_mimrow10
XCINP31 INP LEADP fbnet_mimrow10
XCINP32 INP LEADP fbnet_mimrow10
XCINP33 INP LEADP fbnet_mimrow10
XCINP34 INP LEADP fbnet_mimrow10
XCINP35 INP LEADP fbnet_mimrow10
XCINP36 INP LEADP fbnet_mimrow10
XCINP37 INP LEADP fbnet_mimrow10
XCINP38 INP LEADP fbnet_mimrow10
XCINP39 INP LEADP fbnet_mimrow10
XCINP40 INP LEADP fbnet_mimrow10
* ---- Cf: 4 units per side (200 fF): Cin/Cf = 100 units/units ----
XCFN1 INN OUT sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  ; same unit as Cin: ratio exact
XCFN2 INN OUT sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCFN3 INN OUT sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCFN4 INN OUT sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCFP1 INP VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  ; INP's twin of Cf, to VSS
XCFP2 INP VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCFP3 INP VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCFP4 INP VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* ---- Rw and S1 (INN), Rw and S2 (INP): one diffusion VDD | S | IN | Rw | VDD each ----
XS1  INN rst_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1  ; lvt, shortest lvt L: on at Vgs = -0.65 V (slow); drain stripe shared with RWN
XRWN INN VDD   VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1  ; Vgs = 0 channel, L = 4 for >= 1e13 ohm at 70 C ff; min W keeps INN's junction small
XS2  INP rst_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1  ; matched to S1: common-mode charge on release
XRWP INP VDD   VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.061 as=0.122 pd=0.71 ps=1.42 nf=1  ; matched to RWN

* ---- Rs: 4 elements, each a pfet_01v8 pair in its own n-well (well = gates = middle node) ----
XRS1A OUT m1 m1 m1 sky130_fd_pr__pfet_01v8 w=3.4 l=1 ad=0.986 as=0.493 pd=7.38 ps=3.69 nf=1  ; W = 3.4: junction Is sets Rs = 4 x 3.1e11 at 70 C ff, Rs Cs >= 4.2 s
XRS1B n1  m1 m1 m1 sky130_fd_pr__pfet_01v8 w=3.4 l=1 ad=0.986 as=0.493 pd=7.38 ps=3.69 nf=1  ; mirror half; middle stripe shared (as, ps halves)
XRS2A n1  m2 m2 m2 sky130_fd_pr__pfet_01v8 w=3.4 l=1 ad=0.986 as=0.493 pd=7.38 ps=3.69 nf=1  ; L = 1: Vgs = 0 channel a few per cent of the junctions
XRS2B n2  m2 m2 m2 sky130_fd_pr__pfet_01v8 w=3.4 l=1 ad=0.986 as=0.493 pd=7.38 ps=3.69 nf=1
XRS3A n2  m3 m3 m3 sky130_fd_pr__pfet_01v8 w=3.4 l=1 ad=0.986 as=0.493 pd=7.38 ps=3.69 nf=1  ; four elements: 37 mV each at 150 mV peak
XRS3B n3  m3 m3 m3 sky130_fd_pr__pfet_01v8 w=3.4 l=1 ad=0.986 as=0.493 pd=7.38 ps=3.69 nf=1
XRS4A n3  m4 m4 m4 sky130_fd_pr__pfet_01v8 w=3.4 l=1 ad=0.986 as=0.493 pd=7.38 ps=3.69 nf=1
XRS4B AZ  m4 m4 m4 sky130_fd_pr__pfet_01v8 w=3.4 l=1 ad=0.986 as=0.493 pd=7.38 ps=3.69 nf=1  ; AZ's end stripe sits in a well at AZ's potential: no DC leakage

* ---- Cs: 10 rows of 10 units to VDD, 10 to VSS (10.0 pF) ----
XCSD01 AZ VDD fbnet_mimrow10  ; half of Cs to VDD: AZ follows VDD/2 like VMID
XCSD02 AZ VDD fbnet_mimrow10
XCSD03 AZ VDD fbnet_mimrow10
XCSD04 AZ VDD fbnet_mimrow10
XCSD05 AZ VDD fbnet_mimrow10
XCSD06 AZ VDD fbnet_mimrow10
XCSD07 AZ VDD fbnet_mimrow10
XCSD08 AZ VDD fbnet_mimrow10
XCSD09 AZ VDD fbnet_mimrow10
XCSD10 AZ VDD fbnet_mimrow10
XCSS01 AZ VSS fbnet_mimrow10  ; half to VSS; 200 units in all, Rs Cs >= 4.2 s at fast
XCSS02 AZ VSS fbnet_mimrow10
XCSS03 AZ VSS fbnet_mimrow10
XCSS04 AZ VSS fbnet_mimrow10
XCSS05 AZ VSS fbnet_mimrow10
XCSS06 AZ VSS fbnet_mimrow10
XCSS07 AZ VSS fbnet_mimrow10
XCSS08 AZ VSS fbnet_mimrow10
XCSS09 AZ VSS fbnet_mimrow10
XCSS10 AZ VSS fbnet_mimrow10

* ---- S4, its charge-compensation dummy, and the AZ leakage balance ----
XS4  OUT rst   AZ  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.37 ad=0.122 as=0.122 pd=1.42 ps=1.0 nf=1  ; min W: least n+ on AZ; L = 0.37 so half its channel charge plus one overlap equals S4D's; AZ stripe shared with S4D
XS4D AZ  rst_b AZ  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.001 as=0.122 pd=0.43 ps=1.42 nf=1  ; gate on rst_b: takes back S4's charge on Cs; near side is S4's stripe (counted there)
XBAL AZ  VDD   AZ  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.118 as=0.118 pd=1.40 ps=1.40 nf=1  ; p+ in VDD well, gate at VDD (channel off, no GIDL): diffusion perimeter sized to the n+ leakage of S4 + S4D

* ---- Rs ladder precharge in reset ------------------------------------------------
* switches: lvt at min L, on with |Vgs| = VMID (0.33 V at slow) to fill femtofarads within reset;
* gate on rst_b: 1.8 V in run holds their channels off at 70 C (at VDD they leaked enough to
* drag the high-pass corner to 10 Hz at fast)
XPA1  OUT  rst_b  m1   m1   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  ; in well m1: both diffusions at zero bias in run
XPB1  n1   rst_b  m1   m1   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XPA2  n1   rst_b  m2   m2   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XPB2  n2   rst_b  m2   m2   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XPA3  n2   rst_b  m3   m3   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XPB3  n3   rst_b  m3   m3   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XPA4  n3   rst_b  m4   m4   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XPB4  AZ   rst_b  m4   m4   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* dummies: equal devices, source = drain on the switch's outer node, gate on rst
XDA1  OUT  rst    OUT  m1   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1  ; cancels XPA1's release charge
XDB1  n1   rst    n1   m1   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDA2  n1   rst    n1   m2   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDB2  n2   rst    n2   m2   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDA3  n2   rst    n2   m3   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDB3  n3   rst    n3   m3   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDA4  n3   rst    n3   m4   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDB4  AZ   rst    AZ   m4   sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* ---- estimated wire loads (and n-well capacitance of Rs's floating wells, not in the MOS model) ----
Cwm1 m1 VSS 2f  ; estimated wire load + n-well to substrate (about 20 um2 well)
Cwm2 m2 VSS 2f  ; estimated wire load + n-well to substrate
Cwm3 m3 VSS 2f  ; estimated wire load + n-well to substrate
Cwm4 m4 VSS 2f  ; estimated wire load + n-well to substrate
Cwn1 n1 VSS 1f  ; estimated wire load
Cwn2 n2 VSS 1f  ; estimated wire load
Cwn3 n3 VSS 1f  ; estimated wire load
.ends fbnet

* one row of ten 50 fF unit MIMs (top plate c0 = a, bottom plate c1 = b); each its own instance
.subckt fbnet_mimrow10 a b
XU0 a b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85  ; (4.85 + 0.15)^2 x 2 fF/um2 = 50.0 fF
XU1 a b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XU2 a b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XU3 a b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XU4 a b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XU5 a b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XU6 a b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XU7 a b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XU8 a b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XU9 a b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
.ends fbnet_mimrow10
