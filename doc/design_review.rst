=====================================
drawbulk-biopotential: design review
=====================================

1. Findings and answers
=======================

The plan was reviewed before any circuit existed (DR1-DR10), the plan and specification once
more before the first channel was built (SR1-SR3), the first channel as built (R1-R8), the
channel built to the specification (R9-R13), and the plan of the work beyond it (P1-P5). The
table below gives, for each finding, its failing case, its severity, the fix or the reason for
none, and the run or test that shows the answer. Severity is *high* where a locked row or the
channel's function fails, *medium* where a project row or a stated margin fails, and *low*
where only a budget or a record is affected. Figures are from ``signoff run
signoff/biopotential.toml`` in the CI run of commit e8383ab, with the core simulated from its
extracted layout (capacitance only) and the other blocks as schematics, unless a line names
another run. Design failures met on the way are in doc/failures.md by number.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 30 37

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and status
   * - DR1
     - Reset parked OUT at VMID - 106 Vos: a 2 mV offset steps OUT by 0.21 V on release
     - high
     - Auto-zeroing reset: the servo (Rs, Cs, aux pair) closes through S4 in reset and stores
       the offset on Cs; reset is slowed by a switched capacitor (Cc2), not a current boost,
       so no DC level moves on release (failures 3, 16, 17, 25)
     - wake, own row out_dc_wake (+/-10 mV at 10 ms) at every corner: 0.61 / 0.68 / 0.81 mV at
       typ / slow / fast. Met at the corners; over 40 mismatch samples at slow (own row
       wake_mc) OUT - VMID spans -37.7 to +14.9 mV: open, see R9
   * - DR2
     - OUT's DC through well-facing pseudo-resistors multiplies the offset 2-100 times
     - high
     - Rw ties the wells to VDD; no DC path from OUT into a well; the servo sets OUT
     - drift, own row out_dc_run (+/-10 mV over 10 ms-2 s): 5.19 / -1.95 / 8.58 mV at typ /
       slow / fast. Met (the slow figure of the earlier circuit followed the integration step:
       failure 26, doc/attempts/out_dc.md)
   * - DR3
     - Level-shift followers could not keep their node within 100 mV of the wells
     - high
     - Followers dropped with DR2's servo
     - By construction: cir/ holds no follower
   * - DR4
     - A pseudo-resistor is linear only within kT/q; 0.1-0.2 V across it moves the corner
     - medium
     - Rs carries no DC current and is four symmetric junction-limited elements that compress
       rather than expand
     - drift, own row rs_dc (+/-25 mV over 10 ms-2 s): 4.69 / -2.60 / 7.50 mV. Met; steady
       state in out_az (P2)
   * - DR5
     - ngspice's gmin of 1e-12 S swamps the teraohm nodes
     - high
     - gmin = 1e-18 in the configuration's spice options
     - ``make gmin-crossing`` (doc/gmin-crossing.md): ac, noise and iq at typ with gmin 1e-17,
       1e-18 and 1e-19. Met
   * - DR6
     - Power-down current: S3 and the clamp short VMID; the divider and the bench bias draw
       under PD
     - high
     - No S3; VMID's divider has a PD header; IBIAS opens under PD; the bench bias draws from
       VDD with compliance and is counted
     - pd at fast, locked row i_pd: 4.80 nA (limit 10). Met
   * - DR7
     - The PMOS self-cascode load's inner node moves +/-80 mV across corners, capping the swing
     - medium
     - The stage-2 load is lvt over lvt (a pfet_01v8 main device cannot carry nanoamps at
       0.65 V), whose inner drop tracks across corners
     - func with 150 mV peak at OUT, 10 Hz, own row swing_thdn (harmonics and noise against the
       fundamental, at most 1 %): 0.062 / 0.104 / 0.185 % at typ / slow / fast, gain 39.93-40.04 dB. Met
   * - DR8
     - Well-junction shot noise missing from the budget and from .noise
     - medium
     - Superseded by R3: the noise bench adds the junction sources at every corner; the hand
       line is retired
     - noise: see R3
   * - DR9
     - A start-up figure that waits for the wells cannot meet 2 ms
     - medium
     - t_start_ms reads bias branch currents only
     - wake, locked row startup: 0.107 / 0.72 / 0.086 ms (limit 2). Met
   * - DR10
     - S4 hangs Cs on OUT in reset: about 28 deg of phase margin
     - high
     - Cc2 switched in parallel with Cc in reset; 5.0 pF since Cs is 10 pF (failure 23)
     - stab, locked row stability_reset: 53.1-56.0 deg with Cs 18 pF (limit 45; the plan's 60
       deg budget is not met). Met
   * - SR1
     - At 70 C the junction leakage at AZ through Rs moves OUT
     - high
     - BAL's p+ pushes up what S4's and S4D's n+ pull down; Cs 10 pF halves the effect of what
       is left
     - drift rows out_dc_run and rs_dc at fast: 8.58 and 7.50 mV. Met at fast
   * - SR2
     - Rs carries the full output swing and could rectify or expand
     - medium
     - Rs is four symmetric, junction-limited elements: their conductance falls at 150 mV peak
     - func at every corner, 10 Hz, 1.5 mV peak: 39.93-40.04 dB. Met
   * - SR3
     - Supplies that come up with PD low may leave the channel unreset
     - medium
     - Power-up rule (PD high while the supplies, IBIAS and CLK32K come up) stated in the
       datasheet, section 3.1, and beside the sequencer's flops; no power-on reset is built
     - Every transient bench ramps the supplies with PD high (uic); seq_reset shows every output
       known once PD is asserted from an unknown state (RTL and synthesised netlist). No bench
       powers up with PD low: waived in signoff/pending (power_on_reset)
   * - R1
     - At slow no operating point converges: the small-signal figures came from a wrong state
     - high
     - Bench-only 1e20 H DC pins (benches/inc/dcpins.inc) from the wells to VDD and from AZ
       and every ladder node to OUT; transient benches start from a supply ramp with PD high;
       the DC rows read the drift transient (failure 19)
     - ac, noise and stab converge at typ, slow and fast; signoff prints no transient-fallback
       note. Met
   * - R2
     - iq added the bench bias instead of subtracting it (87.6 nA was 77.6 nA)
     - low
     - abs(ivdd) - abs(ibb), in benches/inc/iq_meas.inc
     - tests/test_iq_meas.py (known 80 nA load, and a window past the run that must print
       nothing); iq at typ, locked row i_active: 87.2 nA. Met
   * - R3
     - .noise omitted the junction shot noise of the wells and AZ, and Rs's noise: 54.6 uVrms at
       fast
     - high
     - Noiseless bench-level sources sized from bench replicas of the drawn junctions at each
       corner (benches/inc/shot_noise.inc); Cin 20 pF and Cs 10 pF (failure 27)
     - noise, locked row noise: 34.0 / 34.5 / 44.4 uVrms at typ / slow / fast with the sources
       (limit 60, plan 48); tests/test_shot_noise.py. Met
   * - R4
     - Wake-up 4.78 ms at fast: the Rs ladder recharged after release
     - medium
     - Precharge pfets tie the ladder to OUT in reset, with equal dummies (failures 21, 22)
     - wake, own row wake_all (3 ms at every corner since the reset of 80 cycles): 2.88 / 2.69 /
       2.99 ms at typ / slow / fast. Met, with 13 us to spare at fast
   * - R5
     - OUT drifts from 3.4 mV at 10 ms to 18.7 mV at 2 s at typ
     - medium
     - Ladder precharge and Cs 10 pF (doc/attempts/out_dc.md)
     - drift, own row out_dc_run: 5.19 / -1.95 / 8.58 mV at typ / slow / fast. Met
   * - R6
     - Supply rejection about 10 dB: AZ held on Cs to VSS against VMID = VDD/2
     - medium
     - Cs split between VDD and VSS, so AZ follows VDD/2 with VMID. The input stage's own
       common-mode path remains (doc/attempts/psrr.md)
     - ac, own row psrr (60 dB): 59.5 / 54.8 / 45.6 dB. Open at every corner (see R10)
   * - R7
     - Lower corner and overload recovery follow the junctions
     - low
     - Lower corner held under 0.67 Hz by Cs 18 pF and the two-element Rs; automatic overload
       recovery (P3)
     - lowcorner, own row f_low (<= 0.67 Hz): 5.6 mHz / 0.17 mHz / 0.605 Hz at typ / slow /
       fast. Met; recovery rows under P3
   * - R8
     - Aux tail at 42.6 mV (1.8 kT/q) at slow; VMID's divider at 46 pA
     - medium
     - Aux pair W/L 40: tail 78 mV (3.3 kT/q); divider W/L 4x, 190 pA at slow (failures 24, 25)
     - ac operating point at slow (scratch print of the bench); wake at slow, out_dc_wake
       -5.9 mV. Met
   * - R9
     - The 32-cycle reset ended before the auto-zero loop settled: 21 of 40 samples at slow more
       than 10 mV off VMID, seed 23 at +136.5 mV
     - high
     - Reset of 80 cycles (2.50 ms after PD falls); the wake bench prints AZ's change over the
       last 0.1 ms of reset (failures 38, 43; doc/attempts/wake_mc.md)
     - wake, own row wake_mc (+/-30 mV in each of 40 samples at slow): -37.7 to +14.9 mV (one sample out, sigma 11.1 mV); AZ's change
       in the last 0.1 ms of reset -10.3 to +4.2 uV over the 40 samples: the loop has settled, and the spread left is the
       servo's factor 2 on the offset. Open (pending, three attempts)
   * - R10
     - Supply rejection misses at typ and fast, and slow's pass is a null between two paths
     - medium
     - None in this stage: the fix is in the first stage's common-mode conversion (the next
       stage of work); Cs 18 pF moved the figures (doc/attempts/psrr.md, attempt 4)
     - ac, own row psrr (60 dB): 59.5 / 54.8 / 45.6 dB at typ / slow / fast. Open (pending)
   * - R11
     - The VMID divider draws 186 nA at fast (266 nA for the channel)
     - medium
     - None in this stage: a ratio divider with a buffer (P1) is the next stage of work
     - No row judges it yet; open in signoff/pending (vmid_divider_fast)
   * - R12
     - Benches passed a wake-up settling to the wrong level: t_wake is taken to OUT's own 10 ms
       value, and out_dc_wake judged the nominal sample only
     - high
     - A CI row over the 40 mismatch samples (wake_mc) judges OUT - VMID itself; AZ's settling is
       printed
     - wake: wake_mc as R9; wake_all tightened to 3 ms: 2.88 / 2.69 / 2.99 ms at typ / slow / fast. wake_all met
   * - R13
     - The 1.8 V domain's leakage is not accounted for
     - low
     - Stated from the synthesised flop count (38 flops: 0.2 nA at typ, about 129 nA at fast from
       the Liberty leakage); measured on the netlist in the next stage of work
     - doc/seq.md, section 2.4 (estimate, not a simulation). Open
   * - P1
     - VMID from a mirrored current breaks the servo's reference
     - high
     - Not built in this stage: the next stage of work replaces the divider
     - Open (the vmid rows are not yet written)
   * - P2
     - The Rs ladder's floating wells leak to substrate, and that current can only come from OUT
     - high
     - The kit's ps2nw diode on every floating well (input wells from the drawn core, Rs wells
       as planned) in every bench, with its shot noise; Rs of two elements (the error goes as the
       square of the element count at a given Rs), Cs 18 pF, BAL 0.56 um (failures 36-37, 42;
       doc/attempts/out_az.md)
     - out_az (+/-25 mV, steady state): 9.2 / 178.6 / 5.8 mV (slow open, pending) at typ / slow / fast; noise with the wells'
       shot noise: 34.0 / 34.5 / 44.4 uVrms
   * - P3
     - A cold servo parks OUT inside a rail-only window for minutes
     - high
     - Window detector ovl (hard about +/-0.2 V, soft about +/-70 mV), the sequencer's hard count
       (32 ticks) and soft frame (448 of 512 ticks), recovery along the wake-up's path with OVL
       high; AREC selects it
     - recovery (<= 200 ms after a 50 mV step): 34.0 / 33.8 / 80.0 ms; baseline (<= 2 s after a 1.5 mV
       step): 0.50 / 0.50 / 1.04 s; false_recovery (0 events with a 150 mV-peak sine and 2 s of beats):
       0 at every corner; ovl window rows; seq_tb; fault circuit_ovl_inputs_swapped caught by recovery
   * - P4
     - Lead-off pull-ups with no return path, and a pad clamp at the threshold
     - high
     - Not built in this stage: lead-off detection is the stage after next; the sequencer's
       hold-off input (loff) is built and tied low
     - seq_tb checks the hold-off. The rest open
   * - P5
     - The noise lever cannot reach 30 uVrms within the current budget
     - medium
     - Not in this stage: the noise breakdown and load-mirror area come with the next stage
     - noise_stretch (stretch row): 34.0 uVrms at typ, missed
   * - R14
     - Ordinary baseline wander fires the soft window: the junction-conducting Rs puts the lower
       corner at 5.6 mHz at typ and 0.17 mHz at slow, so 1 mV of 0.25 Hz wander passes at full gain
     - high
     - Not in the channel yet. A servo resistor tuned against the clock (pseudo-resistor
       elements whose gates follow their middle nodes, a replica loop against a 10 fF reference
       at 1024 Hz from the sequencer's ref_clk) was built in three attempts; its loop runs out of
       range at slow and fast, and its clock made the channel's transients four times dearer
       (doc/attempts/f_low.md; failures 45-55). The sequencer's ref_clk and the rows are in place
     - lowstep, own row f_low (0.4-0.67 Hz, decay of a 0.2 mV step): no figure at typ and slow (the step decays 6.6 % and 4.0 % in 0.435 s), 0.521 Hz at fast (CI run of 8990ce3); lowcorner (ac):
       5.6 mHz / 0.17 mHz / 0.605 Hz (CI run of e8383ab; the channel's circuit is unchanged since). Open (signoff/pending); the wander bench comes with the next stage
   * - R15
     - The window edges rest on minimum devices and are judged on the nominal sample only
     - medium
     - Not in this stage: one device flavour a pair at four times the gate area, and edge rows
       over 40 samples, are the next stage of work
     - ovl rows (nominal): hard edges 184-248 mV, soft edges 59-88 mV over the three corners (CI run of 8990ce3). Open
   * - R16
     - At 0 C the servo walks OUT to VMID + 180 mV (OUT - AZ 178.6 mV at slow)
     - high
     - Not in the channel yet: R14's resistor, about 1e12 ohm at every corner, with S4 in a p-well
       on OUT and the Rs wells on buffers, left OUT - AZ at -0.06 / +0.006 / -10.5 mV at typ /
       slow / fast in its DC solve (attempt 1), -0.009 / +0.0004 / -3.59 mV in attempt 2
     - out_az (1e6 s run of the network), own row tightened to +/-5 mV: 9.2 / 178.6 / 5.8 mV at typ / slow / fast (CI run of 8990ce3). Open
   * - R17
     - A recovery reset stores the signal's instant as its zero
     - medium
     - Answered in the plan by the lower corner itself (Q3: no fast-settle phase); the benches at
       several phases of the beat train are the next stage of work
     - Open (baseline_phase, next stage)
   * - R18
     - The recovery row times a drift and accepts a wrong level
     - medium
     - Not in this stage: the recovery row's new reading and recovery_level are the next stage
       of work
     - recovery as it stands: 34.1 / 33.8 / 80.3 ms (CI run of 8990ce3). Open
   * - Q1
     - A replica that copies a gate voltage copies no conductance, and a fixed gate rectifies
     - high
     - In R14's attempts each element's gate follows its own middle node and the replica sits at
       AZ's level on an identical follower. Attempt 2's five samples spread 0.2-1.4 Hz at slow,
       and a follower on the substrate makes an element conduct more one way (failure 50)
     - f_low_mc (40 samples at slow and fast): 0.11-0.18 mHz at slow (all 40 samples out), 0.432-0.650 Hz at fast (all in) (CI run of 8990ce3); sine_shift (false_recovery's
       150 mV-peak sine): -1.5 / 0.5 / 5.3 mV, met on the junction Rs. Open
   * - Q2
     - A 0.3 Hz floor does not carry the step and wander rows
     - medium
     - Floor 0.4 Hz in the f_low row; baseline within 1.2 s and the wander bench are the next
       stage of work
     - f_low as R14; baseline as it stands: 0.50 / 0.50 / 1.03 s (CI run of 8990ce3)
   * - Q3
     - A fast-settle phase stores a new error and uses recovery time
     - medium
     - No fast-settle phase is built; OUT - AZ within +/-5 mV is R16's
     - out_az as R16
   * - Q4
     - A diagnostic band multiplies AZ's leakage by ten
     - low
     - Left out of this step, as the plan says
     - None (no such mode is built)
   * - Q5
     - A switched-capacitor Rs is set by its switches
     - medium
     - In R14's attempts clocked parts live only in the replica's reference (10 fF, 5 fC a
       period) and the signal path stays continuous; attempt 1 left under 0.02 mV of ripple at
       OUT at typ and 0.08-0.25 mV at fast (scratch transients)
     - drift, own rows clock_ripple (<= 0.5 mV peak to peak over 1.9-2.0 s) and clock_tone
       (<= 0.1 mV below 250 Hz), on the channel as built: 0.031 / 0.018 / 0.089 mV and 0.008 / 0.005 / 0.034 mV, met; no clocked part reaches the channel yet (CI run of 8990ce3)
   * - R19
     - A sampling capacitor reset between samples kicks OUT, which needs more than one CLK32K
       period to settle
     - low
     - None. Every row holds with the 1 pF fixed, as the datasheet states (section 3)
     - None (no testbench switches the capacitor)
