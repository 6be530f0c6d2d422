# Attempts on OUT - AZ with the wells' substrate junctions

The row out_az requires OUT - AZ, the voltage across the servo's Rs in steady state, to stay
within +/-25 mV at every corner, with the n-well to substrate junction of each Rs well modelled by
the kit's ps2nw diode. Each well is estimated at 18 um2 and 17 um of perimeter until fbnet is
drawn. The out_az bench runs the network alone from the state that reset leaves, with OUT held at
mid-supply, for 1e6 s.

## 1. Attempts

Each attempt was run with `signoff sim signoff/biopotential.toml out_az` at the corner named.
The results are listed below.

| No. | Change | typ | fast | Change of AZ over the second half (typ / fast) |
|---|---|---|---|---|
| 1 | Rs wells' diodes added, fbnet otherwise unchanged | 10.7 mV | 93.9 mV | -36 uV / +44 uV |
| 2 | As 1, BAL widened from 0.42 to 0.7 um (p+ perimeter 2.8 to 4.0 um), so that AZ pushes up about 50 fA more at 70 C, which the ladder carries back towards the wells | -23.0 mV | 51.3 mV | -20 uV / +9 uV |
| 3 | As 1, Cs 14 pF (for the lower corner) | unchanged | unchanged | |
| 4 | Rs of two elements at W = 1.7 um (well 11 um2, 13 um each), Cs 14 pF | 21.0 mV | 22.7 mV | -69 uV / -10 uV |
| 5 | As 4, Cs 18 pF (lower corner 0.61 Hz at fast) and BAL at W = 0.56 um (kept); CI run of e8383ab, slow 178.6 mV (+1.9 uV) | 9.2 mV | 5.8 mV | +22 uV / -9 uV |

Attempt 3 changes no DC current, so it leaves the figure where attempt 1 put it. It is listed
because the lower corner rules out the other direction of the same trade (section 2). Attempts 4
and 5 follow from the analysis below: at a given Rs the error grows as the square of the number of
floating wells, so two elements carry a quarter of it, and the narrower elements' wells are
smaller. With the well error cut, a wider BAL can centre what is left at typ and fast.

## 2. Analysis

The four wells leak about 39 fA each at fast. AZ supplies no DC current, so the leakage comes
down the ladder from OUT. With each half-element at r = Rs / 8 (about 1.4e11 ohm at fast), the
half-elements carry 4, 3, 3, 2, 2, 1, 1 and 0 times a well's current, so OUT - AZ is about
16 x 39 fA x 1.4e11 ohm = 87 mV, as measured.

A balance current of p+ junctions cannot cancel it at more than one temperature. The p+
junctions follow njs = 1.36 and change about 108 times from 27 C to 70 C, while the ps2nw diode
follows n = 1.08 and changes about 366 times. A balance sized to cancel a fraction x of the
leakage at fast leaves (1 - x) of the fast error and adds x times it at typ, so the smallest
worst case over typ and fast is about 35 mV (attempt 2 lies on that line).

The product of the wells' leakage and Rs sets the error, and the lower corner sets Rs Cs. For
the error under 20 mV at fast, Rs must be under about 3.3e11 ohm, so Cs would need about 50 pF for
a corner of 0.5 Hz. Wider elements change the ratio of well area to p+ perimeter by little, since
the well grows with the element. A shorter gate would leave the channel conducting more than the
junctions at 70 C.

The row stays open. The fix lies in a different servo resistor: one whose floating wells take
their leakage from a low-impedance copy of their own potential, or a clocked resistor behind a
continuous pre-filter, whose wells sit at driven nodes.

Attempt 5 meets the row at typ and fast. At slow it reads 178.6 mV, settled: at 0 C the ladder's
Rs is about 1e16 ohm, so the femtoamperes left between S4's n+ diffusions and BAL's p+ at AZ (the
kit's xti is 2 for n+ and 5.2 for p+) and the wells' leakage set OUT - AZ, and a balance sized for
27 C and 70 C is off at 0 C. In the channel the soft window should bound the walk this causes:
OUT leaving +/-59 mV for most of a frame starts a recovery, which sets AZ to OUT again. That was
not simulated, since the servo's time constant at slow is days.
