# Wake-up sequencer and switch drivers

The always-on 1.8 V domain (VDD18) holds the wake-up sequencer `seq` and the
switch drivers `swdrv`. PD high turns the channel off; when PD falls, the
sequencer holds the channel's reset RST high for a fixed count of CLK32K
periods, so the amplifier settles with its auto-zero switches closed before
it is let go.

## seq (rtl/seq.sv)

Synthesisable SystemVerilog, module `seq`, ports `clk`, `pd`, `rst`,
parameter `N` (default 32).

- `rst` rises with `pd` at once: every flop is set or cleared asynchronously
  by `pd`, no clock needed.
- When `pd` falls, a two-flop synchroniser re-times the release to `clk`;
  the counter then counts `N` rising edges and the registered `rst` falls on
  the next edge. `rst` falls on the (N + 3)rd rising edge after `pd` falls:
  (N + 2) to (N + 3) periods, 1.037 to 1.068 ms for N = 32 at 32.768 kHz.
- `rst` stays low until `pd` rises again.
- When `pd` is released, only the first synchroniser flop sees D differ from
  Q; the others hold D = Q until the synchronised release reaches them, so a
  recovery violation at release cannot change them.
- Synthesises to 9 flops (3 set, 6 clear) and a 6-bit incrementer; no latch,
  no initial block.

**Power-up rule.** The flops have no power-on reset: PD high is what sets
them. PD must be high while VDD, VDD18, IBIAS and CLK32K come up, and fall
only once all four are valid.

## Co-simulation wrapper (rtl/seq_cosim.sv)

`seq_cosim` has one input vector and one output vector, as ngspice's
`d_cosim` with Icarus Verilog (`simulation="ivlng"`) wants them:
`din = {pd, clk}`, `dout = {rst}`. `d_cosim` maps its first digital input
node onto the vector's most significant bit, so the instance lists
`[ pd clk ]`. The wrapper's `timescale 1ns / 1ns` sets the co-simulation
tick; it is compiled first, and `seq` inherits it.

## Build

    make seq-vvp

(from rtl/rtl.mk, included by the top Makefile) runs

    iverilog -g2012 -Wall -Wno-timescale -s seq_cosim -o build/rtl/seq.vvp rtl/seq_cosim.sv rtl/seq.sv

## Bench include (benches/inc/seq_cosim.inc)

A bench runs the sequencer in its own ngspice run with

    .include $ROOT/benches/inc/seq_cosim.inc

| net | direction | level |
| --- | --- | --- |
| CLK32K | in | 32.768 kHz, 0/VDD18 logic, read at VDD18/2 |
| PD | in | 0/VDD18 logic, read at VDD18/2; high at t = 0 |
| RST_D | out | ideal 0/VDD18 level of the flop's output |
| RST | out | RST_D through 3 kohm, the standard cell's drive |

The bench sets `.param vdd18`. Bridge timing: 100 ps input delay, 0.5 ns
clock to output in `d_cosim`, 0.2 ns output ramps.

Limits of the co-simulation, all seen in ngspice 45 with Icarus 13:

- **One analysis per ngspice process.** A second analysis in the same run
  (even an `op` before the `tran`, or a `reset`) finds the co-simulator
  gone: the log says `mismatched XSPICE/co-simulator input counts: 2/0`,
  RST stays at 0, and a second `tran` can hang. Run the transient alone.
- **RST is 0 at the operating point.** `d_cosim` starts its output at 0;
  the RTL's `rst = 1` (PD high) reaches RST 1.5 ns into the transient.
- **PD must be high at t = 0.** With PD low the RTL state is unknown, which
  `d_cosim` does not report: RST sits at 0 until PD first rises.
- **In a plain ngspice run the path to seq.vvp must be lower case**: ngspice
  lowercases the `sim_args` string of a `.model` line. Under signoff this does
  not matter: it copies the .vvp into each run folder and rewrites `sim_args`
  to a relative name (checked from a clone under a mixed-case folder).
- A missing build/rtl/seq.vvp gives `Unable to open input file` and the
  same `mismatched` warning, and RST stays at 0: benches should fail on it.

## Sign-off of the logic

Three command benches of the sign-off configuration judge the sequencer at one corner (no process
corner bears on RTL; the flow times its own Liberty corners).

| Bench | What runs | Figures |
|---|---|---|
| seq_tb | benches/seq_tb.sp: seq in d_cosim drives the channel's Verilog-A model fitted at typ; PD falls, rises, falls again and is pulsed during the count; meas.seqcheck reads the trace | failures |
| seq_reset | rtl/tb/seq_reset_tb.sv in Icarus on the RTL and on the flow's synthesised netlist with the kit's cell models; PD asserted before any clock edge, flops at X | unknown_outputs |
| seq_flow | flow/seq_flow.py: the stock OpenROAD flow (flow/config.mk, flow/seq.sdc), CORNERS slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V), 5 % derate; flow/sta.tcl times the routed design with one corner loaded | route_violations, setup_slack_ns, hold_slack_ns |

seq_tb checks that RST rises within 1 us of PD, falls 34 to 35 clock periods after PD falls,
restarts its count on a PD pulse, that OUT is within 5 mV of ground 50 us into power-down and
within 5 mV of VMID after reset. `make seq-flow` and `make seq-reset` run the last two under
build/. The planted logic fault (faults/logic_counter_one_short.patch) stops the counter one
short and is caught by seq_tb.

## swdrv (cir/swdrv.sp)

`.subckt swdrv VDD18 VSS PD RST pd_t pd_b rst_t rst_b`: six static CMOS
inverters on VDD18 give `pd_t = PD`, `pd_b = not PD`, `rst_t = RST`,
`rst_b = not RST` at full 0/VDD18 swing, each output from its own inverter
(two in series for the true outputs). ngspice folds node-name case, so the
outputs cannot be called `pd` and `rst` beside the inputs `PD` and `RST`.

nfets are minimum (0.42/0.15); pfets are L = 0.25, because at L = 0.15 the
fast pfet leaks 29 nA/um at 70 C and 1.95 V. Output pfets are 1.0 um wide,
first-stage pfets 0.42 um.

Measured with the sequencer in d_cosim driving swdrv, 20 fF on each output,
PD falling at 1 ms, CLK32K first rising at 10 us:

| | typ (tt, 27 C, 1.80 V) | slow (ss, 0 C, 1.60 V) | fast (ff, 70 C, 1.95 V) |
| --- | --- | --- | --- |
| RST fall after PD fall | 34.56 periods (1.0547 ms) | 34.56 | 34.56 |
| second PD pulse: RST fall after PD fall | 34.13 periods | 34.13 | 34.13 |
| RST rise after PD rise | 2 ns | 2 ns | 2 ns |
| rst_t fall / rise, 10-90 % | 0.23 / 0.43 ns | 0.33 / 0.65 ns | 0.19 / 0.34 ns |
| rst_b rise / fall, 10-90 % | 0.43 / 0.22 ns | 0.65 / 0.31 ns | 0.34 / 0.18 ns |
| pd_t fall / rise, 10-90 % | 0.28 / 0.44 ns | 0.35 / 0.65 ns | 0.22 / 0.35 ns |
| pd_b rise / fall (PD 2 ns ramp) | 0.68 / 0.52 ns | 0.79 / 0.57 ns | 0.62 / 0.50 ns |
| RST to rst_b / rst_t, 50 % | 0.28 / 0.33 ns | 0.43 / 0.50 ns | 0.21 / 0.26 ns |
| input switching point | 0.77-0.80 V | 0.72-0.73 V | 0.79-0.85 V |
| VDD18 leakage, static | 11-17 pA | 10-11 pA | 38-69 pA |

Outputs reach both rails to within 10 nV, with under 35 mV of overshoot,
and switch once per input edge (no glitches).
