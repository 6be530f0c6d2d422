# Design failures met

Each entry: symptom, cause, fix, and the run that showed it. "Scratch" runs were ngspice decks
outside the repository (not kept); "signoff sim" and "signoff run" runs are of this project's
configuration, at the corner named.

## ota / core

1. **Noise 57 uVrms at typ** (first cut). Cause: the stage-1 NMOS loads' flicker noise (main
   devices 8/4 um, 90% of the output noise power), which reaches the input multiplied by
   gm_load/gmb1, about 3.7. Fix: main load devices 4 x (6/8) um a side (six times the area).
   Result 29 uVrms with ideal passives, 34.1 uVrms in the channel. Run: scratch .noise of the
   OTA in closed loop with ideal Cin/Cf, typ, per-device contributions.
2. **Auto-zero (reset) loop phase margin 18 deg** (first cut, aux tail 5 nA). Cause: the loop
   crosses over at gm_aux/(2 pi Cc), about 13-20 kHz, where the mirror pole at X (the large load
   gates) and the output pole with Cs (5 pF) on OUT both sit. A 4x and 8x stage-2 current boost
   in reset gave 36 and 64 deg. Run: scratch loop gain broken at the aux pair's gate, typ.
3. **OUT stepped -140 mV when reset ended** (with the 8x stage-2 boost in reset). Cause: at 8x
   current stage 2 needs Y about 88 mV higher; the auto-zero loop stored that as a 4.2 mV
   aux-pair imbalance on Cs, and on release the main loop reflected it x 105 / 4 onto OUT,
   decaying only with the servo (seconds). Fix: no boost; the auto-zero loop is slowed instead,
   by Cc2 (1.6 pF, later 3.2 pF: entry 16) switched in parallel with Cc in reset, which changes no DC level. Result: OUT
   within 2.1 mV (typ), 6.4 mV (slow), 5.5 mV (fast) of VMID 10 ms after PD falls; reset phase
   margin 66.8 deg at typ. Run: signoff sim wake --corner typ (stand-in fbnet), then signoff run.
4. **OUT stepped 12.7 mV between reset and run** (single lvt input devices). Cause: stage-1 gain
   about 27 (the output resistance of the L=4 lvt pair). Fix: self-cascode input units (main
   5/4, cascode 20/1, both in the input's well), as the reference's bulk-driven OTA. Step 4.2 mV.
   Run: scratch channel op in run and reset states, typ.

## bias

5. **Start-up 7.7 ms and a 6 ms VMID settling at slow**. Cause: the VMID divider (lvt 1/20 um
   diodes) gave about 100 pA at ss, 0 C, charging a 2 pF reservoir. Fix: divider 2/10 um (about
   2 nA at typ) and a 0.25 pF reservoir (the divider's own pole is far above the band anyway).
   Start-up 0.51 ms at slow. Run: signoff run (stand-in fbnet), slow; wake transient at slow.

## top, switch drivers, sequencer

6. **PD and pd were one net.** ngspice folds node names to lower case, so a subcircuit port PD
   and an internal pd are the same node. Fix: the buffered copies are pd_t, pd_b, rst_t, rst_b.
   Run: scratch deck of swdrv alone.
7. **swdrv leaked 29 nA/um at fast** with pfets at L = 0.15 um. Fix: pfets at L = 0.25 um (2.7
   pA/um); the block leaks at most 69 pA at fast. Run: scratch leakage probe, ff, 70 C, 1.95 V.
8. **d_cosim lost its ports after a second analysis** (an op before the tran, or reset): RST
   stayed at 0, a second tran hung. Fix: one analysis per bench that runs the sequencer
   (iq, pd, wake, func). Run: scratch deck of the sequencer include.
9. **d_cosim could not open its .vvp under a path with capitals** (a plain ngspice run):
   ngspice lower-cases the model line's strings. Under signoff this does not arise: it copies
   the .vvp into each run folder and rewrites sim_args to a relative name, and the wake bench
   gives the same figures from a clone under /tmp/CaseTest/Main. No fix needed in the project.
   Run: scratch deck under a mixed-case folder; signoff sim wake --corner typ from that clone.

## fbnet

10. **AZ - OUT of -46 mV (fast) and -56 mV (typ).** Cause: 169 fA of n+ junction leakage from
    S4 and a separate dummy pulling AZ down through Rs. Fix: minimum-width S4 at L = 0.37 with
    the charge dummy S4D sharing its AZ diffusion, and BAL, a p+ diffusion pair in a VDD well,
    pushing up the same current. AZ - OUT +5.9 mV (fast), -7.4 mV (typ). Run: scratch DC of
    fbnet alone with OUT held, typ and fast.
11. **A zero junction area gave a constant 1e-14 A** in this kit's BSIM4 set-up, at every
    temperature. Fix: every diffusion has a non-zero area. Run: scratch leakage deck.
12. **Gain 0.33 dB low with unequal MIM units** (a 70.7 um Cin against a 7.07 um Cf). Cause:
    the MIM model adds dw = 0.15 um to each edge, so unequal squares do not keep their area
    ratio. Fix: Cin, Cf and Cs are all counts of one 4.85 um unit (50.0 fF): Cin/Cf = 100.000
    at every corner. Run: signoff sim ac --corner typ with a stand-in network.

## simulation set-up

13. **No DC solution of the run state at slow.** Every ngspice operating point at ss, 0 C
    fails (dynamic and true gmin stepping, source stepping) with gmin from 1e-22 to 1e-16,
    pivtol 1e-30, itl1 5000, and nodesets on every floating node; the transient fallback leaves
    the input wells 0.32 V below VDD (where gmin across the wells' junctions, not the junctions,
    would put them: at 0 C the wells' junctions conduct about 3e-19 S). The small-signal benches
    (ac, stab, cmrr) give no valid figure at slow; the transient benches start from power-down,
    where S1 and S2 pin the wells, and are valid (func 39.94 dB, wake 1.44 ms at slow). gmin
    stays at 1e-18: 1e-16 does not converge at slow either, and at typ and fast 1e-18 converges
    (doc/gmin-crossing.md: 1e-17 and 1e-19 give the same gain, f3db, noise and current; OUT's
    DC offset at the operating point reads 8.7 / 8.2 / 6.8 mV at 1e-17 / 1e-18 / 1e-19). The reset state does not converge at slow either, and
    at gmin 1e-14 or 1e-12 the run state converges to OUT at VDD: at 0 C the run state's DC is
    set by history (what reset left on the wells and on Cs), not by any DC path, so no operating
    point stands for it. Partly fixed: the cmrr bench (the row is at slow alone) is now a
    transient after the sequencer's wake-up; ac and stab at slow stay open
    (signoff/pending). Run: the slow ac deck of `signoff run`, rerun by hand with each option.
14. **CMRR at slow read 28.5-31.7 dB around a wrong operating point** (the .ac cmrr bench; the
    row is at slow alone). Cause: failure 13, the wells 0.32 V below VDD in the fallback state.
    Fix: cmrr is a transient after the sequencer's wake-up (1 mV differential, then 10 mV
    common-mode, 50 Hz, fitted by meas.cmrr). Worst of 40 samples at slow: see README. ngspice's
    optran (the transient operating point) was tried for the small-signal benches and does not
    serve: it holds every source at its t = 0 value (RST cannot be released inside it) and it
    ignores .ic. Run: signoff sim cmrr --corner slow (40 samples); the slow ac deck by hand.
15. **One of 40 CMRR samples failed its measurement**: two time points at the reset edge, 0.1 fs
    apart, printed equal at 10 significant digits (the run's numdgt), and meas.cmrr refuses a
    time column that is not strictly increasing. Fix: `set numdgt=15` in the decks that write
    transient data (wake, func, cmrr). Run: signoff sim cmrr --corner slow, sample 30.
16. **OUT spread -22.8 to +42.8 mV from VMID (sigma 17.8 mV) over the 40 mismatch samples at
    slow**, 3 ms after reset ends, against the plan's +/-30 mV at 3 sigma. Cause: the aux tail of
    2.5 nA (chosen in entry 2 for the reset loop's margin) made gm_aux about gmb1/4, so the servo
    multiplies the bulk-referred offset by 4. Fix: the plan's factor 2 (aux tail 5 nA), with Cc2
    doubled to 3.2 pF so that the reset loop keeps its crossover (62.6 deg at typ): sigma 12 mV;
    with entry 17's VMID as well, -15.0 to +18.8 mV, sigma 9.1 mV, mean 1.0 mV (3 sigma inside
    +/-30 mV). Run: signoff sim cmrr --corner slow (40 samples; the deck prints out_dc_mv), then
    the CI run.
17. **OUT 11.8 mV from VMID 10 ms after PD fell, at slow** (own row out_dc_wake, +/-10 mV), once
    the servo's factor was 2. Cause: VMID was still settling when reset ended (0.12 mV short:
    the weak divider at ss, 0 C charging a 0.25 pF reservoir), and OUT follows any later change
    of VMID about 52 times (gm_aux/gmb1 x Ctot/Cf). Fix: no reservoir on VMID (the divider's
    current is kept); 1.1 mV at slow. Run: signoff run --only spec (slow); the wake deck at slow
    with VMID saved.
18. **OUT drifts about 9 mV in the 9 ms after reset ends, at fast** (own row out_dc_wake: 9.9 mV
    against +/-10 mV; met, with no margin). Cause: in power-down the clamp holds OUT at VSS and
    S4 ties AZ to it, so the Rs ladder's inner nodes (the elements' floating wells m1-m4 and the
    joins n1-n3) discharge to 0 V; after wake-up they charge through junction currents over
    about 10 ms at fast, and the end element draws about 90 fA from AZ (AZ falls 0.16 mV, OUT
    moves 52 x that). Not fixed: switches on the inner nodes would add junctions that unbalance
    the ladder in run; a larger Cs (10 pF) halves the drift at an area cost. Open in
    signoff/pending. Run: the wake deck at fast with the ladder's nodes saved.

## corners and the drawn core

19. **Slow small-signal benches had no operating point** (entry 13). Fix: bench-only 1e20 H DC
    pins (benches/inc/dcpins.inc) from the wells to VDD and from AZ and every Rs ladder node to
    OUT hold the after-reset state; ac, noise and stab converge at typ, slow and fast with no
    transient fallback. The DC rows moved to the drift bench, since the pins make them zero.
    Run: signoff sim ac, noise and stab at slow.
20. **A 2 s transient ran for over 20 minutes.** Cause: the clock's PULSE source kept placing
    breakpoints every half period after the bench had gated it off, so the time step never grew.
    Fix: a PULSE with a count of 100 periods (3 ms) in the drift bench. Run: the drift deck at
    typ, 65,000 time points in 50 ms before, 4,000 after.
21. **OUT 18 mV from VMID 2 s after wake-up at typ** (second review R5; drift bench). Cause: the
    Rs ladder's inner nodes were 0.15-0.3 V below OUT when reset ended (they charge only through
    reverse-biased junctions) and drew about 1 fC from AZ while they settled over a second; OUT
    moves 52 times AZ. Attempts (scratch runs of the drift deck, schematic core): Cs 10 pF split
    to VDD and VSS, 10.7 mV; AZ's element at W = 0.42, 6.6 mV at typ but -12.1 mV at fast (more
    Rs across AZ's leakage); precharge pfets in each element's well closing in reset, kicked the
    ladder up by about 100 mV on release (-9.5 mV at slow); with equal dummies on the opposite
    gate phase, 2.1 / -5.9 / 1.1 mV at typ / slow / fast. Kept: Cs 10 pF and precharge with
    dummies.
22. **Precharge switches dragged the high-pass corner to 10 Hz at fast** (gain at 10 Hz 26.0 dB).
    Cause: driven from a VDD-level inverter, their gates sat only 0.375 V above the ladder in run,
    and at ff, 70 C the lvt channels leaked more than the junctions they bypass conduct. Fix:
    gates on rst_b (1.8 V in run). Run: signoff sim ac --corner fast.
23. **Reset-loop phase margin 53 deg** once Cs was 10 pF (it hangs on OUT in reset). Fix: Cc2 from
    3.2 to 5.0 pF (50 x 50 um); 60.9-63.2 deg. Run: signoff sim stab at every corner.
24. **Aux tail at 42.6 mV at slow** (second review R8: 1.8 kT/q, the IBA mirror in triode and 2.11
    nA a device). Fix: aux pair W/L 40 (nfet_01v8_lvt 40/1, eight fingers): 78 mV (3.3 kT/q), 2.35
    nA. A first try at 40/2 gave 74 mV but quadrupled the gate area on VMID (entry 25). Run:
    signoff sim ac --corner slow, the operating point printed.
25. **OUT 14.6 mV from VMID 10 ms after PD fell, at slow** (out_dc_wake), with the larger aux gate.
    Cause: VMID's divider (46 pA at slow) was still settling when reset ended, 0.24 mV short, and
    OUT moves 52 times VMID. Fix: divider W/L 4x (4/5 um, 190 pA at slow) and the aux gate area
    back to 40 um2: -1.4 mV. Run: the wake deck at slow with VMID and AZ printed over time.
26. **The drift bench's figures followed the time step** (extracted core, slow: -14.2 mV with 1 ms
    steps). Cause: the floating wells drift by an integration error: with 0.3 fA of junction
    current on them they moved 0.9 mV/s with 1 ms steps and the other way with 0.2 ms steps;
    abstol 1e-16 and reltol 1e-6 changed nothing, the step did. Fix: Gear, 20 us steps; the slow
    figure still moves about 3.5 mV between 20 us and 10 us steps. Run: the drift deck at slow
    and typ rerun by hand with tmax 1 ms, 0.2 ms, 50 us, 20 us and 10 us.
27. **Noise 54.3 uVrms at fast with the junction sources** (second review R3; the plan's 48).
    Attempts: Cs 10 pF (halves AZ's and Rs's share), 53.8 uVrms; Cin 20 pF (Cf 200 fF, the wells'
    shot current referred through a Cin twice as large), 40.2 uVrms. Run: signoff sim noise
    --corner fast.
28. **Supply rejection 44 dB at fast** (own row psrr, 60 dB). Not fixed: see doc/attempts/psrr.md.
29. **OUT 59-137 mV from VMID 10 ms after PD fell in 4 of 40 mismatch samples at slow** (`make
    mismatch`, doc/mismatch.md; 21 of the 40 lie outside +/-10 mV, sigma 31.6 mV against the
    first cut's 9.1 mV). Cause, read in sample 23 (seed 23) with OUT, AZ and VMID printed over
    time: the start-up overshoot of the auto-zero loop (OUT 104 mV above VMID 0.5 ms after PD
    falls) had not decayed when reset ended (12 mV and still falling at 1.55 ms, where the
    nominal run is within 1 mV by 1.4 ms), so AZ stored a value about 2 mV off and OUT moved 52
    times that after release. The slower loop comes with Cc2 at 5 pF and Cs at 10 pF. Not fixed
    in this stage: listed in signoff/pending. Runs: make mismatch; the sample's deck rerun by
    hand with signoff's start-up file (a plain ngspice run without ngbehavior=hsa gives another
    answer, -0.3 mV).
30. **The model's gain 4 % off the equations** (model bench at typ). Cause: with the capacitance
    inside ddt (ddt(C * V)), OpenVAF as installed here stamped the INP capacitor with the wrong
    sign once a constant current (i_az) was contributed elsewhere in the module. Fix: every
    capacitor written C * ddt(V). Run: signoff sim model --corner typ; tests/test_model_va.py
    checks each capacitor's effect on the gain and fails on the old form.
31. **No DC solution for the Rs ladder at slow** in the fit's I-V sweep (singular matrix, then a
    transient fallback whose currents were nA of charging current). Not fixed in the circuit
    (the channel's benches pin the ladder): at slow the fit takes Rs's conductance at 0 V from
    a 10 uHz and 1 uHz AC run with the ladder pinned to OUT by 1e30 H, so the model's Rs is
    linear there (printed rs_curve_fitted = 0). Run: signoff sim model --corner slow.
32. **Model f3db 5.6 % high at fast** (model_f3db, limit 10 %, met). The transistor channel's gain
    rises up to 2.8 % above the model's between 2 and 40 Hz (peak near 6-16 Hz) and agrees within
    0.2 % from 100 Hz to 1 kHz; that rise lifts the reference the -3 dB point is taken from. The
    core in an ideal-capacitor loop shows no rise, so its cause lies in fbnet or the servo; not
    found in this stage. Run: signoff sim model --corner fast.
33. **266 nA from VDD at fast** (the model bench's operating point of the channel, run state; the
    locked current row is at typ, 84.4 nA). Cause: the VMID divider (XDT, XDB, lvt diodes at VDD/2
    each, W/L 4/5 since failure 25) carries 186 nA at ff, 0.75 V, 70 C against 190 pA at slow: a
    diode stack's current follows the threshold and the temperature exponentially. Not fixed in
    this stage: a divider starved from the nA mirror would hold both ends. Run: the fit's
    channel_op.sp at fast rerun by hand with every MOSFET's drain current printed.
34. **Icarus reported "time reversal" in seq_tb with the digital clock** (seq_tb at typ, the
    channel model with 20 us maximum step): seven `Error: time reversal ... in Icarus Shim VPI`
    lines at the two wake-up releases (2.2 ms and 2.40 s). Cause: with the clock a d_osc there
    is no analog breakpoint at its edges, so the analog step that holds rst's fall is rejected
    after Icarus has run to the edge, and Icarus cannot step back. Fix: the bench keeps a 2 us
    maximum step (2.4 s in about 2.5 min); no error line remains. Runs: signoff sim seq_tb at typ
    with 20 us and with 2 us.
35. **The reset test counted every sample as unknown** (seq_reset, RTL and netlist: 1241 of
    1241, with rst = 1 and ovl = 0 printed). Cause: Icarus 13 returned true for `$isunknown` of
    the concatenation `{rst, ovl}` when both bits were known. Fix: each output tested on its own
    (`$isunknown(rst) || $isunknown(ovl)`). Run: python3 rtl/tb/seq_reset.py.

## servo, reset and wells' junctions

36. **A diode in a cell's netlist became an unknown subcircuit** (`unknown subckt:
    xdut.xl.xfb.xdwm1`, every run of the wake bench). Cause: signoff writes every line of a
    listed cell that names a kit model as a subcircuit call, which suits the MOSFETs and MIMs but
    not the ps2nw diode, a D model. Fix: the Rs wells' diodes are a subcircuit of cir/channel.sp
    (fbnet_rs_wells), placed in channel_split on the ladder's well nodes (xfb.m1 to xfb.m4);
    benches include channel.sp as before. Run: signoff sim wake --corner slow, 40 samples.
37. **OUT - AZ 93.9 mV at fast with the wells' substrate diodes** (own row out_az, +/-25 mV;
    10.7 mV at typ). Cause: each Rs well leaks about 39 fA to substrate at 70 C, and AZ supplies
    no DC, so the four wells' current flows down the ladder from OUT, through 16 half-elements'
    worth of resistance. Not fixed: see doc/attempts/out_az.md. Run: signoff sim out_az --corner
    fast.
38. **21 of 40 mismatch samples more than 10 mV off VMID at slow, 10 ms after PD fell** (entry
    29). Fix: a reset of 64 clock cycles (2.04 ms from PD falling to RST falling), with Cs at
    14 pF (entry 39). Over 40 samples at slow OUT - VMID spans -23.5 to +30.0 mV (sigma 9.7 mV,
    own row wake_mc, +/-30 mV, met without margin), and wake-up takes 2.18 to 2.29 ms. The worst
    sample (seed 4, +30.0 mV) is the one whose AZ still moved -38 uV in the last 0.1 ms of reset;
    every other sample moved under 2 uV. Run: signoff sim wake --corner slow, 40 samples.
39. **Lower corner 0.90 Hz at fast** (own row f_low, 0.67 Hz). Fix: Cs from 10 to 14 pF (140
    units to each rail): 0.625 Hz at fast, 5.5 mHz at typ, 97 uHz at slow. The reset loop's phase
    margin falls to 57.7 / 56.7 / 59.3 deg (typ / slow / fast) from 62.0 / 60.9 / 63.2 deg, and
    supply rejection at slow from 60.2 to 56.9 dB (psrr row, pending). Run: signoff sim lowcorner,
    stab and ac at each corner.
40. **Noise 44.5 uVrms at fast** (was 40.2) once the input wells' n-well to substrate junctions
    are modelled (1,235 um2 and 211 um a side as drawn, about 1.4 pA each at 70 C). Met against
    60 uVrms. Run: signoff sim noise --corner fast.
41. **The out_az bench did not finish at slow within signoff's 30 minutes** (1e6 s of the network
    alone, Gear). Cause not found in this stage: at ss, 0 C the ladder's nodes carry under 1e-17 A
    and the run's time steps stay small. The row has no slow figure; typ and fast finish in about
    80 s. Run: signoff sim out_az --corner slow.
42. **OUT drifted 126 mV from VMID within 2 s at fast, and the channel recovered on its own three
    times with no overload** (drift, baseline and false_recovery at fast, with the four-element
    Rs and the wells' substrate diodes; out_dc_run, rs_dc, baseline and false_recovery missed).
    Cause: entry 37. After every reset OUT walks towards AZ plus the wells' leakage times Rs, and
    at fast that passes the soft window (75 mV), so the soft trigger fired once a frame. Fix: Rs
    of two elements at W = 1.7 um (the error goes as the square of the element count at a given
    Rs), Cs 18 pF to hold the lower corner, and BAL widened to 0.56 um: OUT - AZ in steady state
    9.2 / 5.8 mV at typ / fast, 178.6 mV at slow (out_az; open at slow). Runs: signoff sim drift, baseline, false_recovery at fast; out_az,
    lowcorner at typ and fast on scratch copies of the netlist, then on the project.
43. **One of 40 mismatch samples 37.7 mV off VMID at slow with Cs 18 pF** (wake_mc, sample 37,
    +/-30 mV; -17.1 to +19.3 mV for the rest). Cause: the larger Cs slows the auto-zero loop, and
    AZ still moved up to 113 uV in the last 0.1 ms of a 64-cycle reset. Fix: N = 80 (reset ends
    2.50 ms after PD falls; wake-up stays under 3 ms). Run: signoff sim wake --corner slow, 40
    samples, with N = 64 and with N = 80.
44. **A CI run would have lasted over two hours**: each cmrr mismatch sample at slow ran over 12
    minutes (about 1.5 before), and a wake run at typ 4 minutes instead of 70 s. Cause: the window
    detector's stacked nanoamp devices raise the cost of each time step about three times, and the
    analog PULSE clock's edges set the number of steps. Fix: every bench that runs the sequencer
    takes the digital clock of benches/inc/seq_cosim_dclk.inc (CLK32K has no analog load in the
    channel; it feeds only the sequencer's RTL), the datasheet's ds_overload too. wake at slow 15.5 s, cmrr at slow 42 s, func at fast 42 s, with no time-reversal line in
    any log. Runs: signoff sim wake, cmrr, func with each clock.
45. **X jumped 186 mV every reference period** (the tuning loop's summing node, first cut of
    rstune). Cause: each 5 fC packet of the 10 fF reference arrives faster than the integrator
    can take it. Fix: 1 pF from X to VSS (5 mV a packet). Run: a scratch deck of rstune alone at
    typ.
46. **TUNE held at 0.27 V at fast with the tuning loop open.** Cause: the lvt PMOS that turns the
    integrator's output into the followers' current leaked enough at 70 C to set TUNE by itself.
    Fix: a pfet_01v8, W 2 / L 0.5. Run: signoff sim lowcorner --corner fast.
47. **"Timestep too small" at REF's first edge** in the small-signal benches' settling transient
    and in out_az at fast. Cause: the 1e20 H DC pins (1e30 H already failed at the first time
    point). Fix: the pins drop to 1e9 H for the settling transient and return to 1e20 H for the
    sweep (benches/inc/ctlsettle.inc); out_az starts its phases 50 us in. Run: signoff sim
    lowcorner and out_az at typ and fast.
48. **No operating point with TUNE pinned.** Cause: with the reference still, X has no DC level of
    its own. Fix: X pinned to AZ by a bench switch that opens 10 us into the transient
    (benches/inc/ctlpin.inc). Run: signoff sim lowcorner --corner typ.
49. **The well buffers' offset was -19.5 mV at fast**, and out_az read -35 mV (limit +/-5).
    Cause: short devices in the 5-transistor buffer. Fix: pair L 4, load L 8: -7.0 mV offset,
    out_az -10.5 mV at fast. Run: signoff sim out_az --corner fast.
50. **The Rs elements conduct twice as much with OUT 0.1 V above AZ as below it** (the model fit's
    DC sweep of fbnet with TUNE held, typ: +126.5 fA at +0.1 V, -62.3 fA at -0.1 V). Cause, in
    part: each gate follower is an NMOS whose body sits at VSS, so its Vgs, the element's Vsg,
    grows with the middle node's level (body effect); with the followers' bodies tied to their
    sources the asymmetry at +/-0.06 V fell from 48 % to 15 %, and the rest is still open. Run:
    signoff sim model --corner typ, fbnet_rs.dat.
51. **Icarus "time reversal" errors in every long transient once the sequencer drove REF**
    (false_recovery at typ: 380 error lines, its row unmeasured). Cause: d_cosim reports an output
    only after the analog step has passed it and cuts the step back to it; when ngspice shortens
    the retried step further, Icarus is already past the edge. Icarus also keeps 1 ns ticks, so
    an output can come up to a tick late. Fix: bench-side breakpoints 1.5 ns after every clock
    edge that moves ref_clk (a copy of ref_clk delayed 15.5 periods and sampled by the clock, and
    PD sampled and delayed 17 periods for the first edge), with d_cosim's delay at 2 ns
    (benches/inc/seq_cosim_dclk.inc): no error line in false_recovery, baseline, drift, recovery,
    wake and func at typ. A 1 us delay with 1 us ramps halved the time points but broke seq_tb's
    1 us checks at PD and was not kept. Runs: signoff sim of those benches at typ.
52. **The channel's transients run about four times slower with the reference clocked** (func at
    typ, 130 ms: 120 s, against 28 s with REF held low and 28 s with REF toggling at the bridge
    but not reaching swdrv; 92 s with swdrv toggling its phases but the switches not connected).
    Cause: each REF edge passes through swdrv's 1.8 V inverter and NOR chain, whose nanosecond
    transitions cost about forty time points an edge, 2048 edges a second. Slower final inverters
    (L 4, 50 fF) made it slower (151 s). Not fixed: the phases taken from the sequencer's own
    cells (two registered outputs, no analog chain) would cost about what the bridge alone does.
    Until then the CI run is far over its 30-minute aim. Runs: signoff sim func --corner typ on
    scratch copies (REF held, swdrv's REF input held, rstune's switches held).
53. **f_low 2.57 Hz at fast with the loop in range** (a second cut of the servo resistor). Cause:
    S4's and S4D's n+ diffusions on AZ faced a p-well at OUT, and a junction at zero volts still
    conducts: 3.2 pS at fast, four times Rs's own conductance. Moving S4 into element 2's well as
    an lvt pfet brought fast to 0.81 Hz, then 0.69 Hz. That cut's gate shifters used a 3.3 V
    native nfet, outside the specification's devices, and was not kept (doc/attempts/f_low.md,
    attempt 2). Run: signoff sim lowcorner --corner fast on the branch of that cut.
54. **The tuning loop at its ceiling at slow** (first cut: TUNE 365 mV, X 86 mV above AZ, f_low
    0.107 Hz). Cause: a pfet_01v8 element at L 0.5 needs about 0.3 V of Vsg at ss, 0 C, so its gate
    sits near 0.03 V, where the follower's sink (W 0.42 / L 4) cannot pass the follower's current.
    Sinks of L 0.5 with a TUNE diode of L 0.5 left it there (TUNE 345 mV, X 87 mV above AZ) and
    moved out_az at fast to -26 mV; not kept. Runs: signoff sim lowcorner out_az at the three
    corners (doc/attempts/f_low.md, attempts 1 and 3).
55. **The clean-clone CI run of the tuned servo resistor overran** (commit 2703df1 with attempt 1
    of doc/attempts/f_low.md): drift ran past signoff's 30-minute time-out at typ, slow and fast
    and was ended without a figure, baseline and false_recovery were on the same course, and the
    nine long transients on eight cores put the whole run near two hours. Cause: failure 52 (the
    reference clock's edges through swdrv). Fix: the tuned resistor stays off the channel until
    its phases come from the sequencer's cells and its range holds (doc/attempts/f_low.md). Run:
    bash .ci/run on a clean clone, stopped at 42 minutes.
