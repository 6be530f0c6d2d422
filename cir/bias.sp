* bias: nanoamp mirror, VMID, power-down gating and output clamp (hand-written)
*
* Ports: VDD VSS IBIAS pd pd_b IBC VBP2 IBA VMID OUT
*   IBIAS       5 nA reference, sunk from the bench's source (which is drawn from VDD)
*   pd, pd_b    power-down and its complement, 0/1.8 V from swdrv (pd high = off)
*   IBC         sinks 10 nA from the OTA's VB node (cmfb replicas, 5 nA each)
*   VBP2        gate of the stage-2 PMOS load: its replica unit runs at 5 nA (stage 2 at 20 nA)
*   IBA         sinks 5 nA, the tail of the OTA's auxiliary pair
*   VMID        VDD/2 for the auxiliary pair's reference gate
*   OUT         the channel output, clamped to VSS in power-down
*
* NMOS mirror unit: nfet_01v8 W=4 L=8 at 2.5 nA: weak inversion (Vgs about 0.375 V at typ), long
* L for matching and output resistance; saturated above about 0.1 V (4 kT/q), the IBA output's
* compliance (the auxiliary tail sits at 0.107 V).
* Power-down: the series switch opens IBIAS (high impedance: the bench's source runs out of
* compliance and stops), every NMOS mirror gate is pulled to VSS, VB and VBP2 are pulled to VDD,
* the VMID divider's header opens, and the clamp holds OUT at VSS.
* Operating point at typ (the ac bench's operating point, CI run): NR 0.375 V, VMID 0.350 V,
* VBP2 0.367 V, divider current 2.3 nA.

.subckt bias VDD VSS IBIAS pd pd_b IBC VBP2 IBA VMID OUT

* ---- reference input
* series switch nfet_01v8 W=1 L=0.5, gate at pd_b (1.8 V in run: a few mV drop at 5 nA; off in
* power-down, so IBIAS goes high-impedance)
XSWI IBIAS pd_b NR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58
* diode: 2 units (5 nA)
XMR1 NR NR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58
XMR2 NR NR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58
* power-down: mirror gates to VSS (nfet_01v8 W=1 L=0.5, gate pd)
XPDN NR pd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58

* ---- IBC: 4 units, 10 nA sunk from VB (cmfb); VB at about 0.41 V
XMC1 IBC NR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58
XMC2 IBC NR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58
XMC3 IBC NR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58
XMC4 IBC NR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58
* power-down: VB (the input pair's gate) to VDD, pfet_01v8_lvt W=1 L=0.5, gate pd_b; off in run
* with its gate 1.1 V above its source
XPUB IBC pd_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58

* ---- IBA: 2 units, 5 nA, the auxiliary pair's tail
XMA1 IBA NR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58
XMA2 IBA NR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58

* ---- VBP2: one unit of the OTA's stage-2 PMOS self-cascode load, diode-connected
* main pfet_01v8_lvt W=2 L=4, cascode W=6 L=1, exactly the OTA's load unit (it has 4)
XPM VP2 VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
XPC VBP2 VBP2 VP2 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 pd=12.58 as=1.74 ps=12.58
* run: 2 units, 5 nA into the replica, so stage 2 carries 4 x 5 = 20 nA
XMP1 VBP2 NR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58
XMP2 VBP2 NR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58
* power-down: VBP2 to VDD, pfet_01v8_lvt W=1 L=0.5, gate pd_b
XPUP VBP2 pd_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58

* ---- VMID: two diode-connected pfet_01v8_lvt W=4 L=5 in series, each in its own well tied to
* its source, so both see the same Vsg = VDD/2: about 9 nA at typ, 190 pA at slow (ss, 0 C,
* 0.325 V each). W/L is 4x the first cut's (46 pA at slow) because VMID must settle to well under
* 0.1 mV before reset ends: the auto-zero stores AZ against VMID and OUT moves 52x any later
* change of it. Gated by a header switch
* header pfet_01v8_lvt W=2 L=0.5, gate pd: on in run (Vsg 0.7 V, millivolts of drop), off in
* power-down (gate 1.1 V above VDD)
XHD VDDM pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
XDT VMID VMID VDDM VDDM sky130_fd_pr__pfet_01v8_lvt w=4 l=5 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58
XDB VSS VSS VMID VMID sky130_fd_pr__pfet_01v8_lvt w=4 l=5 nf=1 ad=1.16 pd=8.58 as=1.16 ps=8.58
* no reservoir capacitor on VMID: the auto-zero stores AZ against VMID, so VMID must have settled
* to well under 0.1 mV when reset ends (OUT moves 52x any later change of VMID); a 0.25 pF
* reservoir left it 0.12 mV short at slow and OUT 11.8 mV off 10 ms after PD fell

* ---- output clamp: nfet_01v8 W=1 L=0.5, gate pd; holds OUT at VSS in power-down (the stage-2
* load is off then); off in run (gate at 0, fA of leakage)
XCL OUT pd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58

* ---- estimated wire loads until the block is drawn (estimates)
CWNR NR VSS 5f
CWVP2 VP2 VSS 2f
CWVM VDDM VSS 2f
CWBP VBP2 VSS 5f
.ends bias
