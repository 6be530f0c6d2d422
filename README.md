# drawbulk-biopotential

A 0.7 V, 40 dB ECG acquisition channel for a wearable patch chip, a hard macro on SKY130: a
capacitively coupled, capacitive-feedback amplifier around a two-stage bulk-driven self-cascode
OTA, 88 nA from VDD at typical, with a power-down pin and a sequenced, auto-zeroing wake-up. This is
the first cut: every block is transistors, simulated as schematics at the three corners; nothing
is drawn yet.

```
 LEADN --(1M bench)--+                                 VDD18 (1.8 V, always on)
                     |  fbnet                          CLK32K --+--[ seq (rtl/seq.sv, d_cosim) ]
                    Cin --+-- INN --------------+      PD ------+        | RST
            S1, Rw to VDD +--Cf-- OUT           |               +--[ swdrv (1.8 V inverters) ]
                                                |  core                   | pd_t pd_b rst_t rst_b
 LEADP --(1M bench)--+                          +--[ ota: bulk-driven self-cascode pair,        ]--+-- OUT --> 1 pF + 1 pF
                    Cin --+-- INP --------------+  [ aux (servo) pair, stage 2, Cc (+Cc2 reset) ]  |
            S2, Rw to VDD +--Cf-- VSS              [ cmfb: replicas on INP, INN -> VB           ]  |
                                                          ^ AZ            ^ VMID                   |
                      servo: OUT --Rs--+-- AZ --Cs-- VSS  |  S4: OUT-AZ in reset                   | clamp (PD)
 IBIAS (5 nA) --[ bias: nA mirror, VMID, PD gating, IBIAS open in PD, output clamp ]---------------+
```

OUT = VMID + 100 x (LEADP - LEADN) in band.

## Results

Every figure is from the schematic (no layout is extracted yet), taken by `signoff run
signoff/biopotential.toml` in the CI run of this commit (`make test` on a clean clone; `signoff
sim` at one corner gives the same figures). Limits are the specification's (locked) or, for the
last three rows, the project's own (design review). Rows marked pending are listed with their
reasons in `signoff/pending`.

| Row (bench) | Limit | typ (tt, 0.70 V, 27 C) | slow (ss, 0.65 V, 0 C) | fast (ff, 0.75 V, 70 C) |
|---|---|---|---|---|
| Gain at 10 Hz (ac) | 39-41 dB | 39.96 | pending: no DC solution | 40.13 |
| Gain at 100 Hz (ac) | 39-41 dB | 39.80 | pending: no DC solution | 39.88 |
| Upper -3 dB (ac) | >= 250 Hz | 507 | pending: no DC solution | 558 |
| Noise 0.5-250 Hz, .noise estimate (noise) | <= 60 uVrms | 33.6 | 37.4, around the failed operating point: not trusted | 35.6; with the hand estimate of well-junction shot noise (27) 45 |
| Active current, bench bias excluded (iq) | <= 150 nA at typ | 87.6 | | |
| Power-down current, bench bias included (pd) | <= 10 nA at fast | | | 4.67 |
| Wake-up, 300 mV offset, sequencer in d_cosim (wake) | <= 5 ms at slow | 1.06 | 0.52 | 4.75 |
| Start-up of the bias branches (wake) | <= 2 ms | 0.082 | 0.31 | 0.071 |
| CMRR at 50 Hz, worst of 40 mismatch samples, transient after wake-up (cmrr) | >= 40 dB at slow | | 64.9 | |
| Transient gain, 10 Hz, 1.5 mV peak, whole channel (func) | 39-41 dB | 39.95 | 39.93 | 40.09 |
| Phase margin, run (stab) | >= 45 deg | 89.9 | pending | 89.5 |
| Phase margin, auto-zero loop in reset (stab) | >= 45 deg | 62.6 | pending | 62.7 |
| OUT - VMID 10 ms after PD falls (wake) | +/-10 mV | 3.4 | 1.1 | 9.9 |
| OUT - VMID at the run-state operating point (ac) | +/-10 mV | 8.2 | pending | -5.3 |
| DC across the servo's Rs (ac) | +/-25 mV | 7.4 | pending | -5.9 |
| Noise, stretch (noise) | <= 30 uVrms at typ | 33.6, missed | | |
| Function at 0.60 V, stretch (func, ac) | 39-41 dB, >= 250 Hz | 39.90 dB, 490 Hz | | |

Also from that run: over the 40 mismatch samples at slow, OUT - VMID 3 ms after reset ends spans
-15.0 to +18.8 mV (sigma 9.1 mV). At slow the run state has no DC solution in ngspice (the wells and
the servo node hold what reset left them, through about 1e-19 S), so the .ac and .noise benches
there are pending; the transient benches (func, wake, cmrr) start from power-down and are valid.

Not yet built (the later stages of the plan, listed in `signoff/pending`): the core's layout, the
Verilog-A model and its ECG record, the sequencer's bench, reset test and flow, the planted
faults and the datasheet. The whole `make test` (pytest, then `signoff run`) took 965 s on 8
cores in the final CI run on a clean clone (544 s in an earlier run of the same design),
most of it the 40 transient CMRR samples.

## Set-up

    make          # builds the sequencer for d_cosim, runs every bench at typical, prints the table (about 5 min)
    make test     # what CI runs: pytest, `signoff run` on every configuration in signoff/, pending

Tools this project needs: ngspice 45 with XSPICE's d_cosim and ivlng, Icarus Verilog, Python 3 with
numpy (pytest for the tests), the SKY130 kit in `$PDK_ROOT`, and `signoff`, the project's
sign-off command. signoff's last line is its verdict: only `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that everything that failed is on the pending list. `.ci/run` installs what is missing
and runs `make test`.

## Ports

| Port | Dir | Domain | Meaning |
|---|---|---|---|
| VDD | supply | 0.65-0.75 V | analog supply |
| VDD18 | supply | 1.8 V | always-on domain: sequencer and switch drivers |
| VSS | ground | both | |
| LEADP, LEADN | in | analog | electrodes, AC-coupled on chip (10 pF MIM each) |
| OUT | out | analog | VMID + signal; held at VSS while PD is high |
| IBIAS | in | analog | 5 nA reference sunk by the macro; high-impedance while PD is high |
| CLK32K | in | 1.8 V | 32.768 kHz clock |
| PD | in | 1.8 V | power-down, high = off. **PD must be high while VDD, VDD18, IBIAS and CLK32K come up, and fall only once they are valid**: the sequencer's flops have no power-on reset, and only PD high sets them. A channel whose PD is tied low from power-up may never be reset (OUT at a rail, the wells far from VDD); no power-on reset is built. |

## Where things are

`cir/` one block a file (ota, cmfb, core, fbnet, bias, swdrv, channel), `rtl/` the sequencer,
`benches/` the ngspice decks, `meas/` the Python measurements (tests in `tests/`),
`signoff/` the configuration, the locked limits' copy and the pending list, `doc/` the design
notes: `review.md` (design-review findings and the runs that answer them), `failures.md` (design
failures met), `gmin-crossing.md` (generated), `fbnet.md`, `seq.md`, `meas.md`.
