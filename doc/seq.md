# Wake-up sequencer and switch drivers

## 1. Description

The always-on 1.8 V domain (VDD18) holds the wake-up sequencer `seq` and the switch drivers
`swdrv`. PD high turns the channel off. When PD falls, the sequencer holds the channel's reset
RST high for a fixed count of CLK32K periods, so the amplifier settles with its auto-zero
switches closed before it is released.

## 2. Sequencer seq (rtl/seq.sv)

The sequencer is synthesisable SystemVerilog, module `seq`. Its ports and parameter are listed
below.

| name | kind | default |
| --- | --- | --- |
| `clk` | input | |
| `pd` | input | |
| `rst` | output | |
| `N` | parameter | 32 |

### 2.1 Operation

When `pd` falls, a two-flop synchroniser re-times the release to `clk`. The counter then counts
`N` rising edges, and the registered `rst` falls on the next edge. `rst` therefore falls on the
(N + 3)rd rising edge after `pd` falls, which is (N + 2) to (N + 3) periods, or 1.037 to
1.068 ms for N = 32 at 32.768 kHz. `rst` stays low until `pd` rises again.

`rst` rises with `pd` at once, because every flop is set or cleared asynchronously by `pd` and
no clock is needed.

When `pd` is released, only the first synchroniser flop sees D differ from Q. The others hold
D = Q until the synchronised release reaches them, so a recovery violation at release cannot
change them.

The module synthesises to 9 flops (3 set, 6 clear) and a 6-bit incrementer, with no latch and
no initial block.

### 2.2 Power-up rule

The flops have no power-on reset, and PD high is what sets them. PD must be high while VDD,
VDD18, IBIAS and CLK32K come up, and fall only once all four are valid.

## 3. Co-simulation

### 3.1 Wrapper (rtl/seq_cosim.sv)

`seq_cosim` has one input vector and one output vector, as ngspice's `d_cosim` with Icarus
Verilog (`simulation="ivlng"`) requires them, with `din = {pd, clk}` and `dout = {rst}`.
`d_cosim` maps its first digital input node onto the vector's most significant bit, so the
instance lists `[ pd clk ]`. The wrapper's `timescale 1ns / 1ns` sets the co-simulation tick.
The wrapper is compiled first, and `seq` inherits it.

### 3.2 Build

The target `make seq-vvp` is defined in rtl/rtl.mk, which the top Makefile includes. It runs
the command below.

    iverilog -g2012 -Wall -Wno-timescale -s seq_cosim -o build/rtl/seq.vvp rtl/seq_cosim.sv rtl/seq.sv

### 3.3 Bench include (benches/inc/seq_cosim.inc)

A bench runs the sequencer in its own ngspice run with the line below.

    .include $ROOT/benches/inc/seq_cosim.inc

The nets of the include are listed below.

| net | direction | level |
| --- | --- | --- |
| CLK32K | in | 32.768 kHz, 0/VDD18 logic, read at VDD18/2 |
| PD | in | 0/VDD18 logic, read at VDD18/2, high at t = 0 |
| RST_D | out | ideal 0/VDD18 level of the flop's output |
| RST | out | RST_D through 3 kohm, the standard cell's drive |

The bench sets `.param vdd18`. The bridges have 100 ps of input delay and 0.2 ns output ramps,
and `d_cosim` has 0.5 ns from clock to output.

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
- A missing build/rtl/seq.vvp gives `Unable to open input file` and the same `mismatched`
  warning, and RST stays at 0. Benches should fail on it.

## 4. Switch drivers swdrv (cir/swdrv.sp)

The subcircuit is `.subckt swdrv VDD18 VSS PD RST pd_t pd_b rst_t rst_b`. Six static CMOS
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

The nfets are minimum size (0.42/0.15). The pfets have L = 0.25, because at L = 0.15 the fast
pfet leaks 29 nA/um at 70 C and 1.95 V. Output pfets are 1.0 um wide and first-stage pfets
0.42 um.

### 4.1 Measured results

The figures below were measured with the sequencer in d_cosim driving swdrv, with 20 fF on each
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
| seq_tb | benches/seq_tb.sp, in which seq in d_cosim drives the channel's Verilog-A model fitted at typ. PD falls, rises, falls again and is pulsed during the count, and meas.seqcheck reads the trace. | failures |
| seq_reset | rtl/tb/seq_reset_tb.sv in Icarus on the RTL and on the flow's synthesised netlist with the kit's cell models, with PD asserted before any clock edge and the flops at X | unknown_outputs |
| seq_flow | flow/seq_flow.py, which runs the stock OpenROAD flow (flow/config.mk, flow/seq.sdc) with CORNERS slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) and a 5 % derate. flow/sta.tcl times the routed design with one corner loaded. | route_violations, setup_slack_ns, hold_slack_ns |

seq_tb checks that RST rises within 1 us of PD and falls 34 to 35 clock periods after PD falls,
that the count restarts on a PD pulse, and that OUT is within 5 mV of ground 50 us into
power-down and within 5 mV of VMID after reset. `make seq-flow` and `make seq-reset` run the
last two benches under build/. The planted logic fault (faults/logic_counter_one_short.patch)
stops the counter one short and is caught by seq_tb.
