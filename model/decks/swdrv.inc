* ==========================================================================
* model/decks/swdrv.inc: PD transfer of the switch driver
* ==========================================================================
XSW vdd18 0 pd rst pd_t pd_b rst_t rst_b vdd 0 0 ovh ovs swdrv
VDD18  vdd18  0  @VDD18@
VDD    vdd    0  @VDD@
VPD    pd     0  0
VRST   rst    0  0

* ---- switch-gate loads ---------------------------------------------------
CPT    pd_t   0  20f
CPB    pd_b   0  20f
CRT    rst_t  0  20f
CRB    rst_b  0  20f

.control
dc VPD 0 @VDD18@ 2m
wrdata swdrv_dc.dat v(pd_t)
.endc
