# Input, feedback and DC-servo network (fbnet)

## 1. Description

The network is `cir/fbnet.sp`, `.subckt fbnet VDD VSS LEADP LEADN INP INN OUT AZ rst rst_b TUNE VBO
M1 M2 N1 W1 W2`. Its ports are listed below.

| Port | Connection |
|---|---|
| VDD, VSS | supplies |
| LEADP, LEADN | lead inputs, on Cin's bottom plates |
| INP, INN | summing nodes, on Cin's top plates |
| OUT | amplifier output, on Cf, Rs and S4 |
| AZ | servo node, on Cs, Rs and S4 |
| rst, rst_b | reset and its complement |
| TUNE | gate of the Rs followers' sinks, from rstune |
| VBO | the nA mirror's gated gate voltage, bias of the well buffers |
| M1, M2, N1 | Rs's middle nodes and the node between its elements (bench pins, noise sources) |
| W1, W2 | Rs's wells, driven by the buffers (their substrate diodes sit in cir/channel.sp) |

The parts are listed below.

| Part | Devices | Purpose |
|---|---|---|
| Cin | 2 x 400 unit MIMs (4.85 x 4.85 um, 50.0 fF) | 20.0 pF per side, top plate on INP/INN. Twice the first cut's value, for the wells' junction shot noise at 70 C. |
| Cf | 2 x 4 units (INN-OUT, INP-VSS) | Cin/Cf = 100 as a unit count, so the MIM model's dw term cancels. |
| Cs | 360 units on AZ, 180 to VDD and 180 to VSS | 18.0 pF. AZ follows VDD/2 as VMID does (supply rejection). With the two-element Rs, 18 pF puts the lower corner near 0.6 Hz at fast. |
| Rw | pfet_01v8 0.42/4, gate = source = well = VDD | Vgs = 0 channel that holds the input wells' DC near VDD. |
| S1, S2 | pfet_01v8_lvt 0.42/0.35, gate rst_b | Pin the wells to VDD in reset and power-down. The drain stripe is shared with Rw. |
| Rs | 2 elements in series, each two pfet_01v8 0.42/0.5 in an n-well of its own, sources on the element's middle node M | Minimum diffusions, so the junctions conduct about half the target at fast; the channel sets the rest. |
| Followers | per element an nfet_01v8_lvt 0.42/0.5 follower from M to the gates, sink nfet_01v8 0.42/4 on TUNE; gates pulled to VSS in reset | The element's Vsg is the follower's Vgs, which rstune's replica sets; in reset the elements conduct hard and the ladder follows OUT. |
| Well buffers | per element a 5-transistor OTA (lvt pair 1/4, lvt load 0.42/8, tail from VBO) in unity gain, M to W | The well sits at M and its substrate leakage comes from the buffer, not down the ladder. |
| S4 | nfet_01v8 0.42/0.37, gate rst, in an isolated p-well on OUT | OUT-AZ in reset. Its AZ diffusion faces a p-well at OUT's level, so it carries no DC current in the run. |
| S4D | nfet_01v8 0.42/0.15, source = drain = AZ, gate rst_b, same p-well | Takes back S4's channel and overlap charge. |

## 2. The servo resistor tuned against the clock

The junction-conducting Rs of the earlier cut spanned 1.1e12 ohm at fast to 3.6e15 ohm at slow,
so the lower corner followed temperature and process over three decades. The present Rs is set by
its channels: each element's gate sits one follower Vgs below its middle node, and rstune
(cir/rstune.sp) holds 40 copies of the element device at AZ's level, saturated, with their gates
on an identical follower. A 10 fF MIM charged to VDD and emptied into the replica's node X each
period of the sequencer's 1024 Hz ref_clk delivers C f (VDD - X), and an integrator that holds X
at AZ sets TUNE, the gate of every follower's sink, so that the replica sinks exactly that. An
element device then conducts I_ref / (40 Vt) at zero volts, and Rs is 4 x 40 Vt / I_ref, about
1e12 ohm. Clocked parts live only in the reference; the signal path is continuous.

No diffusion on AZ sees a voltage in the run: S4 and its dummy sit in a p-well on OUT, element
2's end diffusion faces its own well, which a buffer holds at M2, and the Rs wells' substrate
leakage comes from the buffers. OUT - AZ in steady state is then the buffers' offset times the
diffusions' junction conductance (out_az, a DC solve with TUNE pinned).

The loop's range is the open problem. The element needs about 0.03 V of Vsg at fast and 0.3 V at
slow, and a follower that only lowers the gate from a middle node at 0.33 V cannot reach the slow
end (doc/attempts/f_low.md). The followers' bodies sit on the substrate, so their Vgs rises with
the middle node and an element conducts more one way than the other (doc/failures.md, 50).

## 3. Measured results

The figures of the tuned network are in the README's table (CI run) and doc/attempts/f_low.md
(runs of each cut). The scratch runs of the first, junction-conducting cut (Cin 10 pF, Cs 5 pF,
ladder precharge) that this section held before no longer describe the netlist and were removed.

## 4. Unmet and open items

- The tuning loop is out of range at slow and fast (f_low and f_low_mc pending).
- The gate followers' body effect makes the elements asymmetric (sine_shift).
- The well buffers' offset (7 mV at fast) leaves OUT - AZ outside +/-5 mV at fast.
