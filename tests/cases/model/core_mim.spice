* core_mim.spice: cut-down extracted core, the two Miller capacitors and a stray MIM (hand-written)
.subckt core VDD VSS INP INN VB AZ VMID IBA VBP2 OUT RST
X21 OUT xota_yc sky130_fd_pr__cap_mim_m3_1 l=50 w=50
X40 xota_y VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X41 OUT xota_y sky130_fd_pr__cap_mim_m3_1 l=13 w=12
X42 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5
.ends
