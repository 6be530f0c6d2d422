* ==========================================================================
* bias.sp: nanoamp mirror, VMID, power-down gating and clamp
* ==========================================================================

.subckt bias VDD VSS IBIAS pd pd_b IBC VBP2 IBA VMID OUT VBO

* ---- reference input -----------------------------------------------------
* series switch: opens IBIAS in power-down, so the source outside runs out of compliance
XSWI  IBIAS  pd_b  NR   VSS  sky130_fd_pr__nfet_01v8  w=1  l=0.5  nf=1  ad=0.29  pd=2.58  as=0.29  ps=2.58
* diode, 2 units; W=4 L=8 holds weak inversion at 2.5 nA a unit
XMR1  NR     NR    VSS  VSS  sky130_fd_pr__nfet_01v8  w=4  l=8    nf=1  ad=1.16  pd=8.58  as=1.16  ps=8.58
XMR2  NR     NR    VSS  VSS  sky130_fd_pr__nfet_01v8  w=4  l=8    nf=1  ad=1.16  pd=8.58  as=1.16  ps=8.58
* power-down: mirror gates to VSS
XPDN  NR     pd    VSS  VSS  sky130_fd_pr__nfet_01v8  w=1  l=0.5  nf=1  ad=0.29  pd=2.58  as=0.29  ps=2.58

* ---- IBC: 10 nA from VB --------------------------------------------------
XMC1  IBC  NR    VSS  VSS  sky130_fd_pr__nfet_01v8      w=4  l=8    nf=1  ad=1.16  pd=8.58  as=1.16  ps=8.58
XMC2  IBC  NR    VSS  VSS  sky130_fd_pr__nfet_01v8      w=4  l=8    nf=1  ad=1.16  pd=8.58  as=1.16  ps=8.58
XMC3  IBC  NR    VSS  VSS  sky130_fd_pr__nfet_01v8      w=4  l=8    nf=1  ad=1.16  pd=8.58  as=1.16  ps=8.58
XMC4  IBC  NR    VSS  VSS  sky130_fd_pr__nfet_01v8      w=4  l=8    nf=1  ad=1.16  pd=8.58  as=1.16  ps=8.58
* power-down: VB to VDD
XPUB  IBC  pd_b  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.5  nf=1  ad=0.29  pd=2.58  as=0.29  ps=2.58

* ---- IBA: 5 nA, tail of the auxiliary pair -------------------------------
XMA1  IBA  NR  VSS  VSS  sky130_fd_pr__nfet_01v8  w=4  l=8  nf=1  ad=1.16  pd=8.58  as=1.16  ps=8.58
XMA2  IBA  NR  VSS  VSS  sky130_fd_pr__nfet_01v8  w=4  l=8  nf=1  ad=1.16  pd=8.58  as=1.16  ps=8.58

* ---- VBP2: one stage-2 load unit, diode-connected ------------------------
XPM   VP2   VBP2  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2  l=4    nf=1  ad=0.58  pd=4.58   as=0.58  ps=4.58
XPC   VBP2  VBP2  VP2  VDD  sky130_fd_pr__pfet_01v8_lvt  w=6  l=1    nf=1  ad=1.74  pd=12.58  as=1.74  ps=12.58
* 5 nA into the replica, 20 nA in stage 2
XMP1  VBP2  NR    VSS  VSS  sky130_fd_pr__nfet_01v8      w=4  l=8    nf=1  ad=1.16  pd=8.58   as=1.16  ps=8.58
XMP2  VBP2  NR    VSS  VSS  sky130_fd_pr__nfet_01v8      w=4  l=8    nf=1  ad=1.16  pd=8.58   as=1.16  ps=8.58
* power-down: VBP2 to VDD
XPUP  VBP2  pd_b  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.5  nf=1  ad=0.29  pd=2.58   as=0.29  ps=2.58

* ---- VBO: gated copy of the mirror gate for the window detector ----------
* ovl's tails and sinks mirror NR directly: no reference branch of its own, so no current
* spent here. The pull-down holds VBO at VSS in power-down, with NR cut off.
XSWO  NR   pd_b  VBO  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1  nf=1  ad=0.1218  pd=1.42  as=0.1218  ps=1.42
XPDO  VBO  pd    VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1  nf=1  ad=0.1218  pd=1.42  as=0.1218  ps=1.42

* ---- VMID divider --------------------------------------------------------
* two diodes, each in its own well tied to its source; header off in power-down
* W/L is 4x the first cut's because VMID must settle to well under 0.1 mV before reset ends.
* The auto-zero stores AZ against VMID, and OUT moves 52x any later change of it.
XHD  VDDM  pd    VDD   VDD   sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.5  nf=1  ad=0.58  pd=4.58  as=0.58  ps=4.58
XDT  VMID  VMID  VDDM  VDDM  sky130_fd_pr__pfet_01v8_lvt  w=4  l=5    nf=1  ad=1.16  pd=8.58  as=1.16  ps=8.58
XDB  VSS   VSS   VMID  VMID  sky130_fd_pr__pfet_01v8_lvt  w=4  l=5    nf=1  ad=1.16  pd=8.58  as=1.16  ps=8.58
* VMID has no reservoir capacitor on purpose. A 0.25 pF one left VMID 0.12 mV short at slow
* when reset ended, and OUT 11.8 mV off 10 ms after PD fell.

* ---- output clamp: OUT to VSS in power-down ------------------------------
XCL OUT pd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58

* ---- wire loads (estimates) ----------------------------------------------
CWNR   NR    VSS  5f
CWVP2  VP2   VSS  2f
CWVM   VDDM  VSS  2f
CWBP   VBP2  VSS  5f
.ends bias
