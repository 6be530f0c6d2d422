* core_no_cc2.spice: cut-down extracted core without the reset Miller capacitor (hand-written)
.subckt core VDD VSS INP INN VB AZ VMID IBA VBP2 OUT RST
X41 OUT xota_y sky130_fd_pr__cap_mim_m3_1 l=13 w=12
.ends
