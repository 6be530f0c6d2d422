# drawbulk-biopotential: 0.7 V, 40 dB ECG acquisition channel

## 1. Description

The channel is a hard macro on SKY130 that amplifies the differential voltage between two ECG
electrodes by 100 (40 dB) and presents it at OUT around the mid-supply level VMID. It runs from a
0.65-0.75 V analog supply and draws about 84 nA at typical. A power-down pin turns it off, and a
small sequencer in the 1.8 V always-on domain runs an auto-zeroing wake-up when the pin is
released.

The amplifier is capacitively coupled. Each electrode drives a 20 pF MIM input capacitor (Cin)
onto a summing node, and a 200 fF feedback capacitor (Cf) closes the loop from OUT, so the gain is
Cin/Cf. The summing nodes are the n-wells of a bulk-driven, self-cascode PMOS input pair. A common-mode
network (cmfb) sets the pair's
gate bias from the input common mode, and a second stage with Miller compensation drives OUT.

OUT's DC level is held by a servo. A high-value resistor (Rs, two pairs of pfet junctions in
their own wells) and an 18 pF capacitor (Cs, half to VDD and half to VSS) low-pass OUT onto the
node AZ, and an auxiliary pair inside the OTA compares AZ with VMID and moves OUT until the two
agree. This loop sets the lower corner of the pass band. During reset, a switch ties AZ to OUT (auto-zero), switches hold both summing nodes
at VDD, and a second compensation capacitor (Cc2) keeps that loop stable. A window detector on
OUT (ovl) lets the sequencer rerun that reset by itself when OUT rails or parks away from VMID
(automatic overload recovery, section 6).

The block diagram below shows the signal path and the control of the channel.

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

In the pass band, OUT = VMID + 100 x (LEADP - LEADN). The 1 Mohm lead resistances and the 2 pF
load are those of the testbenches and are not part of the macro.

## 2. Pins

The macro's pins are listed below. The analog top is the subcircuit channel (cir/channel.sp),
and CLK32K and AREC enter the sequencer, whose RST output drives the channel and which reads
the channel's window flags OVH and OVS.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD | supply | 0.65-0.75 V | Analog supply |
| VDD18 | supply | 1.8 V | Always-on domain of the sequencer and the switch drivers |
| VSS | ground | both | Ground and substrate |
| LEADP | input | analog | Non-inverting electrode input, AC-coupled on chip by 20 pF |
| LEADN | input | analog | Inverting electrode input, AC-coupled on chip by 20 pF |
| OUT | output | analog | VMID + 100 x (LEADP - LEADN) in band, held at VSS while PD is high |
| IBIAS | input | analog | 5 nA reference current sunk by the macro, high-impedance while PD is high |
| PD | input | 1.8 V | Power-down, high = off |
| CLK32K | input | 1.8 V | 32.768 kHz clock of the sequencer |
| AREC | input | 1.8 V | Automatic overload recovery on (high, the normal mode) |
| OVL | output | 1.8 V | High while a recovery reset runs (80 clock periods) |
| RST | internal | 1.8 V | Sequencer's reset to the channel, high while PD is high, for 80 clock periods after PD falls, and during a recovery |
| OVH, OVS | internal | 1.8 V | Window flags from ovl to the sequencer: OUT outside the hard and the soft window |

## 3. Operating conditions

The channel is specified over the conditions below. The three corners of section 4 sit at the
edges of this range.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 0.65 | 0.70 | 0.75 | V |
| VDD18 | 1.60 | 1.80 | 1.95 | V |
| Temperature | 0 | 27 | 70 | C |
| IBIAS reference current | | 5 | | nA |
| CLK32K frequency | | 32.768 | | kHz |
| Electrode source resistance (testbenches) | | 1 | | Mohm |
| Load on OUT (testbenches) | | 2, fixed | | pF |

Every figure holds with the converter's 1 pF sampling capacitor as a fixed load. A sampling
capacitor that is reset between samples kicks OUT, which does not settle within one CLK32K
period. The tracking time that such a converter needs is not characterised.

The corners are typ (tt, 0.70 V, 27 C), slow (ss, 0.65 V, 0 C, high resistors and capacitors) and
fast (ff, 0.75 V, 70 C, low resistors and capacitors).

### 3.1 Power-up rule

PD must be high while VDD, VDD18, IBIAS and CLK32K come up, and must fall only once they are
valid. The sequencer's flops have no power-on reset, and only PD high sets them. A channel whose
PD is tied low from power-up may never be reset, which leaves OUT at a rail and the input wells far
from VDD. Every transient testbench powers up with PD high. No power-on reset is built.

## 4. Electrical characteristics

The figures in this section come from the sign-off run named below. In every channel testbench
the core (OTA and cmfb) is simulated from the capacitance extraction of its drawn layout, while
fbnet, bias, swdrv and ovl are schematics. This is marked "core extracted" in the tables. Rows marked
"model" come from the Verilog-A model and rows of the sequencer from its RTL or gate-level
netlist.

<!-- generated by make datasheet (doc/datasheet.py): run; do not edit -->
The run is signoff run signoff/biopotential.toml in the CI run of commit e8383ab, and its verdict is SIGNOFF OPEN.
<!-- end of generated block run -->

The table below gives every row of the sign-off configuration at each corner where it is judged.
Limits are those of the specification, except in rows marked "own", which are the project's.
Stretch rows are printed but gate nothing.

<!-- generated by make datasheet (doc/datasheet.py): results; do not edit -->
| Row | Limit | Netlist | typ | slow | fast | Status |
|---|---|---|---|---|---|---|
| Gain at 10 Hz (ac) | 39 to 41 dB | core extracted | 39.95 | 39.94 | 40.04 | met |
| Gain at 100 Hz (ac) | 39 to 41 dB | core extracted | 39.75 | 39.69 | 39.75 | met |
| Upper -3 dB frequency (ac) | >= 250 Hz | core extracted | 453.8 | 407.4 | 482.0 | met |
| Input-referred noise, 0.5-250 Hz (noise) | <= 60 uVrms | core extracted | 34.00 | 34.46 | 44.39 | met |
| Active current from VDD (iq) | <= 150 nA | core extracted | 87.16 |  |  | met |
| Power-down current from VDD (pd) | <= 10 nA | core extracted |  |  | 4.798 | met |
| Wake-up time (wake) | <= 5 ms | core extracted |  | 2.686 |  | met |
| CMRR at 50 Hz, worst of 40 samples (cmrr) | >= 40 dB | core extracted |  | 57.48 (worst of 40) |  | met |
| Transient gain, 10 Hz sine, typ alone (func) | 39 to 41 dB | core extracted | 39.95 |  |  | met |
| Transient gain, 10 Hz sine (func) | 39 to 41 dB | core extracted | 39.95 | 39.93 | 40.04 | met |
| Phase margin, run (stab) | >= 45 deg | core extracted | 91.10 | 90.92 | 90.97 | met |
| Phase margin, auto-zero loop in reset (stab) | >= 45 deg | core extracted | 54.20 | 53.14 | 56.05 | met |
| Start-up of the bias branches (wake) | <= 2 ms | core extracted | 0.1071 | 0.7210 | 0.08641 | met |
| Model error, upper -3 dB frequency (model) | <= 10 % | model | 0.8506 | 0.6778 | 4.141 | met |
| ECG record, R-wave gain (ecg) | 39 to 41 dB | model | 39.99 |  |  | met |
| Sequencer bench failures (seq_tb) | <= 0 | RTL | 0 |  |  | met |
| Sequencer outputs unknown after reset (seq_reset) | <= 0 | RTL and gate level | 0 |  |  | met |
| Sequencer routing violations (seq_flow) | <= 0 | gate level | 0 |  |  | met |
| Sequencer setup slack (seq_flow) | >= 0 ns | gate level | 24,411 |  |  | met |
| Sequencer hold slack (seq_flow) | >= 0 ns | gate level | 0.1485 |  |  | met |
| Input-referred noise, stretch (noise) | <= 30 uVrms | core extracted | 34.00 |  |  | stretch, missed |
| Transient gain at 0.60 V, stretch (func) | 39 to 41 dB | core extracted | 39.90 at 0.6 V |  |  | stretch, met |
| Upper -3 dB frequency at 0.60 V, stretch (ac) | >= 250 Hz | core extracted | 439.5 at 0.6 V |  |  | stretch, met |
| Wake-up time, every corner, own (wake) | <= 3 ms | core extracted | 2.882 | 2.686 | 2.987 | met |
| OUT - VMID 10 ms after PD falls, own (wake) | +/-10 mV | core extracted | 0.6060 | 0.6834 | 0.8138 | met |
| OUT - VMID, worst of 10 ms to 2 s, own (drift) | +/-10 mV | core extracted | 5.186 | -1.953 | 8.576 | met |
| OUT - AZ across Rs, worst of 10 ms to 2 s, own (drift) | +/-25 mV | core extracted | 4.692 | -2.601 | 7.505 | met |
| Harmonics and noise of OUT at 150 mV peak, 10 Hz, own (func) | <= 1 % | core extracted | 0.06205 | 0.1045 | 0.1853 | met |
| Supply rejection at 50 Hz, input-referred, own (ac) | >= 60 dB | core extracted | 59.50 | 54.76 | 45.64 | pending |
| Hard window: smallest of its four edges, OUT - VMID, slow sweep up and down (overload recovery), own (ovl) | >= 180 mV | core extracted | 206.0 | 183.8 | 224.1 | met |
| Hard window: largest of its four edges, own (ovl) | <= 250 mV | core extracted | 221.7 | 214.5 | 248.1 | met |
| Soft window: smallest of its four edges (second review P3), own (ovl) | >= 40 mV | core extracted | 64.84 | 58.60 | 74.94 | met |
| Soft window: largest of its four edges, own (ovl) | <= 100 mV | core extracted | 76.29 | 69.82 | 88.14 | met |
| VDD current of the detector and its bias, run state, worst of OUT inside and beyond the windows, own (ovl) | <= 5 nA | core extracted | 2.781 | 1.707 | 3.459 | met |
| 1.8 V flags OVH, OVS while OUT is beyond both windows, lowest, against VDD18, own (ovl) | >= 90 % | core extracted | 100.0 | 100.0 | 100.0 | met |
| 1.8 V flags with OUT at VMID and in power-down, highest, against VDD18, own (ovl) | <= 10 % | core extracted | 0.0000001841 | 0.00000007644 | 0.000001478 | met |
| After a 50 mV differential step at the leads, OUT within 2.5 mV of its settled value (stage-4 review P3), own (recovery) | <= 200 ms | core extracted | 34.04 | 33.81 | 80.03 | met |
| After a 1.5 mV electrode step, OUT back within +/-20 mV of VMID (stage-4 review P3: the soft window), own (baseline) | <= 2 s | core extracted | 0.4980 | 0.4980 | 1.038 | met |
| Recovery events with a 150 mV-peak 10 Hz sine for 1.1 s, then 2 s of 1 mV R waves at 72 a minute, own (false_recovery) | <= 0 | core extracted | 0 | 0 | 0 | met |
| OUT - VMID 10 ms after PD falls, 300 mV electrode offset, each of 40 fixed-seed mismatch samples (design review R9, R12), own (wake) | +/-30 mV | core extracted |  | -37.73 (worst of 40) |  | pending |
| OUT - AZ across the servo's Rs in steady state, junction leakage included (the wells' substrate diodes), own (out_az) | +/-25 mV | core extracted | 9.210 | 178.6 | 5.825 | pending |
| Lower -3 dB frequency of the channel (the ECG monitoring band's limit), own (lowcorner) | <= 0.67 Hz | core extracted | 0.005575 | 0.0001678 | 0.6053 | met |
<!-- end of generated block results -->

### 4.1 Current budget

The supply currents measured in the run are given below. The 5 nA reference into IBIAS is drawn
from VDD by the testbench and is excluded from the active current.

<!-- generated by make datasheet (doc/datasheet.py): current; do not edit -->
| State | Supply | Corner | Current (nA) | Netlist |
|---|---|---|---|---|
| Active, bench bias excluded | VDD | typ | 87.2 | core extracted |
| Power-down, bench bias included | VDD | fast | 4.80 | core extracted |
<!-- end of generated block current -->

The active current divides among the branches as set by the mirror ratios of the bias block. The
split below is by design and was not measured branch by branch.

| Branch | Current (nA) |
|---|---|
| Input pair, 4 units of 5 nA a side | 40 |
| cmfb replicas (IBC) | 10 |
| Stage 2 | 20 |
| VBP2 replica | 5 |
| Auxiliary pair tail (IBA) | 5 |
| VMID divider at typ | 2.3 |
| Sum | 82.3 |

The window detector adds 2.78 / 1.71 / 3.46 nA at typ / slow / fast (ovl rows). The active
current is specified at typ alone. The model bench's operating point of the whole channel (run
state, DC pins, the CI run of section 4) gives 87.2 nA at typ, 74.1 nA at slow and 269.0 nA at
fast. At fast 186 nA of that flows in the VMID divider (bias.sp, XDT and XDB with their
power-down header XHD): its two lvt diodes sit at VDD/2 each and conduct about 1000 times more at
fast than at slow, where the divider's 190 pA sets how fast VMID settles. The divider is open in
signoff/pending (vmid_divider_fast).

The VDD18 domain draws only leakage and switching charge. The switch drivers leak 10-17 pA at typ
and slow and up to 69 pA at fast. These are design values from earlier schematic runs of swdrv.
The sequencer's 38 flops leak about 0.2 nA at typ and 129 nA at fast, by the kit's Liberty
leakage (doc/seq.md); no simulation of the 1.8 V domain's current has been made.

### 4.2 Frequency response

Figure 1 shows the gain from the leads to OUT at the three corners.

![Gain against frequency](ds_gain.png)

Figure 1. Gain against frequency (ac testbench, core extracted, generated by make datasheet).

The lower -3 dB corner is set by the servo's Rs and Cs. Rs is formed by junctions, so it falls by
about 100 times from 27 C to 70 C, and the corner moves with it: it is highest at fast, where the
project's row holds it under 0.67 Hz. It is measured by the lowcorner testbench of the CI run of
section 4, which sweeps the drive down to 1 uHz. The table below also holds the overload figures
with AREC low of section 6, which come from a datasheet-only testbench run by `make
datasheet-runs` outside CI.

<!-- generated by make datasheet (doc/datasheet.py): datasheet-benches; do not edit -->
| Figure | Unit | typ | slow | fast |
|---|---|---|---|---|
| Lower -3 dB frequency | mHz | 5.57 | 0.168 | 605 |
| AREC low: OUT - VMID 8 ms after the 50 mV step | mV | 350 | 325 | 373 |
| AREC low: recovery, PD falling to OUT within 2.5 mV | ms | 2.89 | 2.69 | 3.00 |
<!-- end of generated block datasheet-benches -->

![Gain below the band](ds_lowcorner.png)

Figure 2. Gain below the band (lowcorner testbench, core extracted, generated by make
datasheet).

### 4.3 Noise

The input-referred noise density is shown in Figure 3. The estimate comes from .noise with the
1 Mohm source resistors included. BSIM4's junctions are noiseless in ngspice, so the shot noise
of the junctions on the floating nodes (input wells, AZ and the Rs ladder) is added by the
testbench from their simulated currents, and so is the shot noise of the n-well to substrate
junctions of the input wells and the Rs wells (the kit's ps2nw diode, sized from the drawn core
and the planned fbnet).

![Input-referred noise density](ds_noise.png)

Figure 3. Input-referred noise density (noise testbench, core extracted, generated by make
datasheet).

### 4.4 Supply and common-mode rejection

Supply rejection is the differential gain over the gain from VDD to OUT at 50 Hz. It misses the
project's 60 dB at typ and fast, because a VDD move reaches the input wells through the pair's
gate-to-well capacitance and the OTA turns that common mode into a differential signal.

CMRR at 50 Hz is judged over 40 fixed-seed mismatch samples of the capacitors and transistors at
slow. Figure 4 gives each sample.

![CMRR over the mismatch samples](ds_cmrr.png)

Figure 4. CMRR at 50 Hz for each mismatch sample at slow (cmrr testbench, core extracted,
generated by make datasheet).

### 4.5 Untrimmed offset

The channel has no trim. Its output offset is OUT - VMID 10 ms after PD falls, with the 300 mV
electrode offset applied, taken over the 40 fixed-seed mismatch samples of the wake testbench at
slow in the CI run of section 4 (row wake_mc, +/-30 mV for every sample). The nominal run has no
mismatch.

<!-- generated by make datasheet (doc/datasheet.py): offset; do not edit -->
Over the 40 samples, three sigma is 33.2 mV.

| Figure | Nominal | Min | Max | Mean | Sigma |
|---|---|---|---|---|---|
| OUT - VMID 10 ms after PD falls (mV) | 0.683 | -37.7 | 14.9 | -0.673 | 11.1 |
<!-- end of generated block offset -->

The auto-zero loop has settled when reset ends: the wake testbench prints AZ's change over the
last 0.1 ms of reset.

## 5. Power-down and wake-up

While PD is high, the reference input opens IBIAS, every mirror gate is pulled to VSS, the pair's
gate bias VB and the stage-2 bias VBP2 are pulled to VDD, the VMID divider's header opens, and a
clamp holds OUT at VSS. The sequencer holds RST high.

When PD falls, the sequencer synchronises it to CLK32K and holds RST high for 80 more clock
periods, so reset ends 82 to 83 periods (2.50 to 2.53 ms) after PD falls. During reset the
auto-zero loop sets OUT to VMID and the Rs ladder is precharged to OUT. Figure 5 shows the
wake-up with the 300 mV electrode offset at the three corners. The wake-up time is measured from
PD falling until OUT stays within 2.5 mV of its value 10 ms later.

![Wake-up](ds_wake.png)

Figure 5. OUT after PD falls (wake testbench, sequencer in d_cosim, core extracted, generated by
make datasheet).

## 6. Overload recovery

A large input step (an electrode moving, a defibrillation tail) rails OUT, and the servo's time
constant of seconds at fast, and hours at slow, would keep it there. A step of a few millivolts
parks OUT inside the rails but far from VMID, where every R wave clips. With AREC high (the normal
mode) the channel recovers by itself. A window detector (cir/ovl.sp, four nanoamp comparators
biased from the mirror, off in power-down) compares OUT with VMID and raises two flags, which
level shifters in swdrv bring to the 1.8 V domain. The sequencer then reruns the wake-up's reset
(S1, S2, S4, the ladder's precharge and Cc2) with the input at its new level, and holds OVL high
while it runs. The trigger conditions are listed below.

| Trigger | Window (around VMID) | Condition | Time to the recovery |
|---|---|---|---|
| Railed output | hard, about +/-0.2 V | outside for 32 consecutive ticks of 32 clock periods | 31 to 32 ms |
| Parked baseline | soft, about +/-70 mV | outside in at least 448 of the 512 ticks of a frame | at the frame's end, at most 1 s |
| Any recovery | | runs for 80 clock periods, OVL high | 2.44 ms |

A clipped R wave stays outside the hard window for far less than 31 ms, and a 150 mV-peak sine
above 0.86 Hz is outside the soft window in at most 440 ticks of a frame, so neither starts a
recovery. A full-scale sine below 0.86 Hz can. No recovery starts while the lead-off hold-off input
of the sequencer is high (tied low in this macro) or while AREC is low. The window edges at each
corner are the ovl rows of section 4.

Figure 6 shows a 50 mV differential step at the leads recovered automatically at the three
corners (recovery testbench of the CI run of section 4, digital clock, core extracted).

![Automatic overload recovery](ds_recovery.png)

Figure 6. OUT - VMID through a 50 mV input step with AREC high (recovery testbench, core
extracted, generated by make datasheet).

With AREC low the channel is as it was before recovery existed: OUT stays railed, and a PD pulse
recovers it. A datasheet-only testbench (benches/ds_overload.sp) wakes the channel with AREC low,
applies the step at 12 ms, raises PD from 20 to 21 ms, and measures the time from PD falling until
OUT stays within 2.5 mV of its value 10 ms later. Its figures are in the table of section 4.2, and
Figure 7 shows the waveforms.

![Overload with AREC low](ds_overload.png)

Figure 7. OUT through a 50 mV input step and a PD pulse, AREC low (ds_overload testbench, core
extracted, make datasheet-runs, generated by make datasheet).

## 7. ECG record

The Verilog-A model of the channel runs a 10 s synthetic ECG record with the 300 mV electrode
offset and 50 Hz common mode on both leads. Figure 8 shows the input and OUT.

![ECG record](ds_ecg.png)

Figure 8. Synthetic ECG record through the model (ecg testbench, model, generated by make
datasheet).

The record is a sum of Gaussian P, QRS and T waves at 72 beats a minute with a 1 mV R wave
(meas/ecg_source.py, written at run time), through the 1 Mohm leads, with PD falling and a reset
pulse before it. Its R-wave gain, the median over 12 beats, is 39.99 dB at typ in the CI run of
section 4. The 50 Hz common mode does not reach OUT in the model, whose two input capacitors are
fitted equal; the transistor channel's CMRR is in section 4.4.

### 7.1 Model

The model (model/channel.va, compiled by OpenVAF) is fitted at each corner from block runs of the
same netlists as the channel testbenches (the core from its extraction): the core's open-loop
response, fbnet's capacitances, the servo resistor's current against voltage, the switches and
the channel's operating point. The table below gives its main parameters and its agreement with
the transistor channel, from the model testbench of the CI run of section 4.

| Parameter | typ | slow | fast | Unit |
|---|---|---|---|---|
| Cin, Cf | 20.0, 0.200 | 23.2, 0.232 | 17.1, 0.171 | pF |
| Core DC gain (open loop, channel loads) | 87.9 | 84.5 | 83.0 | dB |
| Core unity-gain frequency | 48.9 | 43.3 | 53.2 | kHz |
| Core second pole | 12.1 | 12.9 | 11.4 | kHz |
| Rs at 0 V | 8.7e13 | 3.0e15 (linear) | 8.6e11 | ohm |
| Active current from VDD | 87.2 | 74.1 | 269.0 | nA |
| Upper -3 dB of the transistors (ac) | 454 | 407 | 482 | Hz |
| Error of the model's upper -3 dB | 0.85 | 0.68 | 4.1 | % |

At slow ngspice finds no DC solution for the servo resistor's ladder, so the fit takes its
conductance at 0 V from a very-low-frequency AC run and the model's Rs is linear there. At fast
the transistor channel's gain rises up to 2.8 % above the model's between 2 and 40 Hz, which
lifts the reference of the -3 dB point and gives most of the 4.1 %.

## 8. Physical data

The core (OTA and cmfb) is drawn in Magic (layout/core.tcl). It is DRC and LVS clean in the
core's own sign-off run, and Figure 9 shows it.

![Core layout](core_layout.png)

Figure 9. Layout of the core (generated by make layout-png from the drawn GDS).

fbnet, bias and swdrv are not drawn yet, so the macro's area is an estimate, and Cin dominates
it. The table below counts fbnet's unit MIMs (2 fF/um2) and places each at its drawn size plus
the kit's 0.84 um MIM spacing. The core's area is the bounding box of its GDS. The transistors of
fbnet, bias and swdrv and the wiring between the blocks are left out.

<!-- generated by make datasheet (doc/datasheet.py): area; do not edit -->
| Part | Units | Capacitance (pF) | Area (um2) | Share of the estimate |
|---|---|---|---|---|
| Cin, both sides | 800 | 40.0 | 25,901 | 45 % |
| Cf and its twin | 8 | 0.400 | 259 | 0 % |
| Cs | 360 | 18.0 | 11,655 | 20 % |
| Core as drawn, 157.2 x 123.3 um | | | 19,395 | 34 % |
| Macro estimate | 1168 | 58.4 | 57,210 | 100 % |
<!-- end of generated block area -->

## 9. Operating points

The operating points below were recorded from earlier schematic runs in the run state (the ac
testbench's operating point with its DC pins). They are at typ unless a corner is named, and they
were not rerun for this datasheet.

| Block | Node or quantity | Value |
|---|---|---|
| ota | VB, the pair's gate bias | 0.413 V |
| ota | X and Y, stage-1 outputs | 0.381 V and 0.398 V |
| ota | NX, mirror cascode source | 0.10 V |
| ota | IBA, auxiliary tail, typ and slow | 0.14 V and 78 mV |
| ota | Input unit current, gmb | 5.0 nA, 31 nS a unit |
| ota | gm/gmb of the input units | 3.4 |
| ota | Auxiliary devices, stage 2 | 2.4 nA each, 20 nA |
| ota | Pair's inner node below VDD | about 85 mV |
| ota | OUT's upper limit | about VDD - 0.19 V |
| cmfb | Replica Vsd against the pair's | 0.285 V against 0.29 V |
| bias | NR, mirror gate | 0.375 V |
| bias | VMID | 0.350 V |
| bias | VBP2 | 0.367 V |
| bias | VMID divider current | 2.3 nA |
| fbnet | Rs near 0 V, typ and fast | about 1.2e14 and 1.23e12 ohm |
| fbnet | Rs Cs at fast (cap low) | 10.5 s |
| fbnet | Net leakage at AZ, fast | 4.8 fA |
| fbnet | AZ - OUT from that leakage, typ and fast | -7.4 mV and +5.9 mV |
| fbnet | Rs conductance at 150 mV peak, typ and fast | -18 % and -5 % |
| fbnet | Rw | over 1e13 ohm |
| swdrv | Input switching point over the corners | 0.72-0.85 V |
| swdrv | Edges into 20 fF, 10-90 % | rise 0.34-0.65 ns, fall 0.18-0.35 ns |

## 10. Unmet figures and open items

The rows below did not pass in the run of section 4. Pending rows are known and listed with their
reasons in signoff/pending.

<!-- generated by make datasheet (doc/datasheet.py): unmet; do not edit -->
| Row | Status | signoff's account |
|---|---|---|
| Input-referred noise, stretch | stretch, missed | stretch row, gates nothing |
| Supply rejection at 50 Hz, input-referred | pending | 45.6384 dB (at least 60) at fast; 3 values from 45.638 to 59.501, 3 outside |
| wake_mc | pending | -37.7271 mV (at least -30, at most 30) at slow sample 37; 40 values from -37.727 to 14.945, 1 outside |
| out_az | pending | 178.57 mV (at least -25, at most 25) at slow; 3 values from 5.8249 to 178.57, 1 outside |
<!-- end of generated block unmet -->

The items below are open or not built. The list is taken from signoff/pending.

<!-- generated by make datasheet (doc/datasheet.py): open; do not edit -->
- `power_on_reset`: waived, not built (second review, SR3): a channel whose supplies come up with PD low may never be reset; no power-on reset is built and no bench powers up with PD low. The rule (PD high while VDD, VDD18, IBIAS and CLK32K come up) is stated in the datasheet (section 3.1) and beside the sequencer's flops; every transient bench powers up with PD high
- `vmid_divider_fast`: open (doc/failures.md, 33): at fast the channel draws 269 nA from VDD in the run state (model bench, CI run of e8383ab), about 186 nA of it in the VMID divider (lvt diodes at VDD/2, 190 pA at slow); the specification's current row is at typ (87.2 nA, met) and no row judges fast; a divider starved from the nA mirror is the fix, not built
<!-- end of generated block open -->
