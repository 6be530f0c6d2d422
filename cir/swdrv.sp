* ==========================================================================
* swdrv.sp: 1.8 V drivers of the channel's switch gates
* ==========================================================================
* Every pfet is L=0.25 because at L=0.15 the ff pfet leaks 29 nA per um of width at 70 C and
* 1.95 V. The longer pfets also hold the switching point below mid-supply.

.subckt swdrv VDD18 VSS PD RST pd_t pd_b rst_t rst_b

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

.ends swdrv
