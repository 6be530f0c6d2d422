* ==========================================================================
* channel.sp: analog top of the biopotential channel
* ==========================================================================
* PD must be high while VDD, VDD18, IBIAS and CLK32K come up, and fall only once they are
* valid: the sequencer's flops have no power-on reset, and only PD high sets them.

.subckt channel VDD VDD18 VSS LEADP LEADN OUT IBIAS PD RST
XL VDD VDD18 VSS LEADP LEADN OUT OUT IBIAS PD RST channel_split
.ends channel

* ---- channel with the core's output apart --------------------------------
* OUTA is the core's output ahead of OUT, the net of fbnet, clamp and load. Only the stability
* bench keeps the two apart, to break the loop there.
.subckt channel_split VDD VDD18 VSS LEADP LEADN OUT OUTA IBIAS PD RST

* ---- blocks --------------------------------------------------------------
* ngspice folds the case of node names, so the buffered copies of PD and RST carry suffixes
XSW  VDD18  VSS  PD     RST    pd_t  pd_b  rst_t  rst_b  swdrv
XFB  VDD    VSS  LEADP  LEADN  INP   INN   OUT    AZ     rst_t  rst_b  fbnet
XB   VDD    VSS  IBIAS  pd_t   pd_b  VB    VBP2   IBA    VMID   OUT    bias
XC   VDD    VSS  INP    INN    VB    AZ    VMID   IBA    VBP2   OUTA   rst_t  core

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
.ends channel_split
