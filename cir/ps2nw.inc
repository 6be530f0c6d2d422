* ==========================================================================
* ps2nw.inc: parameters of the kit's well diodes
* ==========================================================================
* The diodes' models read these multipliers, which scale their capacitance only. The
* configuration loads this file ahead of the model files.

.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 1.0
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 1.0

* ---- p-well to deep n-well -----------------------------------------------
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = 1.0
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = 1.0
