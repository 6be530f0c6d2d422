* ==========================================================================
* ps2nw.inc: parameters of the kit's n-well to substrate diode
* ==========================================================================
* The diode's model reads these two multipliers, which scale its capacitance only. The
* configuration loads this file ahead of the model file.

.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 1.0
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 1.0
