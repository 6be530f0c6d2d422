# Attempts on OUT's DC level from 10 ms to 2 s

The row out_dc_run requires OUT - VMID to stay within +/-10 mV from 10 ms to 2 s after PD falls,
with the 300 mV electrode offset and no signal, taken as the worst of the window on the drift
bench. The first cut read 18.0 mV at 2 s at typical.

## 1. Attempts

Each attempt was run with `signoff sim` on the drift bench. Attempts 1 to 4 used the schematic
core and 1 ms trapezoidal steps, and attempt 5 used the extracted core and the bench's present
20 us Gear steps. The results are listed below.

| No. | Change | typ | slow | fast |
|---|---|---|---|---|
| 1 | Cs 10 pF, split to VDD and VSS (aux pair W/L 40 as well) | 10.7 mV | -3.7 mV | -6.4 mV |
| 2 | As 1, AZ's Rs element at W = 0.42 um | 6.6 mV | | -12.1 mV |
| 3 | As 1, precharge pfets tie the ladder to OUT in reset | -6.0 mV | -9.5 mV | 1.1 mV |
| 4 | As 3, with equal dummies on rst (kept) | 2.1 mV | -5.9 mV | 1.1 mV |
| 5 | As 4, precharge gates on rst_b (1.8 V in run), extracted core | 0.9 mV | -10.3 mV | -4.6 mV |

## 2. Analysis

At slow the wells and the servo carry femtoamps or less (0.3 fA on a well), so between 10 ms and
2 s nothing should move OUT by more than a few tenths of a millivolt. The drift seen at slow
follows the integration step instead (doc/failures.md, 26). With the extracted core it reads
-14.2 mV at 1 ms steps, -9.9 mV at 20 us Gear steps in a scratch rerun, -10.3 mV in the bench
and -6.3 mV at 10 us steps. OUT - VMID 10 ms after PD falls is -5.9 mV at slow.

The row stays open in signoff/pending until the slow figure converges in the step, or until a
bench formulation that does not integrate femtoamp nodes over two seconds gives it.
