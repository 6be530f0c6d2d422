# Sequencer and switch drivers

## 1. Description

The always-on 1.8 V domain (VDD18) holds the sequencer `seq` and the switch drivers `swdrv`. PD
high turns the channel off. When PD falls, the sequencer holds the channel's reset RST high for a
fixed count of CLK32K periods, so the amplifier settles with its auto-zero switches closed before
it is released. While the channel runs, the sequencer watches the two flags of the window
detector on OUT and, when OUT has railed or parked, runs the same reset again (a recovery) and
marks it on OVL.

## 2. Sequencer seq (rtl/seq.sv)

The sequencer is synthesisable SystemVerilog, module `seq`. Its ports are listed below.

| port | direction | meaning |
| --- | --- | --- |
| `clk` | input | CLK32K, 32.768 kHz |
| `pd` | input | power-down, high = off, asynchronous |
| `arec` | input | automatic recovery on (high), asynchronous level |
| `loff` | input | lead-off hold-off, high = no recovery starts, asynchronous level (tied low until lead-off detection exists) |
| `win_hard` | input | OVH: OUT outside the hard window (about VMID +/- 0.2 V), asynchronous |
| `win_soft` | input | OVS: OUT outside the soft window (about VMID +/- 60 mV), asynchronous |
| `rst` | output | channel reset, registered |
| `ovl` | output | high during a recovery, registered |

The parameters and the values used in the channel are listed below. One tick is PRE clock
periods.

| parameter | value | time at 32.768 kHz | meaning |
| --- | --- | --- | --- |
| `N` | 80 | 2.441 ms | reset length in periods, wake-up and recovery (M = N) |
| `PRE` | 32 | 0.977 ms | prescaler, periods a tick |
| `K` | 32 | 31.25 ms | ticks of `win_hard` high that start a recovery |
| `FRAME` | 512 | 0.5 s | ticks a soft frame |
| `FRAME_MIN` | 448 | 7/8 of a frame | ticks of `win_soft` high in a frame that start a recovery |

### 2.1 Wake-up

When `pd` falls, a two-flop synchroniser re-times the release to `clk`. The counter then counts
`N` rising edges, and the registered `rst` falls on the next edge. `rst` therefore falls on the
(N + 3)rd rising edge after `pd` falls, which is (N + 2) to (N + 3) periods, or 2.502 to
2.533 ms for N = 80. `ovl` stays low during the wake-up.

### 2.2 Overload recovery

Recovery runs while `rst` is low, `arec` is high and `loff` is low. `win_hard` and `win_soft`
each pass a two-flop synchroniser, and so does the enable `arec & ~loff`. The synchronisers of
the flags are held at zero while `rst` is high, because the flags carry no meaning then. One
prescaler of PRE periods serves every counter. It is the wake-up's counter, which is free while
`rst` is low, and it restarts from zero when `rst` falls.

- **Hard window.** A recovery starts on the tick at which `win_hard` has been read high at K
  consecutive ticks. A low reading between ticks clears the count. `win_hard` high for less than
  (K - 1) x PRE = 992 periods (30.3 ms) never starts a recovery, and high for K x PRE + 3 =
  1027 periods (31.3 ms) always does, so a clipped R wave rides through.
- **Soft frame.** A frame is FRAME ticks. `win_soft` is read once a tick, and a recovery starts
  at the frame's end when it was read high at FRAME_MIN ticks or more (at most 64 ticks low). A
  parked baseline, outside all the time, starts one 0.5 s after the frame began. A 150 mV-peak
  sine is outside +/-60 mV 74 % of the time. From 0.86 Hz to 40 Hz it is read high at 440 ticks
  of a frame at most, whatever its phase, and never starts a recovery. Below 0.86 Hz a frame can
  fall near one peak (473 ticks at 0.8 Hz, 450 at 0.84 Hz), and it can start one. These counts
  were computed from the tick readings, in 5 mHz and 1 degree steps.
- **Restart.** The hard count, the frame and the prescaler restart when a recovery (or the
  wake-up) ends and for as long as `arec` is low or `loff` is high, two to three periods after
  the pin changes.
- **Recovery.** `rst` and `ovl` rise together on the tick's edge and fall together exactly N
  periods later (2.441 ms), so a recovery closes the same switches as the wake-up.

With `arec` low no recovery ever starts, and the channel behaves as without recovery. With
`loff` high none starts. A recovery in progress is not cut short by either.

### 2.3 Power-down

`pd` high sets `rst` and clears `ovl` and every counter at once, without a clock, also during a
recovery. When `pd` is released, only the first synchroniser flop sees D differ from Q. The
others hold D = Q until the synchronised release reaches them (the input synchronisers are
gated by the released state), so a recovery violation at release cannot change them.

### 2.4 Flops and VDD18 leakage

The module synthesises to 41 flops (3 set, 38 clear), with no latch and no initial block. They
are listed below. The prescaler runs freely whenever PD is low, and its top bit is `ref_clk`, the
1024 Hz square (16 clock periods high, 16 low) for a servo resistor tuned against the clock, not
yet in the channel (doc/attempts/f_low.md): the channel leaves REF unconnected.
Ticks and the reset's count are taken from it through the prescaler's value at the last restart,
and the reset counts N periods as {frame position, phase}, so `rst` and `ovl` are those of the
earlier counter, compared cycle by cycle in Icarus over 2 million cycles.

| group | flops |
| --- | --- |
| PD synchroniser | 2 |
| enable, `win_hard` and `win_soft` synchronisers | 6 |
| free-running prescaler (its top bit is `ref_clk`) | 5 |
| prescaler's value at the last restart | 5 |
| hard count (0 to K - 1) | 5 |
| frame position (0 to FRAME - 1; the reset's high bits in a reset) | 9 |
| low ticks in the frame (0 to 65, saturating) | 7 |
| `rst` and `ovl` | 2 |

The leakage of the flops from VDD18 follows from that of dfrtp_1, taken for every flop, and is
given below. The fast value interpolates dfrtp_1 logarithmically between the kit's -40 C and
100 C Liberty files. The roughly 120 combinational cells add to it and are not included.

| corner | a flop | 41 flops | from VDD18 |
| --- | --- | --- | --- |
| typ (tt, 27 C, 1.80 V) | 0.01 nW | 0.4 nW | 0.2 nA |
| fast (ff, 70 C, 1.95 V) | 6.6 nW | 271 nW | 139 nA |

### 2.5 Power-up rule

The flops have no power-on reset, and PD high is what sets them. PD must be high while VDD,
VDD18, IBIAS and CLK32K come up, and fall only once all four are valid.

## 3. Co-simulation

### 3.1 Wrapper (rtl/seq_cosim.sv)

`seq_cosim` has one input vector and one output vector, as ngspice's `d_cosim` with Icarus
Verilog (`simulation="ivlng"`) requires them, with `din = {pd, arec, loff, win_hard, win_soft,
clk}` and `dout = {rst, ovl, ref_clk}` (the RTL's port is `ref_clk` because `ref` is a keyword of
SystemVerilog; the channel's net is REF). `d_cosim` maps its first digital node onto the vector's most
significant bit, so the instance lists `[ pd arec loff win_hard win_soft clk ]`. The wrapper
sets the parameters of section 2. Its `timescale 1ns / 1ns` sets the co-simulation tick. The
wrapper is compiled first, and `seq` inherits it.

### 3.2 Build

The target `make seq-vvp` is defined in rtl/rtl.mk, which the top Makefile includes. It runs
the command below.

    iverilog -g2012 -Wall -Wno-timescale -s seq_cosim -o build/rtl/seq.vvp rtl/seq_cosim.sv rtl/seq.sv

### 3.3 Bench includes

A bench runs the sequencer in its own ngspice run with one of the two lines below.

    .include $ROOT/benches/inc/seq_cosim.inc
    .include $ROOT/benches/inc/seq_cosim_dclk.inc

The nets of the includes are listed below. seq_cosim_dclk.inc has no CLK32K net.

| net | direction | level |
| --- | --- | --- |
| CLK32K | in | 32.768 kHz, 0/VDD18 logic, read at VDD18/2 (seq_cosim.inc only) |
| PD | in | 0/VDD18 logic, read at VDD18/2, high at t = 0 |
| AREC, LOFF, OVH, OVS | in | 0/VDD18 logic, read at VDD18/2 |
| RST_D, OVL_D, REF_D | out | ideal 0/VDD18 level of the flop's output |
| RST, OVL, REF | out | RST_D, OVL_D and REF_D through 3 kohm, the standard cell's drive |

The bench sets `.param vdd18`. The bridges have 100 ps of input delay and 0.2 ns output ramps,
and `d_cosim` has 0.5 ns from clock to output.

In seq_cosim_dclk.inc the clock is an XSPICE `d_osc` at 32.768 kHz, held by a constant control
source and wired straight into `d_cosim`. Its rising edges fall at (k + 1/2) periods. The
channel has no analog load on CLK32K, so nothing is lost. An analog PULSE clock sets ngspice's
step count by its edges: 30 ms of the channel took 89 s with it and 6.7 s with the `d_osc`.
Both includes were run in a scratch deck (PD falling at 10.6 periods, OVH rising at 100.5): RST
fell 66 periods after the first edge past PD's fall, and RST and OVL rose together and fell
together 64 periods later, in both (with N = 64, the count at that time). Every channel bench
that runs the sequencer uses seq_cosim_dclk.inc, because the window detector makes each time step
of the channel about three times dearer (doc/failures.md, 44). No bench uses seq_cosim.inc now;
it stays for a bench whose CLK32K must be an analog net.

### 3.4 Limits of the co-simulation

The limits below were all seen in ngspice 45 with Icarus 13.

- **One analysis per ngspice process.** A second analysis in the same run (even an `op` before
  the `tran`, or a `reset`) finds the co-simulator gone. The log then says
  `mismatched XSPICE/co-simulator input counts: 2/0`, RST stays at 0, and a second `tran` can
  hang. The transient must run alone.
- **RST is 0 at the operating point.** `d_cosim` starts its output at 0, and the RTL's
  `rst = 1` (PD high) reaches RST 1.5 ns into the transient.
- **PD must be high at t = 0.** With PD low the RTL state is unknown, which `d_cosim` does not
  report, and RST sits at 0 until PD first rises.
- **In a plain ngspice run the path to seq.vvp must be lower case**, because ngspice lowercases
  the `sim_args` string of a `.model` line. Under signoff this does not matter, because signoff
  copies the .vvp into each run folder and rewrites `sim_args` to a relative name (checked from a
  clone under a mixed-case folder).
- **With the `d_osc` clock, a long maximum step makes Icarus report time reversal.** The
  analog step that holds an output edge can be rejected after Icarus has run to the clock edge,
  and Icarus cannot step back. The log then says `Error: time reversal ... in Icarus Shim VPI`.
  seq_tb, with the channel model, showed it at 20 us and not at 2 us.
- A missing build/rtl/seq.vvp gives `Unable to open input file` and the same `mismatched`
  warning, and RST stays at 0. Benches should fail on it.

## 4. Switch drivers swdrv (cir/swdrv.sp)

The subcircuit is `.subckt swdrv VDD18 VSS PD RST pd_t pd_b rst_t rst_b VDD OH OS OVH OVS`. Six static CMOS
inverters on VDD18 drive the outputs at full 0/VDD18 swing, each output from its own inverter
(two in series for the true outputs). The outputs are listed below.

| output | level |
| --- | --- |
| `pd_t` | PD |
| `pd_b` | not PD |
| `rst_t` | RST |
| `rst_b` | not RST |

ngspice folds node-name case, so the outputs cannot be called `pd` and `rst` beside the inputs
`PD` and `RST`.

Two level shifters (subcircuit `swdrv_ls`) bring the window detector's VDD-domain flags OH and OS
to the 1.8 V flags OVH and OVS that the sequencer reads. Each is a cross-coupled pair of long,
weak pfets over lvt nfets driven by the flag and its inverse, so that a 0.65 V input overturns it
at ss, 0 C, followed by a NOR with pd_t that holds the 1.8 V flag low in power-down.

The nfets are minimum size (0.42/0.15). The pfets have L = 0.25, because at L = 0.15 the fast
pfet leaks 29 nA/um at 70 C and 1.95 V. Output pfets are 1.0 um wide and first-stage pfets
0.42 um.

### 4.1 Measured results

The figures below were measured with the earlier sequencer (N = 32, no recovery) in d_cosim
driving swdrv, with 20 fF on each
output, PD falling at 1 ms and CLK32K first rising at 10 us.

| figure | typ (tt, 27 C, 1.80 V) | slow (ss, 0 C, 1.60 V) | fast (ff, 70 C, 1.95 V) |
| --- | --- | --- | --- |
| RST fall after PD fall | 34.56 periods (1.0547 ms) | 34.56 | 34.56 |
| RST fall after PD fall, second PD pulse | 34.13 periods | 34.13 | 34.13 |
| RST rise after PD rise | 2 ns | 2 ns | 2 ns |
| rst_t fall / rise, 10-90 % | 0.23 / 0.43 ns | 0.33 / 0.65 ns | 0.19 / 0.34 ns |
| rst_b rise / fall, 10-90 % | 0.43 / 0.22 ns | 0.65 / 0.31 ns | 0.34 / 0.18 ns |
| pd_t fall / rise, 10-90 % | 0.28 / 0.44 ns | 0.35 / 0.65 ns | 0.22 / 0.35 ns |
| pd_b rise / fall (PD 2 ns ramp) | 0.68 / 0.52 ns | 0.79 / 0.57 ns | 0.62 / 0.50 ns |
| RST to rst_b / rst_t, 50 % | 0.28 / 0.33 ns | 0.43 / 0.50 ns | 0.21 / 0.26 ns |
| input switching point | 0.77-0.80 V | 0.72-0.73 V | 0.79-0.85 V |
| VDD18 leakage, static | 11-17 pA | 10-11 pA | 38-69 pA |

Outputs reach both rails to within 10 nV, with under 35 mV of overshoot, and switch once per
input edge (no glitches).

## 5. Sign-off of the logic

Three command benches of the sign-off configuration judge the sequencer at one corner, because
no process corner bears on RTL and the flow times its own Liberty corners. They are listed
below.

| Bench | What runs | Figures |
|---|---|---|
| seq_tb | benches/seq_tb.sp, in which seq in d_cosim (seq_cosim_dclk.inc) drives the channel's Verilog-A model fitted at typ, for 2.4 s, and meas.seqcheck reads the trace | failures |
| seq_reset | rtl/tb/seq_reset_tb.sv in Icarus on the RTL and on the flow's synthesised netlist with the kit's cell models, with PD asserted before any clock edge and the flops at X, then a wake-up, a PD pulse, a hard overload and PD inside its recovery | unknown_outputs |
| seq_flow | flow/seq_flow.py, which runs the stock OpenROAD flow (flow/config.mk, flow/seq.sdc) with CORNERS slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) and a 5 % derate. flow/sta.tcl times the routed design with one corner loaded. | route_violations, setup_slack_ns, hold_slack_ns |

### 5.1 seq_tb

The bench drives PD, AREC, LOFF, OVH and OVS from sources of its own through 1 kohm. Flag edges
are placed about half a tick from any tick, so the synchronisers' latency cannot change a
reading. The schedule is listed below, in clock periods.

| case | stimulus | expected |
| --- | --- | --- |
| wake-up | PD falls at 6, rises at 250, falls at 270, pulses from 300 to 301 | rst falls 82 to 83 periods after each last fall; the pulse restarts the count |
| hard, K - 1 | OVH high for 990 periods (31 ticks less 2 periods) | no recovery |
| hard, K | OVH high for 1030 periods | a recovery, 80 periods |
| soft, 447 | OVS high in 447 ticks of the next frame | no recovery |
| soft, 448 | OVS high in 448 ticks of the frame after | a recovery at the frame's end |
| AREC low | OVH and OVS high for 17000 periods with AREC low, AREC then rises | no recovery while AREC is low; one K ticks after it rises |
| LOFF high | the same with LOFF high | no recovery while LOFF is high; one K ticks after it falls |
| PD in a recovery | PD rises 32 periods into a recovery, falls 100 periods later | rst stays high, ovl falls at once, then a normal wake-up |

meas.seqcheck judges the trace by rules, not by the schedule. The wake-up checks are as before:
rst high within 1 us of PD rising, the first rst edge after PD falls a fall at 82 to 83 periods,
OUT within 5 mV of ground 50 us into power-down and within 5 mV of VMID from 5 ms after PD falls
up to the first recovery. For every later rst pulse it checks that ovl rises and falls with it
within 1 us and that it lasts 80 periods within 0.5 us, that AREC was high and LOFF low, and
that OVH had been high for at least K - 1 ticks or that it ends a soft frame with at least
FRAME_MIN ticks of OVS high. OVH high for K ticks and 4 periods, and a frame at FRAME_MIN, must
each have started a recovery. ovl must not move without rst, and must fall within 1 us of PD
rising. A trace that does not exercise each case (a hard near miss, a hard trip, a soft frame
within 8 ticks under FRAME_MIN, a soft trip, AREC low and LOFF high each with both flags high for
a frame, PD during a recovery, a complete recovery) cannot be judged, unless it already fails.

### 5.2 Results

The results below were obtained with `signoff sim signoff/biopotential.toml seq_tb seq_reset
seq_flow --corner typ --samples 0`.

| figure | value |
| --- | --- |
| seq_tb failures | 0 |
| rst fall after PD fall, three wake-ups | 82.5 periods |
| recoveries, each rst and ovl length | 80.00 periods |
| hard recovery after OVH rose | 1007.75 periods (30.75 ms) |
| soft recovery after the recovery before | 32768 periods (1.0 s, two frames) |
| recovery after AREC rose, after LOFF fell | 1025.75, 1025.5 periods |
| ovl fall after PD rose in a recovery | under 1 us |
| seq_reset unknown outputs | 0 (RTL and netlist, 1241 samples each) |
| seq_flow route violations | 0 |
| worst setup slack, slow / fast | 24411.48 / 24413.03 ns (N = 64); 24410.89 ns worst of both with N = 80 (CI run of e8383ab) |
| worst hold slack, slow / fast | 1.062 / 0.167 ns (N = 64); 0.149 ns worst of both with N = 80 (CI run of e8383ab) |
| synthesised area | 1948 um2, 49 % in flops |

`make seq-flow` and `make seq-reset` run the last two benches under build/. Two planted logic
faults are caught by seq_tb. faults/logic_counter_one_short.patch stops the counter one short:
6 failures (each wake-up at 65.5 periods, each recovery 63 periods). faults/
logic_recovery_never_ends.patch stops the counter during a recovery: 2 failures (the first
recovery does not end, and the later cases are not exercised). Both were run as seq_tb on a
patched copy of the project, not through `signoff run`.
