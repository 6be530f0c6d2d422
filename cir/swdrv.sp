* ==========================================================================
* swdrv.sp: 1.8 V drivers of the channel's switch gates
* ==========================================================================
* Every pfet is L=0.25 because at L=0.15 the ff pfet leaks 29 nA per um of width at 70 C and
* 1.95 V. The longer pfets also hold the switching point below mid-supply.

.subckt swdrv VDD18 VSS PD RST pd_t pd_b rst_t rst_b VDD OH OS OVH OVS

* ---- PD to pd_t ----------------------------------------------------------
XP1  n_pd  PD    VDD18  VDD18  sky130_fd_pr__pfet_01v8  w=0.42  l=0.25  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1  $ minimum W: about 6 fF of load
XN1  n_pd  PD    VSS    VSS    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1  $ minimum device
C1   n_pd  VSS   1f                                                                                                   $ wire estimate
XP2  pd_t  n_pd  VDD18  VDD18  sky130_fd_pr__pfet_01v8  w=1     l=0.25  ad=0.29    as=0.29    pd=2.58  ps=2.58  nf=1  $ under 1 ns into 20 fF at slow
XN2  pd_t  n_pd  VSS    VSS    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1  $ minimum W: falls in about 0.3 ns

* ---- PD to pd_b ----------------------------------------------------------
XP3  pd_b  PD  VDD18  VDD18  sky130_fd_pr__pfet_01v8  w=1     l=0.25  ad=0.29    as=0.29    pd=2.58  ps=2.58  nf=1
XN3  pd_b  PD  VSS    VSS    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1

* ---- RST to rst_t --------------------------------------------------------
XP4  n_rst  RST    VDD18  VDD18  sky130_fd_pr__pfet_01v8  w=0.42  l=0.25  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1
XN4  n_rst  RST    VSS    VSS    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1
C2   n_rst  VSS    1f                                                                                                   $ wire estimate
XP5  rst_t  n_rst  VDD18  VDD18  sky130_fd_pr__pfet_01v8  w=1     l=0.25  ad=0.29    as=0.29    pd=2.58  ps=2.58  nf=1
XN5  rst_t  n_rst  VSS    VSS    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1

* ---- RST to rst_b --------------------------------------------------------
XP6  rst_b  RST  VDD18  VDD18  sky130_fd_pr__pfet_01v8  w=1     l=0.25  ad=0.29    as=0.29    pd=2.58  ps=2.58  nf=1
XN6  rst_b  RST  VSS    VSS    sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1

* ---- window flags to 1.8 V -----------------------------------------------
XLSH  VDD  VDD18  VSS  OH  pd_t  OVH  swdrv_ls
XLSS  VDD  VDD18  VSS  OS  pd_t  OVS  swdrv_ls

.ends swdrv

* ---- level shifter: VDD logic to VDD18, low while pd_t is high -----------
* The pull-downs are lvt and 2.4x wider than the cross-coupled pfets are long-weak: at ss, 0 C a
* 0.65 V gate must still overturn a pfet with 1.6 V on its gate.
.subckt swdrv_ls VDD VDD18 VSS IN pd_t OUT18
XIP   INB   IN    VDD    VDD    sky130_fd_pr__pfet_01v8      w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1  $ VDD domain: L=0.5 for leakage
XIN   INB   IN    VSS    VSS    sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1
XLN1  LA    IN    VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.5   ad=0.29    as=0.29    pd=2.58  ps=2.58  nf=1
XLN2  LB    INB   VSS    VSS    sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.5   ad=0.29    as=0.29    pd=2.58  ps=2.58  nf=1
XLP1  LA    LB    VDD18  VDD18  sky130_fd_pr__pfet_01v8      w=0.42  l=4     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1  $ weak: the 0.65 V pull-down wins
XLP2  LB    LA    VDD18  VDD18  sky130_fd_pr__pfet_01v8      w=0.42  l=4     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1
* OUT18 = not (LA or pd_t)
XNP1  NX    LA    VDD18  VDD18  sky130_fd_pr__pfet_01v8      w=0.42  l=0.25  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1
XNP2  OUT18 pd_t  NX     VDD18  sky130_fd_pr__pfet_01v8      w=0.42  l=0.25  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1
XNN1  OUT18 LA    VSS    VSS    sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1
XNN2  OUT18 pd_t  VSS    VSS    sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  nf=1
C3    LA    VSS   1f                                                                                                        $ wire estimate
C4    LB    VSS   1f
.ends swdrv_ls
