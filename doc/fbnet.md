# Input, feedback and DC-servo network (fbnet)

## 1. Description

The network is `cir/fbnet.sp`, `.subckt fbnet VDD VSS LEADP LEADN INP INN OUT AZ rst rst_b`. Its
ports are listed below.

| Port | Connection |
|---|---|
| VDD, VSS | supplies |
| LEADP, LEADN | lead inputs, on Cin's bottom plates |
| INP, INN | summing nodes, on Cin's top plates |
| OUT | amplifier output, on Cf, Rs and S4 |
| AZ | servo node, on Cs, Rs and S4 |
| rst, rst_b | reset and its complement |

The parts are listed below.

| Part | Devices | Purpose |
|---|---|---|
| Cin | 2 x 400 unit MIMs (4.85 x 4.85 um, 50.0 fF) | 20.0 pF per side, top plate on INP/INN. Twice the first cut's value, for the wells' junction shot noise at 70 C. |
| Cf | 2 x 4 units (INN-OUT, INP-VSS) | Cin/Cf = 100 as a unit count, so the MIM model's dw term cancels. |
| Cs | 360 units on AZ, 180 to VDD and 180 to VSS | 18.0 pF. AZ follows VDD/2 as VMID does (supply rejection). With the two-element Rs, 18 pF puts the lower corner near 0.6 Hz at fast. |
| Precharge | per Rs element two pfet_01v8_lvt 0.42/0.35 in its well, gate rst_b, and two equal dummies on rst | Tie the ladder's inner nodes to OUT in reset, so they do not draw charge from AZ after release. |
| Rw | pfet_01v8 0.42/4, gate = source = well = VDD | Vgs = 0 channel that holds the input wells' DC near VDD. |
| S1, S2 | pfet_01v8_lvt 0.42/0.35, gate rst_b | Pin the wells to VDD in reset and power-down. The drain stripe is shared with Rw. |
| Rs | 2 elements in series, each two pfet_01v8 1.7/1 in an n-well of its own, with gates and well on the element's middle node | Symmetric, with no body effect, and set by the p+/n-well junctions. Two elements, because each floating well's substrate leakage flows down the ladder from OUT (section 2.1). |
| S4 | nfet_01v8 0.42/0.37, gate rst | OUT-AZ in reset, about 6 kohm at every corner. |
| S4D | nfet_01v8 0.42/0.15, source = drain = AZ, gate rst_b | Takes back S4's channel and overlap charge. |
| BAL | pfet_01v8 0.56/0.15 in a VDD well, both diffusions on AZ, gate VDD | p+ leakage up, against S4's and S4D's n+ leakage down and the Rs wells' share. |

## 2. Solutions to the two review problems

### 2.1 Leakage at AZ

Only three things on AZ have a DC bias across them. S4's and S4D's n+ diffusions are
reverse-biased by V(AZ) and pull down, and BAL's p+ diffusions are reverse-biased by
VDD - V(AZ) and pull up. Rs's end diffusion sits in its own element's well, which floats to AZ's
potential, so it carries no DC current.

The n-wells of Rs leak to the substrate as well. The channel models each with the kit's ps2nw
diode (subcircuit fbnet_rs_wells in cir/channel.sp, 11 um2 and 13 um a well as planned). AZ
supplies no DC, so that current comes down the ladder from OUT. At a given Rs the voltage it
leaves across the ladder grows as the square of the number of elements: with four elements of
3.4 um it was 93.9 mV at fast, with two of 1.7 um 22.7 mV, and a wider BAL centres what is left
between typ and fast (doc/attempts/out_az.md; out_az bench).

BAL is sized so that the up and down currents cancel. The n+/p+ ratio drifts by about 8 % from
70 C to 27 C (the kit's xtis is 2 for n+ and 5.2 for p+), so BAL splits the residue between fast
and typ.

### 2.2 Rs linearity

A single pseudo-resistor element would see the whole 150 mV. In this kit a pfet_01v8 element
with Vgs = 0 conducts mainly through its two p+/n-well junctions and not through its channel
(L from 1 to 4 um changes it by 3 % at 70 C). An element is therefore two anti-series diodes
with I = Is tanh(V / 2 njs kT/q), and it compresses. Two elements see 75 mV each at 150 mV
peak; the compression lowers the servo's corner on large signals and is judged at OUT by the
swing_thdn row.

## 3. Measured results

The figures below come from scratch runs in /tmp/fbnet-work with gmin = 1e-18, at the corners
of the architecture. The scratch runs named (for example `ratio_*.sp`) were decks outside the
repository and were not kept. The channel-level figures are in doc/design_review.rst.

These runs were made on the first cut of fbnet (Cin 10 pF, Cf 100 fF, Cs 5 pF to VSS, no ladder
precharge) and were not repeated on the present netlist (Cin 20 pF, Cf 200 fF, Cs 10 pF split
between VDD and VSS, ladder precharged in reset). For the present netlist, the model testbench of
the CI run of commit 7878ef4 fitted Rs at 0 V as 1.1e14 ohm at typ, 3.6e15 ohm at slow (linear,
from a very-low-frequency AC run) and 1.1e12 ohm at fast (datasheet, section 7.1).

| Figure | slow (ss, 0.65 V, 0 C) | typ (tt, 0.70 V, 27 C) | fast (ff, 0.75 V, 70 C) | Run |
|---|---|---|---|---|
| Cin (per side) | 11.58 pF | 10.00 pF | 8.57 pF | `ratio_*.sp` (.ac, INN held) |
| Cin/Cf | 100.000 | 100.000 | 100.000 | `ratio_*.sp` |
| Rs near 0 V | see note 1 | 1.1-1.4e14 ohm | 1.23e12 ohm | `dc_*.sp` (.dc of forced AZ), `iv_*.sp` |
| Rs x Cs (Cs 5.79 / 5.00 / 4.28 pF) | >> 4.2 s | about 600 s | 5.3 s (f_hp 1.6 Hz) | from the two rows above |
| Rs conductance at 150 mV peak / at 0 V | - | 0.82 (static I-V) | 0.95 (10 Hz transient), 0.96 (static) | `sine_fast_*.sp`, `iv_*.sp` |
| Rs rectification, 150 mV peak | - | 1.1 mV (static I-V) | 0.3 mV (10 Hz), 0.6 mV (static) | same |
| AZ - OUT, AZ free on Cs | see note 2 | -7.4 mV | +5.9 mV | `dc_tt_1e-18_1e-20.sp`, `dc_fast_1e-18_1e-20.sp`, `dct_*.sp` |
| AZ - OUT without BAL | - | - | -159 mV (n+ pulls 124 fA) | `dc_nobal.sp` |
| AZ net leakage current | - | -0.06 fA | +4.8 fA | `dc_*.sp` |
| gmin 1e-17 / 1e-19 at fast | | | +5.88 / +5.85 mV, Rs 1.228e12 / 1.224e12 | `dc_fast_1e-17_*.sp`, `dc_fast_1e-19_*.sp` |
| S4's charge on Cs at release | -2.4 uV | -1.5 uV (-1.3 uV with rst_b 1 ns late) | +2.9 uV | `injf_*.sp` |
| S1/S2 charge on INP, INN (common mode) | 6.8 uV | 19.8 uV | 40.8 uV, with INP - INN = 0 | `injf_*.sp` |
| Rw channel alone near 0 V | > 1e16 ohm (below resolution) | > 1e16 ohm | 1.7e14 ohm | `rw_*.sp` |
| INN to VDD near 0 V (Rw + S1, junctions included) | - | 1.9e14 ohm | 1.8e12 ohm | `dc_*.sp` |
| S4 on-resistance (reset) | 6.2 kohm | 6.0 kohm | 6.0 kohm | `rw_*.sp` |

Note 1. At slow every current here is below 1e-17 A. ngspice's operating point does not
converge at the node conductances involved (1e-16 S), and the 10 Hz transient cannot resolve
them. By the junction law Rs is above 1e15 ohm there (about 40x typ), so f_hp is far below the
limit.

Note 2. At slow the DC error builds with an Rs Cs of about 1e4-1e5 s. The operating point does
not converge, and a pseudo-DC transient (`dct_slow.sp`, 1e7 s) did not finish within this cut.
Extrapolating the n+/p+ leakage ratio (1.08 at 70 C, 1.17 at 27 C, 1.19 at 0 C, equal
geometry) puts the error at about -10 mV, and it remains open.

The 10 Hz transient at typ (`sine_tt_*.sp`) does not resolve the conductive current (about
1e-16 A beside 1e-16 A of capacitive current through the ladder's junctions). The typ figures
therefore come from the static I-V, which agreed with the transient at fast within 1 %.

## 4. Unmet and open items

- Rw's channel meets ">= 1e13 ohm near zero volts" (architecture, Blocks table) with 1.7e14 at
  fast. INN's total conductance to VDD at 70 C, however, is set by p+ junctions in the VDD well
  (S1's and Rw's shared stripe, 1.8e12 ohm), and the OTA's own input-well junctions are lower
  still (about 1e11). No p+ diffusion on a summing node can avoid it.
- AZ - OUT tracks the n+/p+ leakage ratio, which moves 8 % from 70 C to 27 C. It is +5.9 mV at
  fast and -7.4 mV at typ, within the 10 mV budget but with little margin, and mismatch of
  junction leakage is not modelled by the kit. Cs has since been doubled to 10 pF and split
  between VDD and VSS (doc/failures.md, 27), and the drift rows of the channel hold it (design
  review, SR1).
- Rs's 18 % conductance change at typ for 150 mV peak is compression, which moves f_hp down. A
  fifth element would bring it near 12 %.
