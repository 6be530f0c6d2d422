# Mismatch spread at slow (test input)

The benches func and wake were run at slow, over 40 fixed-seed mismatch samples and once without mismatch.

| Bench | Figure | Nominal | Min | Max | Mean | Sigma |
|---|---|---|---|---|---|---|
| func | gain_db | 39.932 | 39.6377 | 39.9415 | 39.92 | 0.0482 |
| wake | out_minus_vmid_10ms_mv | -5.8643 | -19.1467 | 136.548 | 4.886 | 31.6 |
