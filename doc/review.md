# Design review: findings and the runs that answer them

The design review of the plan (ten findings, DR1-DR10) and a second review of the plan and the
specification (three cases, SR1-SR3). Each line names the test or run that answers it, or says
that it is not answered yet and why. Figures are from the schematic, taken by `signoff run
signoff/biopotential.toml` in the CI run (`make test` on a clean clone) unless a line says
otherwise.

| ID | Finding | Answer in the design | Shown by | Status |
|---|---|---|---|---|
| DR1 | Reset parked OUT at VMID - 106 Vos | Auto-zeroing reset: the servo (Rs, Cs, aux pair) closes through S4 in reset and stores the offset on Cs; reset is slowed by a capacitor (Cc2), not by a current boost, so no DC level moves on release (doc/failures.md, 3); VMID settles within reset (17) | wake: OUT and VMID 10 ms after PD falls, own row out_dc_wake (+/-10 mV): 3.4 / 1.1 / 9.9 mV at typ / slow / fast; over the 40 mismatch samples at slow (cmrr, printed 3 ms after reset ends): -15.0 to +18.8 mV, sigma 9.1 mV (3 sigma inside +/-30 mV) | answered; at fast the row is met with no margin (the servo ladder's precharge, doc/failures.md, 18; pending) |
| DR2 | OUT's DC through well-facing pseudo-resistors | Rw ties the wells to VDD; no DC path from OUT into a well | ac prints out_dc_mv, own row out_dc_run (+/-10 mV): 8.2 mV typ, -5.3 mV fast; the 40 samples at slow: as DR1 | answered at typ and fast and in the 40 samples; ac at slow pending (no DC solution) |
| DR3 | Level-shift followers could not track the wells | Followers dropped (DR2's servo) | by construction: cir/ holds no follower | answered |
| DR4 | Pseudo-resistor linear only within kT/q | Rs carries no DC current; Rs is four symmetric, junction-limited elements, which compress rather than expand at large signal | ac prints rs_dc_mv, own row rs_dc (+/-25 mV): 7.4 mV typ, -5.9 mV fast | slow pending (no DC solution) |
| DR5 | ngspice's gmin swamps the teraohm nodes | gmin = 1e-18 in the configuration's spice options | `make gmin-crossing` (doc/gmin-crossing.md): ac, noise, iq at typ with 1e-17, 1e-18, 1e-19 | answered at typ (see that file for what moves); at slow no gmin from 1e-22 to 1e-16 gives a DC solution (doc/failures.md, 13) |
| DR6 | Power-down current budget | No S3; VMID's divider has a PD header; IBIAS opens in PD; the bench bias draws from VDD with compliance and pd counts it | pd at fast: 4.67 nA (limit 10), of which the bench bias 0.002 nA; OUT 0.002 mV, VMID 0.02 mV | answered |
| DR7 | PMOS lvt-over-standard load's inner node moves across corners | A pfet_01v8 main device cannot carry nanoamps at 0.65 V (about 0.8 V of Vsg needed), so the stage-2 load is lvt over lvt, whose inner drop tracks across corners | func with 150 mV peak at OUT (10 Hz): 39.93 / 39.95 / 40.09 dB at slow / typ / fast | partly: no dedicated output-swing run (pending) |
| DR8 | Well-junction shot noise missing | Hand estimate beside the .noise figure | fast: the junctions on each summing node carry about 1.8 pA (sum of the ibd, ibs magnitudes of the devices on INN at the fast ac operating point, read by hand with ngspice's print); 2 q I / (2 pi f Ctot)^2 over 0.5-250 Hz with Ctot 8.8 pF gives 27 uVrms for both nodes, 45 uVrms with the .noise figure 35.6 (limit 60) | open: above the plan's 1 pA per node (the self-cascode units' inner diffusions); pending |
| DR9 | Start-up final value included the wells | t_start_ms is from bias branch currents only (reference diode, IBC, one IBA unit, VBP2 replica, VMID divider) | wake: 0.082 / 0.31 / 0.071 ms at typ / slow / fast (limit 2) | answered |
| DR10 | Reset loop loaded by Cs | Cc2 (3.2 pF) switched in parallel with Cc in reset: crossover about 3.1 kHz | stab: pm_reset_deg 62.6 deg typ, 62.7 deg fast | slow pending (no DC solution) |
| SR1 | At 70 C, junction leakage at AZ through Rs moves OUT | fbnet balances AZ's leakage: BAL's p+ pushes up what S4's and S4D's n+ pull down; Rs Cs 5.3 s at fast | fbnet alone (scratch runs, doc/fbnet.md): AZ - OUT +5.9 mV fast, -7.4 mV typ; in the channel the own rows rs_dc and out_dc_run (above) and out_dc_wake, 9.9 mV at fast | fixed at typ and fast (at fast with no margin after wake-up: the ladder's precharge, pending); slow pending |
| SR2 | Rs carries the full output swing | Rs is four symmetric, junction-limited elements: at 150 mV peak its conductance falls (0.95x fast, 0.82x typ) and it rectifies 0.3-1.1 mV; func's sine is 10 Hz, 1.5 mV peak at every corner | fbnet alone (scratch runs, doc/fbnet.md); func row at every corner, 39.93-40.09 dB | fixed |
| SR3 | If the supplies come up with PD low, the channel may never be reset | The power-up rule is in the README's port table and the channel's and sequencer's header comments: PD high while the supplies, IBIAS and CLK32K come up | documentation only; no power-on reset is built and no bench powers up with PD low | documented; the power-on reset is pending |
