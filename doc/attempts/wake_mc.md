# Attempts on OUT - VMID after wake-up over the mismatch samples

The row wake_mc requires OUT - VMID 10 ms after PD falls, with the 300 mV electrode offset, to
lie within +/-30 mV in each of 40 fixed-seed mismatch samples at slow (ss, 0.65 V, 0 C). Every
figure below is from `signoff sim signoff/biopotential.toml wake --corner slow` with its 40
samples.

## 1. Attempts

The attempts and their spreads are listed below. AZ's change is taken over the last 0.1 ms of
reset in each sample, and shows whether the auto-zero loop had settled when reset ended.

| No. | Circuit | OUT - VMID, min to max | Sigma | AZ's change, last 0.1 ms | Wake-up |
|---|---|---|---|---|---|
| 0 | N = 32, Cs 10 pF, four-element Rs (before this stage) | -19.1 to +136.5 mV | 31.6 mV | not printed | |
| 1 | N = 64, Cs 14 pF, four-element Rs | -23.5 to +30.0 mV | 9.7 mV | -38 uV in one sample, under 2 uV in the rest | 2.18-2.29 ms |
| 2 | N = 64, Cs 18 pF, two-element Rs, BAL 0.42 um | -37.7 to +19.3 mV | 11.3 mV | -113 to +75 uV | 2.04-2.43 ms |
| 3 | N = 80, Cs 18 pF, two-element Rs, BAL 0.56 um (kept) | -37.7 to +15.0 mV | 11.1 mV | -6.4 to +3.1 uV | 2.66-2.79 ms |
| 3 | the same, in the CI run (digital clock, doc/failures.md, 44) | -37.7 to +14.9 mV | 11.1 mV | -10.3 to +4.2 uV | |

## 2. Analysis

Attempt 0's spread was the auto-zero loop's start-up overshoot, still decaying when reset ended.
From attempt 1 on, the loop settles within reset in every sample, and attempt 3 shows it: AZ
moves under 11 uV in the last 0.1 ms of reset, well under 1 mV at OUT. What is left is the servo's own
steady state, OUT - VMID = (gmb1 / gm_aux) x the bulk-referred offset, with gmb1 / gm_aux about 2.
The sample that misses (sample 37, -37.7 mV) is settled 1 ms before reset ends and stays at
289.7 mV to 10 ms. Adding Cs units and changing the ladder between attempts 1 and 2 renumbers
the devices, so each seed draws another population: the sigma of about 10-11 mV is the design's,
and the row's +/-30 mV is about 2.7 sigma: a run of 40 samples keeps every one inside it only
about three times in four.

The row stays open. A smaller offset needs larger input and mirror devices in the drawn core,
and a smaller servo factor (more gm_aux) raises the lower corner in proportion, which the
lower-corner row forbids at fast without a larger Cs.
