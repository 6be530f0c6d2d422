* ==========================================================================
* ctlpin.inc: bench-only pin of the servo's control, and REF
* ==========================================================================
* An operating point cannot hold the switched reference. A deck runs a transient first with
* the switch open, then sets VCTLPIN to the settled TUNE, closes the switch and sweeps: the
* 1e20 H inductor pins TUNE at DC and is open at every analysed frequency.

* ---- reference clock: 1024 Hz, 10 ns edges, 1 kohm of drive ---------------
.param fref=1024
VREFS  refs  0  PULSE(0 {vdd18} {0.25/fref} 10n 10n {0.5/fref-10n} {1/fref})
RREF   refs  REF  1k

* ---- TUNE pin behind a switch, open in the transient ----------------------
VCTLPIN  ctlpin  0      0
LCTLPIN  ctlpin  ctlsw  1e20
SCTLPIN  ctlsw   xdut.xl.tune  ctlon  0  ctlpin_sw
VCTLON   ctlon   0      0

* ---- X to AZ: closed for the operating points, open 10 us into the run -----
* With TUNE pinned and the reference still, X has no DC level of its own, and the operating
* point did not converge.
LXPIN  xpsw       xdut.xl.az  1e20
SXPIN  xdut.xl.x  xpsw        xon  0  ctlpin_sw
VXON   xon        0           dc 1  PWL(0 1 10u 1 11u 0)

* roff 1e16: a 1e30 ohm switch stopped the transient's first time point
.model ctlpin_sw sw vt=0.5 vh=0.1 ron=1 roff=1e16
