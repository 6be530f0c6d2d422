* ==========================================================================
* modes.inc: AREC and LOFF through 1 kohm of gate drive
* ==========================================================================
* The deck sets .param arec: 1 for recovery on (the normal mode), 0 for off. LOFF is low until
* lead-off detection exists.

VARECS  arecs  0     PWL(0 0 {tramp} {arec*vdd18})
RAREC   arecs  AREC  1k
VLOFFS  loffs  0     0
RLOFF   loffs  LOFF  1k
