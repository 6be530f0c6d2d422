=====================================
drawbulk-biopotential: design review
=====================================

1. Findings and answers
=======================

The plan was reviewed before any circuit existed (DR1-DR10), the plan and specification once
more before the first channel was built (SR1-SR3), and the first channel as built (R1-R8). The
table below gives, for each finding, its failing case, its severity, the fix or the reason for
none, and the run or test that shows the answer. Severity is *high* where a locked row or the
channel's function fails, *medium* where a project row or a stated margin fails, and *low*
where only a budget or a record is affected. Figures are from ``signoff run
signoff/biopotential.toml`` in the CI run of commit 7878ef4, with the core simulated from its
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
     - wake, own row out_dc_wake (+/-10 mV at 10 ms) at every corner: 0.6 / -5.9 / 0.7 mV at
       typ / slow / fast. Met at the corners; over 40 mismatch samples at slow OUT - VMID
       spans -19.1 to +136.5 mV (doc/mismatch.md; failure 29): open
   * - DR2
     - OUT's DC through well-facing pseudo-resistors multiplies the offset 2-100 times
     - high
     - Rw ties the wells to VDD; no DC path from OUT into a well; the servo sets OUT
     - drift, own row out_dc_run (+/-10 mV over 10 ms-2 s): 0.9 / -10.3 / -4.6 mV. Open at
       slow: the figure follows the integration step (failure 26, doc/attempts/out_dc.md)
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
     - drift, own row rs_dc (+/-25 mV over 10 ms-2 s): 0.4 / -11.1 / -5.8 mV. Met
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
     - pd at fast, locked row i_pd: 4.76 nA (limit 10). Met
   * - DR7
     - The PMOS self-cascode load's inner node moves +/-80 mV across corners, capping the swing
     - medium
     - The stage-2 load is lvt over lvt (a pfet_01v8 main device cannot carry nanoamps at
       0.65 V), whose inner drop tracks across corners
     - func with 150 mV peak at OUT, 10 Hz, own row swing_thdn (harmonics and noise against the
       fundamental, at most 1 %): 0.061 / 0.093 / 0.125 % at typ / slow / fast, gain 39.93-40.14 dB. Met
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
     - wake, locked row startup: 0.09 / 0.46 / 0.07 ms (limit 2). Met
   * - DR10
     - S4 hangs Cs on OUT in reset: about 28 deg of phase margin
     - high
     - Cc2 switched in parallel with Cc in reset; 5.0 pF since Cs is 10 pF (failure 23)
     - stab, locked row stability_reset: 60.9-63.2 deg (limit 45). Met
   * - SR1
     - At 70 C the junction leakage at AZ through Rs moves OUT
     - high
     - BAL's p+ pushes up what S4's and S4D's n+ pull down; Cs 10 pF halves the effect of what
       is left
     - drift rows out_dc_run and rs_dc at fast: -4.6 and -5.8 mV. Met at fast
   * - SR2
     - Rs carries the full output swing and could rectify or expand
     - medium
     - Rs is four symmetric, junction-limited elements: their conductance falls at 150 mV peak
     - func at every corner, 10 Hz, 1.5 mV peak: 39.93-40.14 dB. Met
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
       nothing); iq at typ, locked row i_active: 84.4 nA. Met
   * - R3
     - .noise omitted the junction shot noise of the wells and AZ, and Rs's noise: 54.6 uVrms at
       fast
     - high
     - Noiseless bench-level sources sized from bench replicas of the drawn junctions at each
       corner (benches/inc/shot_noise.inc); Cin 20 pF and Cs 10 pF (failure 27)
     - noise, locked row noise: 33.7 / 34.2 / 40.2 uVrms at typ / slow / fast with the sources
       (limit 60, plan 48); tests/test_shot_noise.py. Met
   * - R4
     - Wake-up 4.78 ms at fast: the Rs ladder recharged after release
     - medium
     - Precharge pfets tie the ladder to OUT in reset, with equal dummies (failures 21, 22)
     - wake, own row wake_all (5 ms at every corner): 1.44 / 1.63 / 1.56 ms at typ / slow / fast. Met
   * - R5
     - OUT drifts from 3.4 mV at 10 ms to 18.7 mV at 2 s at typ
     - medium
     - Ladder precharge and Cs 10 pF (doc/attempts/out_dc.md)
     - drift, own row out_dc_run: 0.9 mV at typ, -4.6 mV at fast; open at slow (see DR2)
   * - R6
     - Supply rejection about 10 dB: AZ held on Cs to VSS against VMID = VDD/2
     - medium
     - Cs split between VDD and VSS, so AZ follows VDD/2 with VMID. The input stage's own
       common-mode path remains (doc/attempts/psrr.md)
     - ac, own row psrr (60 dB): 53.2 / 60.2 / 43.8 dB. Open at typ and fast after three
       attempts
   * - R7
     - Lower corner and overload recovery follow the junctions
     - low
     - None in the circuit at this stage: the datasheet gives the lower corner at each corner
       and the recovery by a PD pulse; a temperature-stable servo follows the specification
     - ``make datasheet-runs`` (outside CI; datasheet, sections 4.2 and 6): lower -3 dB corner 8.1 mHz /
       under 1 mHz / 0.90 Hz at typ / slow / fast; after a 50 mV step rails OUT, PD pulsed,
       OUT within 2.5 mV 1.46 / 1.26 / 1.54 ms after PD falls. Recorded, no limit
   * - R8
     - Aux tail at 42.6 mV (1.8 kT/q) at slow; VMID's divider at 46 pA
     - medium
     - Aux pair W/L 40: tail 78 mV (3.3 kT/q); divider W/L 4x, 190 pA at slow (failures 24, 25)
     - ac operating point at slow (scratch print of the bench); wake at slow, out_dc_wake
       -5.9 mV. Met
