* ==========================================================================
* cmfb.sp: common-mode feedback of the bulk-driven pair
* ==========================================================================

.subckt cmfb VDD VSS INP INN VB

* ---- replicas of one input unit, one in each input well ------------------
* VB settles where the two replicas sink IBC, so the pair keeps 4 x 5 nA a side whatever the
* input common mode and the supply
XMR1  SR1  VB  VDD  INP  sky130_fd_pr__pfet_01v8_lvt  w=5   l=4  nf=2  ad=0.73  pd=5.58   as=1.45  ps=11.16
XMC1  VB   VB  SR1  INP  sky130_fd_pr__pfet_01v8_lvt  w=20  l=1  nf=2  ad=2.9   pd=20.58  as=5.8   ps=41.16
XMR2  SR2  VB  VDD  INN  sky130_fd_pr__pfet_01v8_lvt  w=5   l=4  nf=2  ad=0.73  pd=5.58   as=1.45  ps=11.16
XMC2  VB   VB  SR2  INN  sky130_fd_pr__pfet_01v8_lvt  w=20  l=1  nf=2  ad=2.9   pd=20.58  as=5.8   ps=41.16
.ends cmfb
