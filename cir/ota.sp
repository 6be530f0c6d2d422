* ota: two-stage bulk-driven self-cascode OTA of the drawbulk-biopotential channel (hand-written)
*
* Ports: VDD VSS INP INN VB AZ VMID IBA VBP2 OUT RST
*   INP, INN  the n-wells of the input devices (bulk-driven inputs); INN is the inverting input
*   VB        gate bias of the input pair, set by cmfb from the input common mode
*   AZ, VMID  inputs of the auxiliary (servo) pair; AZ is the servo's stored output level
*   IBA       tail of the auxiliary pair; the bias block sinks 5 nA from it
*   VBP2      gate of the stage-2 PMOS load (the bias block's replica unit runs at 5 nA)
*   OUT       output, VMID + signal
*   RST       0/1.8 V, high in reset: closes the switch that adds Cc2 to the Miller capacitor
*
* Topology (the comparison of bulk-driven and gate-driven self-cascode OTAs, Sections 3 and 4.2):
*   stage 1  tail-less PMOS pair of self-cascode units, M1A/M2A (bulk INN, drain X) and M1B/M2B
*            (bulk INP, drain Y), gates at VB, sources at VDD; NMOS self-cascode mirror load
*            (nfet_01v8_lvt cascode over nfet_01v8 main), diode on X. INN up -> less current
*            into X -> mirror sinks less from Y -> Y up -> OUT down: INN inverts.
*   aux      gate-driven nfet_01v8_lvt pair, AZ on X, VMID on Y, tail IBA. AZ up -> X side sinks
*            more -> Y up -> OUT down, so AZ = OUT closes a negative servo loop. Both devices sink
*            from stage 1's two nodes, so the mirror stays balanced. gm_aux is about gmb1/2:
*            OUT = VMID - 2 x (bulk-referred offset) in DC steady state.
*   stage 2  NMOS self-cascode common source on Y, PMOS (lvt over lvt) self-cascode load at VBP2,
*            Miller Cc from OUT to Y.
*   reset    the auto-zero loop (OUT -> S4 -> AZ -> aux pair -> X -> mirror -> Y -> stage 2 -> OUT)
*            crosses over at gm_aux/(2 pi Cc), past the mirror pole at X and with Cs (5 pF) on
*            OUT; in reset a switch adds Cc2 (5.0 pF) in parallel with Cc, bringing the
*            crossover to about 3 kHz. A capacitor changes no DC level, so releasing reset leaves
*            OUT where the auto-zero loop put it (a stage-2 current boost would not: Y would have
*            to move by tens of mV, stored on Cs as an aux-pair imbalance and released as a step
*            of (Ctot/Cf) x (gm_aux/gmb1) x that imbalance at OUT).
*
* Operating point at typ (tt, 0.70 V, 27 C), run state in the channel (the ac bench's operating
* point with its DC pins, schematic): VB 0.413 V, X 0.381 V, Y 0.398 V, NX 0.10 V, IBA 0.14 V
* (78 mV at slow). Input units 5.0 nA each (20 nA a side), gmb 31 nS a unit (122 nS a side),
* gm/gmb 3.4; aux devices 2.4 nA; stage 2 20 nA. The channel's upper corner is about 456 Hz
* (beta about 1/104 times gmb1/(2 pi Cc)).
*
* The pmos load of stage 2 is lvt over lvt: a pfet_01v8 main device needs about 0.8 V of
* source-gate voltage for nanoamps (long-channel |Vth| near 0.9 V in this kit), more than the
* 0.65 V supply, so only the NMOS loads can be low-threshold over standard.
*
* Junction areas are those of the planned drawing: finger width wf, 0.29 um contacted
* diffusion; nf=2 devices have the drain on the inner stripe (ad = wf x 0.29, pd = 2 (wf + 0.29))
* and the two sources outside. Every device that must match is a repeated instance (no m=).

.subckt ota VDD VSS INP INN VB AZ VMID IBA VBP2 OUT RST

* ---- stage 1 input pair: 4 self-cascode units a side, both devices of a unit in the well of its
* input (bulk-driven main and cascode, as in the reference's bulk-driven OTA)
* main pfet_01v8_lvt W=5 (2 x 2.5) L=4: 5 nA a unit keeps it in weak inversion (Vsg about 0.29 V),
* long L for matching; 20 um2 a unit for the bulk-referred flicker noise
* cascode pfet_01v8_lvt W=20 (2 x 10) L=1: W/L 16x the main's, so the inner node sits about
* 85 mV below VDD (3.3 kT/q) and the pair's output resistance rises several-fold (the stage-1 gain
* sets how far OUT steps between reset and run); inner drains keep each summing node's junction
* edge short
XM1A1 SA1 VB VDD INN sky130_fd_pr__pfet_01v8_lvt w=5 l=4 nf=2 ad=0.73 pd=5.58 as=1.45 ps=11.16
XM2A1 X VB SA1 INN sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 pd=20.58 as=5.8 ps=41.16
XM1A2 SA2 VB VDD INN sky130_fd_pr__pfet_01v8_lvt w=5 l=4 nf=2 ad=0.73 pd=5.58 as=1.45 ps=11.16
XM2A2 X VB SA2 INN sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 pd=20.58 as=5.8 ps=41.16
XM1A3 SA3 VB VDD INN sky130_fd_pr__pfet_01v8_lvt w=5 l=4 nf=2 ad=0.73 pd=5.58 as=1.45 ps=11.16
XM2A3 X VB SA3 INN sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 pd=20.58 as=5.8 ps=41.16
XM1A4 SA4 VB VDD INN sky130_fd_pr__pfet_01v8_lvt w=5 l=4 nf=2 ad=0.73 pd=5.58 as=1.45 ps=11.16
XM2A4 X VB SA4 INN sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 pd=20.58 as=5.8 ps=41.16
XM1B1 SB1 VB VDD INP sky130_fd_pr__pfet_01v8_lvt w=5 l=4 nf=2 ad=0.73 pd=5.58 as=1.45 ps=11.16
XM2B1 Y VB SB1 INP sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 pd=20.58 as=5.8 ps=41.16
XM1B2 SB2 VB VDD INP sky130_fd_pr__pfet_01v8_lvt w=5 l=4 nf=2 ad=0.73 pd=5.58 as=1.45 ps=11.16
XM2B2 Y VB SB2 INP sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 pd=20.58 as=5.8 ps=41.16
XM1B3 SB3 VB VDD INP sky130_fd_pr__pfet_01v8_lvt w=5 l=4 nf=2 ad=0.73 pd=5.58 as=1.45 ps=11.16
XM2B3 Y VB SB3 INP sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 pd=20.58 as=5.8 ps=41.16
XM1B4 SB4 VB VDD INP sky130_fd_pr__pfet_01v8_lvt w=5 l=4 nf=2 ad=0.73 pd=5.58 as=1.45 ps=11.16
XM2B4 Y VB SB4 INP sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 pd=20.58 as=5.8 ps=41.16

* ---- stage 1 self-cascode mirror load
* main nfet_01v8 W=6 L=8, 4 units a side (W/L 3, 192 um2): the load's flicker noise reaches the
* input multiplied by gm_load/gmb1 (about 3.7), so it gets the area; weak inversion at 18 nA
* keeps X near 0.41 V and the pair's Vsd near 0.29 V
XM4A1 NX X VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=8 nf=1 ad=1.74 pd=12.58 as=1.74 ps=12.58
XM4A2 NX X VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=8 nf=1 ad=1.74 pd=12.58 as=1.74 ps=12.58
XM4A3 NX X VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=8 nf=1 ad=1.74 pd=12.58 as=1.74 ps=12.58
XM4A4 NX X VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=8 nf=1 ad=1.74 pd=12.58 as=1.74 ps=12.58
XM4B1 NY X VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=8 nf=1 ad=1.74 pd=12.58 as=1.74 ps=12.58
XM4B2 NY X VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=8 nf=1 ad=1.74 pd=12.58 as=1.74 ps=12.58
XM4B3 NY X VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=8 nf=1 ad=1.74 pd=12.58 as=1.74 ps=12.58
XM4B4 NY X VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=8 nf=1 ad=1.74 pd=12.58 as=1.74 ps=12.58
* cascode nfet_01v8_lvt W=12 L=1, 2 units a side (W/L 24, 8x the main's): lower threshold and
* higher W/L hold NX at about 0.1 V (3.8 kT/q), keeping the main device saturated
XM3A1 X X NX VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 pd=12.58 as=3.48 ps=25.16
XM3A2 X X NX VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 pd=12.58 as=3.48 ps=25.16
XM3B1 Y X NY VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 pd=12.58 as=3.48 ps=25.16
XM3B2 Y X NY VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 pd=12.58 as=3.48 ps=25.16

* ---- auxiliary (servo) pair, 2.5 nA a device
* nfet_01v8_lvt W=40 (8 x 5) L=1: W/L 40 puts the pair in deep weak inversion, so its tail IBA
* sits at 78 mV at slow (3.3 kT/q at 0 C, the IBA mirror saturated) with the gates at VMID =
* 0.325 V; L=1 rather than 2 keeps the gate area, and so VMID's load, at 40 um2.
* gm_aux = 2.5n/(n kT/q), about gmb1/2: the 5 nA tail steers +/-5 nA, a bulk-referred offset
* range of +/-40 mV
XMA1 X AZ IBA VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 pd=42.32 as=7.25 ps=52.9
XMA2 Y VMID IBA VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 pd=42.32 as=7.25 ps=52.9

* ---- stage 2: NMOS self-cascode common source, same current density as the stage-1 load so
* that Y = X at balance (no systematic offset); main W=12 L=4 (W/L 3) at 20 nA, cascode W=24 L=1
XM6C OUT Y N2 VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=1 nf=2 ad=3.48 pd=24.58 as=6.96 ps=49.16
XM6M N2 Y VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 pd=12.58 as=3.48 ps=25.16
* PMOS self-cascode load, 4 units: main pfet_01v8_lvt W=2 L=4 (the bias block's VBP2 replica is
* one unit at 5 nA), cascode W=6 L=1 (W/L 12x the main's): P2 sits about 0.09 V below VDD,
* over 3 kT/q at slow, leaving OUT free up to about VDD - 0.19 V
XM5M1 P2 VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
XM5M2 P2 VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
XM5M3 P2 VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
XM5M4 P2 VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 pd=4.58 as=0.58 ps=4.58
XM5C1 OUT VBP2 P2 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 pd=12.58 as=1.74 ps=12.58
XM5C2 OUT VBP2 P2 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 pd=12.58 as=1.74 ps=12.58
XM5C3 OUT VBP2 P2 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 pd=12.58 as=1.74 ps=12.58
XM5C4 OUT VBP2 P2 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 pd=12.58 as=1.74 ps=12.58

* ---- Miller compensation: MIM 13 x 13 um, 0.35 pF: the channel's upper corner near 500 Hz
XCC OUT Y sky130_fd_pr__cap_mim_m3_1 w=13 l=13
* reset compensation: Cc2, MIM 50 x 50 um (5.0 pF, for Cs of 10 pF on OUT in reset), joined to Y by an nfet_01v8 switch W=1
* L=0.15 (gate RST at 1.8 V: kilohms, against 5 pF a zero far above the loop); open in run, when
* its small junction and overlap are all that Y sees of it
XSWC Y RST YC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 pd=2.58 as=0.29 ps=2.58
XCC2 OUT YC sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends ota
