* core: the OTA and its common-mode feedback, the block that is drawn as one layout (hand-written)
*
* Ports: VDD VSS INP INN VB AZ VMID IBA VBP2 OUT RST
*   VB is the input pair's gate bias; the bias block's IBC output sinks 10 nA from it.
*   RST (0/1.8 V, high in reset) adds the reset compensation capacitor.
* The input wells INP and INN hold both the pair (4 units a side) and its cmfb replica (1 unit a
* side). layout/core.tcl draws them as a common-centroid pair across four n-wells (INN INP INP
* INN), two units a well, with dummies at the row ends; the channel's benches simulate that
* layout's capacitance extraction in place of this netlist.
.subckt core VDD VSS INP INN VB AZ VMID IBA VBP2 OUT RST
XOTA VDD VSS INP INN VB AZ VMID IBA VBP2 OUT RST ota
XCMFB VDD VSS INP INN VB cmfb
.ends core
