# drawbulk-biopotential

A 0.7 V, 40 dB ECG acquisition channel for a wearable patch chip, a hard macro on SKY130: a
capacitively coupled, capacitive-feedback amplifier around a two-stage bulk-driven self-cascode
OTA, with a power-down pin, a sequenced, auto-zeroing wake-up and automatic overload recovery (a
window detector on OUT and the sequencer rerun the auto-zero when OUT rails or parks away from
mid-supply). Every block is transistors; the core (OTA and common-mode network) is drawn in Magic
Tcl (layout/core.tcl, 19,395 um2, DRC and LVS clean) and the channel's benches simulate its
capacitance extraction, while fbnet, bias, swdrv and ovl are still schematics. The servo resistor
is still junction-conducting, so the lower corner follows temperature (5.6 mHz at typ): a resistor
tuned against the clock was built and measured but is not yet in the channel (doc/attempts/f_low.md).

```
 LEADN --(1M bench)--+                                 VDD18 (1.8 V, always on)
                     |  fbnet                          CLK32K --+--[ seq: wake-up, recovery (rtl/seq.sv, d_cosim) ]
              Cin 20p --+-- INN --------------+        PD ------+   AREC --+       | RST   ^ OVH OVS    --> OVL
            S1, Rw to VDD +--Cf-- OUT         |                 +--[ swdrv: 1.8 V inverters, level shifters ]
                                              |  core (drawn)             | pd_t pd_b rst_t rst_b   ^ oh os
 LEADP --(1M bench)--+                        +--[ ota: bulk-driven self-cascode pair,        ]--+-- OUT --> 1 pF + 1 pF
              Cin 20p --+-- INP --------------+  [ aux (servo) pair, stage 2, Cc (+Cc2 reset) ]  |
            S2, Rw to VDD +--Cf-- VSS            [ cmfb: replicas on INP, INN -> VB           ]  +--[ ovl: hard and soft windows ]
                                                        ^ AZ            ^ VMID                   |     around VMID -> oh os
    servo: OUT --Rs (junction ladder, precharged in reset)--+-- AZ --Cs-- VDD, Cs-- VSS           | clamp (PD)
           S4: OUT-AZ in reset                                                                   |
 IBIAS (5 nA) --[ bias: nA mirror, VMID, PD gating, IBIAS open in PD, output clamp, VBO ]--------+
```

OUT = VMID + 100 x (LEADP - LEADN) in band.

## Results

Every figure below is from `signoff run signoff/biopotential.toml` in the CI run of commit
8990ce3's tree (`bash .ci/run` on a clean clone, exit 0, `make test` 889 s on 8 cores; rerun on
1afeb31 with the same figures, 869 s), with the
core simulated from its extracted layout (capacitance only) and fbnet, bias, swdrv and ovl as
schematics; signoff's own status words read "on the schematic" for these rows because not
every block is drawn. Rows marked model come from the Verilog-A model fitted at the same corner,
and rows of the sequencer from its RTL, its synthesised netlist or its routed layout. Every
transient bench runs the sequencer in d_cosim with AREC high. Limits are the specification's
(locked) or the project's own (design review; marked own). Rows not met are listed with their
reasons in `signoff/pending`.

| Row (bench) | Limit | typ (tt, 0.70 V, 27 C) | slow (ss, 0.65 V, 0 C) | fast (ff, 0.75 V, 70 C) |
|---|---|---|---|---|
| Gain at 10 Hz (ac) | 39-41 dB | 39.95 | 39.94 | 40.04 |
| Gain at 100 Hz (ac) | 39-41 dB | 39.75 | 39.69 | 39.75 |
| Upper -3 dB (ac) | >= 250 Hz | 454 | 407 | 482 |
| Noise 0.5-250 Hz, .noise with junction shot noise (noise) | <= 60 uVrms | 34.0 | 34.5 | 44.4 |
| Active current, bench bias excluded (iq) | <= 150 nA at typ | 87.2 | | |
| Power-down current (pd) | <= 10 nA at fast | | | 4.80 |
| Wake-up, 300 mV offset, sequencer in d_cosim (wake) | <= 5 ms at slow; own: <= 3 ms every corner | 2.88 | 2.69 | 2.99 |
| Start-up of the bias branches (wake) | <= 2 ms | 0.107 | 0.72 | 0.086 |
| CMRR at 50 Hz, worst of 40 mismatch samples (cmrr) | >= 40 dB at slow | | 57.5 | |
| Transient gain, 10 Hz, 1.5 mV peak (func) | 39-41 dB | 39.95 | 39.93 | 40.04 |
| Phase margin, run (stab) | >= 45 deg | 91.1 | 90.9 | 91.0 |
| Phase margin, auto-zero loop in reset (stab) | >= 45 deg | 54.2 | 53.1 | 56.0 |
| Model against transistors, upper -3 dB error (model) | <= 10 % | 0.85 | 0.68 | 4.1 |
| R-wave gain of a 10 s synthetic ECG, model (ecg) | 39-41 dB at typ | 39.99 | | |
| Sequencer bench around the model, failures (seq_tb) | 0 | 0 | | |
| Unknown outputs after PD, RTL and gate level (seq_reset) | 0 | 0 | | |
| Routing violations, stock OpenROAD flow (seq_flow) | 0 | 0 | | |
| Setup / hold slack, slow and fast Liberty, 5 % derate (seq_flow) | >= 0 ns | 24411 / 0.152 | | |
| Own: OUT - VMID 10 ms after PD falls (wake) | +/-10 mV | 0.61 | 0.66 | 0.82 |
| Own: OUT - VMID 10 ms after PD falls, each of 40 mismatch samples (wake) | +/-30 mV at slow | | -37.7 to +15.0, pending | |
| Own: OUT - VMID, worst of 10 ms-2 s (drift) | +/-10 mV | 1.60 | -4.28 | 8.51 |
| Own: OUT - AZ across Rs, worst of 10 ms-2 s (drift) | +/-25 mV | 1.10 | -4.93 | 7.45 |
| Own: clock ripple at OUT, peak to peak over 1.9-2.0 s, drift removed (drift) | <= 0.5 mV | 0.031 | 0.018 | 0.089 |
| Own: largest line of OUT below 250 Hz over 1.9-2.0 s (drift) | <= 0.1 mV | 0.008 | 0.005 | 0.034 |
| Own: OUT - AZ in steady state, wells' junctions included (out_az, 1e6 s run) | +/-5 mV | 9.2, pending | 178.6, pending | 5.8, pending |
| Own: lower -3 dB frequency, decay of a 0.2 mV step (lowstep) | 0.4-0.67 Hz | no figure (6.6 % decay in 0.435 s), pending | no figure (4.0 %), pending | 0.521 |
| Own: lower -3 dB frequency, each of 40 mismatch samples (lowcorner, ac) | 0.4-0.67 Hz at slow and fast | | 0.00011 to 0.00018, pending | 0.432 to 0.650 |
| Own: shift of OUT's mean under the 150 mV-peak 10 Hz sine (false_recovery) | +/-10 mV | -1.5 | 0.5 | 5.3 |
| Own: recovery, 50 mV step to OUT within 2.5 mV of its settled value (recovery) | <= 200 ms | 34.1 | 33.8 | 80.3 |
| Own: parked baseline, 1.5 mV step to OUT within +/-20 mV of VMID (baseline) | <= 2 s | 0.50 | 0.50 | 1.03 |
| Own: recovery events, 150 mV-peak sine 0.1-1.1 s, then 2 s of ECG beats (false_recovery) | 0 | 0 | 0 | 0 |
| Own: hard window edges around VMID, inner / outer (ovl) | >= 180 / <= 250 mV | 206 / 222 | 184 / 214 | 224 / 248 |
| Own: soft window edges around VMID, inner / outer (ovl) | >= 40 / <= 100 mV | 65 / 76 | 59 / 70 | 75 / 88 |
| Own: window detector current from VDD (ovl) | <= 5 nA | 2.78 | 1.71 | 3.46 |
| Own: harmonics and noise at 150 mV peak, 10 Hz (func) | <= 1 % | 0.062 | 0.104 | 0.185 |
| Own: supply rejection at 50 Hz (ac) | >= 60 dB | 59.5, pending | 54.8, pending | 45.6, pending |
| Noise, stretch (noise) | <= 30 uVrms at typ | 34.0, missed | | |
| Function at 0.60 V, stretch (func, ac) | 39-41 dB, >= 250 Hz | 39.90 dB, 439 Hz | | |

The drawn core alone (`signoff run signoff/core.toml`, same CI run) ends in SIGNOFF PASS: KLayout
and Magic DRC clean, netgen LVS match, open-loop gain at 10 Hz with the channel's loads
72.8 to 73.8 dB over the three corners (own row, >= 67 dB), and the planted merged-well fault is caught by
LVS. The channel's configuration ends in SIGNOFF OPEN (all that failed is pending) and catches
its five planted faults: half of INN's Cin on LEADP (gain_10hz), Cf of three units (model_ecg,
through the fitted model), a sequencer counter that stops one short and a recovery whose count
never ends (seq_bench), and the window detector's high-side inputs swapped (recovery).

Open, with reasons in `signoff/pending`: the lower corner (the servo resistor is still
junction-conducting: 5.6 mHz at typ, 0.17 mHz at slow; a resistor tuned against the clock was built
in three attempts and kept out of the channel, doc/attempts/f_low.md), OUT - AZ against the
tightened +/-5 mV at every corner, OUT - VMID over the 40 mismatch samples at slow (one sample at
-37.7 mV), supply rejection at every corner, 269 nA from VDD at fast (the VMID divider), the
step crossing (not run), and the power-on reset (waived by the power-up rule). The sequencer's 41
flops leak about 139 nA from VDD18 at fast by the Liberty files (doc/seq.md); no row judges VDD18
yet. The datasheet, doc/datasheet.md, gives the figures of its own run, the lower corner,
overload recovery, offset, area and the main curves; it was not regenerated from this run.

## Set-up

    make          # builds the sequencer, the model and the core, runs every bench at typical, prints the table
    make test     # what CI runs: pytest, `signoff run` on every configuration in signoff/, pending

Outside CI: `make crossings`, `make mismatch`, `make gmin-crossing`, `make step-crossing` (the long
transients again at half their largest step into doc/step-crossing.md; not yet run), `make layout-png`, `make
datasheet-runs` and `make datasheet` (doc/datasheet.md's generated tables and plots, from a run
folder: `make datasheet RUN=.../build/signoff/biopotential`).

Tools this project needs: ngspice 45 with XSPICE's d_cosim and ivlng, Icarus Verilog, OpenVAF,
Magic, netgen, KLayout, Yosys and OpenROAD with the stock flow in `$FLOW_HOME`, Python 3 with numpy
and matplotlib (pytest for the tests), the SKY130 kit in `$PDK_ROOT`, and `signoff`, the
project's sign-off command. signoff's last line is its verdict: only `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed is on the pending list. `.ci/run` installs
what is missing and runs `make test`.

## Ports

| Port | Dir | Domain | Meaning |
|---|---|---|---|
| VDD | supply | 0.65-0.75 V | analog supply |
| VDD18 | supply | 1.8 V | always-on domain: sequencer and switch drivers |
| VSS | ground | both | |
| LEADP, LEADN | in | analog | electrodes, AC-coupled on chip (20 pF MIM each) |
| OUT | out | analog | VMID + signal; held at VSS while PD is high |
| IBIAS | in | analog | 5 nA reference sunk by the macro; high-impedance while PD is high |
| CLK32K | in | 1.8 V | 32.768 kHz clock |
| AREC | in | 1.8 V | automatic overload recovery on (high, the normal mode); low: OUT stays railed after an overload until PD is pulsed |
| OVL | out | 1.8 V | high while a recovery reset runs (80 clock periods, 2.44 ms), so a converter can mark its samples |
| PD | in | 1.8 V | power-down, high = off. **PD must be high while VDD, VDD18, IBIAS and CLK32K come up, and fall only once they are valid**: the sequencer's flops have no power-on reset, and only PD high sets them. A channel whose PD is tied low from power-up may never be reset (OUT at a rail, the wells far from VDD); no power-on reset is built. |

## Where things are

`cir/` one block a file (ota, cmfb, core, fbnet, bias, swdrv, ovl, channel), `layout/` the core's Magic
Tcl script, `model/` the Verilog-A model and its fit from block runs, `rtl/` the sequencer and its
reset test, `flow/` the sequencer's OpenROAD flow script and constraints, `faults/` the planted
faults, `sweeps/` the crossing, mismatch and datasheet sweeps, `benches/` the ngspice decks,
`meas/` the Python measurements (tests in `tests/`), `signoff/` the configuration, the locked
limits' copy and the pending list, `doc/` the datasheet (`datasheet.md`, its plots `ds_*.png`
and generator `datasheet.py`) and the design notes: `design_review.rst` (design-review findings
and the runs that answer them), `failures.md` (design failures met), `attempts/` (recorded
attempts at unmet rows), `crossings.md`, `mismatch.md` and `gmin-crossing.md` (generated),
`core_layout.png`, `fbnet.md`, `seq.md`, `meas.md`.
