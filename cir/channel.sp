* ==========================================================================
* channel.sp: analog top of the biopotential channel
* ==========================================================================
* PD must be high while VDD, VDD18, IBIAS and CLK32K come up, and fall only once they are
* valid: the sequencer's flops have no power-on reset, and only PD high sets them.

.subckt channel VDD VDD18 VSS LEADP LEADN OUT IBIAS PD RST OVH OVS
XL VDD VDD18 VSS LEADP LEADN OUT OUT IBIAS PD RST OVH OVS channel_split
.ends channel

* ---- channel with the core's output apart --------------------------------
* OUTA is the core's output ahead of OUT, the net of fbnet, clamp and load. Only the stability
* bench keeps the two apart, to break the loop there.
.subckt channel_split VDD VDD18 VSS LEADP LEADN OUT OUTA IBIAS PD RST OVH OVS

* ---- blocks --------------------------------------------------------------
* ngspice folds the case of node names, so the buffered copies of PD and RST carry suffixes
XSW  VDD18  VSS  PD     RST    pd_t  pd_b  rst_t  rst_b  VDD   oh    os     OVH  OVS  swdrv
XFB  VDD    VSS  LEADP  LEADN  INP   INN   OUT    AZ     rst_t  rst_b  fbnet
XB   VDD    VSS  IBIAS  pd_t   pd_b  VB    VBP2   IBA    VMID   OUT    VBO   bias
XC   VDD    VSS  INP    INN    VB    AZ    VMID   IBA    VBP2   OUTA   rst_t  core
XO   VDD    VSS  OUT    VMID   VBO   pd_t  pd_b   oh     os     ovl

* ---- input wells to substrate -------------------------------------------
* n-well to substrate junction of each input's two wells, from the drawn core (layout/core.tcl):
* INN 534.76 + 700.20 um2, 96.16 + 115.10 um; INP the same, through its dummies
DWINP  VSS  INP  sky130_fd_pr__model__parasitic__diode_ps2nw  area=1234.96  pj=211.26
DWINN  VSS  INN  sky130_fd_pr__model__parasitic__diode_ps2nw  area=1234.96  pj=211.26
* Rs wells, placed here because signoff turns every kit device in a cell into a subcircuit call
XRSW   VSS  xfb.m1  xfb.m2  fbnet_rs_wells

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
.ends channel_split

* ---- Rs wells to substrate (estimates) -----------------------------------
* each element's n-well as planned: two 1.7 um devices, three p+ stripes and an n-tap
.subckt fbnet_rs_wells VSS M1 M2
DWM1  VSS  M1  sky130_fd_pr__model__parasitic__diode_ps2nw  area=11  pj=13
DWM2  VSS  M2  sky130_fd_pr__model__parasitic__diode_ps2nw  area=11  pj=13
.ends fbnet_rs_wells
