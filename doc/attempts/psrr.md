# Attempts on supply rejection at 50 Hz

The row psrr asks for at least 60 dB of input-referred supply rejection at 50 Hz at every
corner, measured on the ac bench as the differential gain over the gain from VDD. The first cut,
with Cs from AZ to VSS, gave about 10 dB, because AZ held still while VMID moved with VDD/2.

## 1. Attempts

Each attempt below was run with `signoff sim` on the ac bench, on the extracted core unless
named otherwise. The results are listed below.

| No. | Change | typ | slow | fast | Run |
|---|---|---|---|---|---|
| 1 | Cs split, 100 units from AZ to VDD and 100 to VSS, so AZ follows VDD/2 as VMID does (kept) | 53.2 dB | 60.2 dB | 43.8 dB | signoff sim ac, each corner |
| 2 | 5 pF from VB to VDD, then from VB to VSS (bench-level scratch capacitors, schematic core) | | | 44.9 and 44.8 dB | scratch copy of the ac deck at fast |
| 3 | 2 pF from each input well to VDD (bench-level scratch capacitors) | | | 42.9 dB | scratch copy of the ac deck at fast |
| 4 | Cs 14 pF, 140 units to each rail, for the lower corner, with the wells' substrate diodes | 56.5 dB | 56.9 dB | 44.8 dB | signoff sim ac, each corner |
| 5 | Cs 18 pF and the two-element Rs, for the lower corner and OUT - AZ (kept) | 59.5 dB | 54.8 dB | 45.6 dB | signoff run, CI run of e8383ab |

## 2. Analysis

With VDD driven alone at fast, the scratch deck printed the 50 Hz magnitudes of the inner nodes
per volt of VDD that are listed below.

| Node | Magnitude per volt of VDD |
|---|---|
| INP | 31.4 mV |
| INN | 36.8 mV |
| difference of INP and INN | 5.4 mV |
| AZ - VMID | 0.9 mV |
| VB | 1.26 V |

After attempt 1 the servo contributes about 0.45 mV/V (AZ - VMID through gm_aux/gmb1), about
8 % of the 5.4 mV/V total. The rest comes from the input stage. The common-mode feedback holds the pair's
current by moving VB 1.26 times VDD, the pair's gate-to-well capacitance (about 0.5 pF a well)
carries that onto the wells, and the self-cascode pair and its mirror turn a common-mode move of
the wells into a differential one of about 15 %. VB is stiff (attempt 2 moved nothing), and
capacitance from the wells to VDD only adds to the common-mode drive (attempt 3).

A fix has to make the pair's source and gate move together with VDD against fixed wells, or
reduce the stage's common-mode to differential conversion. Neither is in this stage's plan, so
the row stays open in signoff/pending.
