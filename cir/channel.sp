* ==========================================================================
* channel.sp: analog top of the biopotential channel
* ==========================================================================
* PD must be high while VDD, VDD18, IBIAS and CLK32K come up, and fall only once they are
* valid: the sequencer's flops have no power-on reset, and only PD high sets them.

.subckt channel VDD VDD18 VSS LEADP LEADN OUT IBIAS PD RST OVH OVS REF
XL VDD VDD18 VSS LEADP LEADN OUT OUT IBIAS PD RST OVH OVS REF channel_split
.ends channel

* ---- channel with the core's output apart --------------------------------
* OUTA is the core's output ahead of OUT, the net of fbnet, clamp and load. Only the stability
* bench keeps the two apart, to break the loop there.
.subckt channel_split VDD VDD18 VSS LEADP LEADN OUT OUTA IBIAS PD RST OVH OVS REF

* ---- blocks --------------------------------------------------------------
* ngspice folds the case of node names, so the buffered copies of PD and RST carry suffixes
XSW  VDD18  VSS  PD     RST    pd_t  pd_b  rst_t  rst_b  VDD   oh    os     OVH  OVS  REF  p1  p2  swdrv
XFB  VDD    VSS  LEADP  LEADN  INP   INN   OUT    AZ     rst_t  rst_b  TUNE  VBO  m1  m2  n1  w1  w2  fbnet
XRT  VDD    VSS  AZ     OUT    X      TUNE  VBO    p1     p2     rst_t  pd_t   pd_b   rstune
XB   VDD    VSS  IBIAS  pd_t   pd_b  VB    VBP2   IBA    VMID   OUT    VBO   bias
XC   VDD    VSS  INP    INN    VB    AZ    VMID   IBA    VBP2   OUTA   rst_t  core
XO   VDD    VSS  OUT    VMID   VBO   pd_t  pd_b   oh     os     ovl

* ---- input wells to substrate -------------------------------------------
* n-well to substrate junction of each input's two wells, from the drawn core (layout/core.tcl):
* INN 534.76 + 700.20 um2, 96.16 + 115.10 um; INP the same, through its dummies
DWINP  VSS  INP  sky130_fd_pr__model__parasitic__diode_ps2nw  area=1234.96  pj=211.26
DWINN  VSS  INN  sky130_fd_pr__model__parasitic__diode_ps2nw  area=1234.96  pj=211.26
* Rs and replica wells, S4's p-well and deep n-well, placed here because signoff turns every kit
* device in a cell into a subcircuit call
XRSW   VSS  VDD  OUT  w1  w2  X  fbnet_rs_wells

* ---- wire loads between the blocks (estimates) ---------------------------
CWVB    VB     VSS  5f
CWVBP2  VBP2   VSS  5f
CWIBA   IBA    VSS  5f
CWVMID  VMID   VSS  5f
CWAZ    AZ     VSS  3f
CWINP   INP    VSS  5f
CWINN   INN    VSS  5f
CWOUT   OUT    VSS  10f
CWRST   rst_t  VSS  10f
CWRSTB  rst_b  VSS  10f
CWPD    pd_t   VSS  10f
CWPDB   pd_b   VSS  10f
CWVBO   VBO    VSS  5f
CWOH    oh     VSS  5f
CWOS    os     VSS  5f
CWOVH   OVH    VSS  5f
CWOVS   OVS    VSS  5f
CWTUNE  TUNE   VSS  10f
CWP1    p1     VSS  5f
CWP2    p2     VSS  5f
.ends channel_split

* ---- wells of the servo to substrate (estimates) -------------------------
* element well: two 0.42 um devices, three p+ stripes and an n-tap; replica well: 40 devices
* in four rows; S4's p-well holds S4 and S4D, inside a deep n-well on VDD
.subckt fbnet_rs_wells VSS VDD PW W1 W2 X
DWW1  VSS  W1   sky130_fd_pr__model__parasitic__diode_ps2nw  area=6    pj=10
DWW2  VSS  W2   sky130_fd_pr__model__parasitic__diode_ps2nw  area=6    pj=10
DWX   VSS  X    sky130_fd_pr__model__parasitic__diode_ps2nw  area=60   pj=40
DPW   PW   VDD  sky130_fd_pr__model__parasitic__diode_pw2dn  area=4    pj=8
DDNW  VSS  VDD  sky130_fd_pr__model__parasitic__diode_ps2nw  area=16   pj=16
.ends fbnet_rs_wells
