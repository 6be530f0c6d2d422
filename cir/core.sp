* ==========================================================================
* core.sp: OTA and common-mode network, drawn as one layout
* ==========================================================================
* The channel's benches simulate the extraction of layout/core.tcl in place of this netlist.

.subckt core VDD VSS INP INN VB AZ VMID IBA VBP2 OUT RST
XOTA   VDD  VSS  INP  INN  VB  AZ    VMID  IBA  VBP2  OUT  RST  ota
XCMFB  VDD  VSS  INP  INN  VB  cmfb
.ends core
