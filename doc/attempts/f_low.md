# Attempts on the lower corner held by the clock

The rows f_low and f_low_mc require the lower -3 dB frequency within 0.4-0.67 Hz at every corner
(f_low, from the decay of a 0.2 mV step after wake-up) and in each of 40 mismatch samples at slow
and at fast (f_low_mc, from the ac sweep). The channel as built keeps the two-element junction Rs,
whose corner is 5.6 mHz at typ, 0.17 mHz at slow and 0.6 Hz at fast. The attempts below are on a
servo resistor tuned against the clock: two PMOS pseudo-resistor elements whose gates follow their
middle nodes through shifters set by TUNE, and a block rstune whose replica of 40 element devices
sinks a 10 fF reference's charge at AZ's level, at 1024 Hz from the sequencer's ref_clk, and sets
TUNE. The small-signal benches of those attempts ran a transient first and pinned TUNE at its
settled value.

## 1. Attempts

Each attempt was run with `signoff sim signoff/biopotential.toml lowcorner out_az` at the corners
named, without mismatch unless stated. Figures are the ac sweep's lower corner.

| No. | Change | typ | slow | fast | Note |
|---|---|---|---|---|---|
| 1 | pfet_01v8 elements W 0.42 / L 0.5; one lvt NMOS follower (W 0.42 / L 0.5) down from each middle node, sink W 0.42 / L 4 on TUNE; S4 in a p-well on OUT | 0.553 Hz | 0.107 Hz | 2.45 Hz | slow: loop at its ceiling (TUNE 365 mV, X 86 mV above AZ); fast: S4's n+ junctions shunt Rs (failure 53) and TUNE at its floor; out_az -0.06 / +0.006 / -10.5 mV |
| 2 | pfet_01v8_lvt elements W 0.42 / L 4; each gate at the middle node plus a native follower's lift (nfet_03v3_nvt) less an lvt follower's drop; S4 an lvt pfet in element 2's well | 0.467 Hz | 0.412 Hz | 0.691 Hz | five samples: slow 0.196-1.446 Hz, fast 0.489-0.742 Hz; out_az -0.009 / +0.0004 / -3.59 mV; the native device is outside the specification's devices, so the cut was not kept |
| 3 | As 1, sinks and TUNE diode at L 0.5, S4 in element 2's well, longer well buffers; then the native lift of 2 replaced by an lvt nfet W 8 / L 0.15 | - | 0.153 Hz | - | with L 0.5 sinks: slow still at its ceiling (TUNE 345 mV), out_az at fast -26 mV; with the lvt lift: typ 0.406 Hz with the loop at its floor (X 108 mV below AZ), slow 0.153 Hz |

None of the three is in the channel. Beside the range, attempt 1 made every channel transient
about four times dearer (doc/failures.md, 52): in a clean-clone CI run of it the drift bench
overran signoff's 30-minute time-out at every corner, and the whole run was heading for about
two hours, against the 30-minute aim and the two-hour limit (failure 55). The netlists of
attempts 1 and 2 are in the repository's history (attempt 1 as merged at commit 0f4512f and run
whole at 2703df1, attempt 2 at commit c6602ff); attempt 3 was a scratch edit of attempt 1.

## 2. Analysis

The replica copies the element's conduction only while the loop is inside its range, and the
element's needed gate-to-source voltage spans about 0.27 V over the three corners: a pfet_01v8
element at L 0.5 needs about 0.03 V at fast and 0.3 V at slow, an lvt element at L 4 needs its
gate 0.31 V above the middle node at fast and 0.13 V below at slow. A shifter that only lowers the
gate from the middle node (0.33 V at slow) covers one end of either span. The native device of
attempt 2 gave a lift that shrinks at slow as needed, but it is not one of the specification's
devices, and an lvt PMOS follower's lift moves the wrong way (0.05 V at fast, 0.38 V at slow).

The next attempt: a shifter of the specification's devices that can place the gate either side
of the middle node (an lvt PMOS follower whose current TUNE also sets, or a level shift taken
across a resistor-free current mirror), and followers large enough that the 40-sample rows hold
(attempt 2's small followers spread 0.2-1.4 Hz at slow). The gate followers' bodies should sit at
their sources: an NMOS follower on the substrate lifts its Vgs with the middle node's level, and
the element then conducts more one way than the other (failure 50; sine_shift).
