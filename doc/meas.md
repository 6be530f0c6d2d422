# Measurement package `meas`

## 1. Operation

Each bench deck writes its waveforms with the ngspice `wrdata` command into the folder it runs
in. The bench's post command, started in the project root, then runs one module of `meas`:

```
python3 -m meas.NAME [options]
```

The module reads its files from `$SIGNOFF_DIR` (or `--dir FOLDER`), prints one `name = value`
line per figure on stdout with 6 significant digits, and exits 0. Only numpy and the Python
standard library are used.

### 1.1 The wrdata file format

For every vector on the `wrdata` line, ngspice 45 writes the scale (time or frequency) and then
the value. A real vector takes one column and a complex vector two (real and imaginary), so
`wrdata f.dat a b` writes `scale a scale b`. With `set wr_singlescale` the scale is written once
(`scale a b`), and with `set wr_vecnames` the first line holds the names. Both layouts and the
name line are accepted by every module.

### 1.2 Failures

On any failure the module prints exactly one line `meas.NAME: error: <reason>` on stderr,
prints no figure and exits 1. A usage error, such as a missing required option, exits 2. A
figure is never defaulted, so a figure that cannot be measured makes the module fail.

The failures common to every module are listed below.

| failure | message contains |
| --- | --- |
| file not there | `missing file <path>` |
| no rows, or fewer than 2 rows | `no data rows`, `1 data rows, need at least 2` |
| a row that is not numbers (an ngspice error text, a cut line) | `line N: not numeric` or `line N: k columns` |
| NaN or Inf anywhere | `non-finite value` |
| scale not strictly increasing (two sweeps in one file) | `not strictly increasing` |
| wrong number of columns for the vectors expected | `k columns, expected ...` |
| no folder | `no data folder: set SIGNOFF_DIR or pass --dir` |

Band edges are checked with a relative slack of 1e-6, because `wrdata` prints nine significant
digits (a sweep ending at 250 Hz may read 249.999999).

## 2. Modules

### 2.1 meas.f3db: mid-band gain and upper -3 dB frequency

The input `ac_gain.dat` (`--file`) holds the frequency (Hz) and the linear gain magnitude (V/V).
The deck writes it as follows:

```
ac dec 20 0.1 10k
let g = mag(v(out)/(v(lp)-v(ln)))
wrdata ac_gain.dat g
```

The figures are defined below.

| figure | definition |
| --- | --- |
| `gain_10hz_db`, `gain_100hz_db` | Gain at exactly 10 Hz and 100 Hz, interpolated linearly in (log f, dB). |
| `f3db_hz` | The first frequency above 100 Hz where the gain falls below the reference minus 3 dB, interpolated linearly in (log f, dB) between the bracketing points. The reference is the largest gain over 10-100 Hz, taken from the interpolated 10 Hz and 100 Hz values and every sweep point between them. |

The module fails when the sweep does not span 10-100 Hz, when a gain is not positive (dB or a
real part was written instead of `mag()`), when the gain at 100 Hz is already below the reference
minus 3 dB, or when the gain never falls that far within the sweep. A complex vector (three
columns) is refused.

### 2.2 meas.noise: input-referred noise, 0.5-250 Hz

The input `noise.dat` (`--file`) holds the frequency (Hz) and `inoise_spectrum` (V/sqrt(Hz)).
The deck writes it as follows:

```
noise v(out) Vsrc dec 20 0.1 10k
setplot previous
wrdata noise.dat inoise_spectrum
```

The noise analysis makes two plots. The first holds the spectra (`noiseN`, with `frequency` as
scale, `inoise_spectrum` and `onoise_spectrum`), and the second holds the integrated totals
(`noiseN+1`) and is left as the current plot. `setplot previous` selects the spectra. Without it
ngspice finds no `inoise_spectrum` and writes no file. The spectrum vectors are densities in
V/sqrt(Hz). The deck must not `set sqrnoise`, because that writes V^2/Hz, which would be read
wrongly.

The figure `irn_uvrms` (another name can be given with `--name`, a plain identifier) is the
square root of the integral of inoise_spectrum^2 from 0.5 to 250 Hz, in uV rms. Between sweep
points the PSD is taken as a power law (a straight line in log-log), integrated in closed form
and cut exactly at 0.5 and 250 Hz. This is exact for white, 1/f and 1/f^2 noise.

The module fails when the sweep does not cover 0.5-250 Hz or a density is not positive.

The noise bench writes two spectra of one circuit, and its post command reads both:

```
python3 -m meas.noise && python3 -m meas.noise --file noise_devices.dat --name irn_devices_uvrms
```

The two figures are listed below.

| figure | file | content |
| --- | --- | --- |
| `irn_uvrms` | `noise.dat` | Includes the junction shot noise of section 3.2. This is the figure of the noise row. |
| `irn_devices_uvrms` | `noise_devices.dat` | The same circuit with those sources at zero, that is the devices and resistors alone, as ngspice gives them. |

### 2.3 meas.settle: wake-up after power-down

The input `wake.dat` (`--file`) holds time, v(out), time, i(vb1), time, i(vb2) and so on. The
first vector is OUT, and each further vector is one branch current (at least one), measured by
0 V sources in the branches:

```
tran 1u 30m 0 10u
wrdata wake.dat v(out) i(vb1) i(vb2) i(vb3)
```

The options are listed below.

| option | default | meaning |
| --- | --- | --- |
| `--t-pd SECONDS` | required | the time PD falls |
| `--t-ref SECONDS` | 10e-3 | time after PD falls at which OUT's reference is taken |
| `--band-mv` | 2.5 | OUT's settling band, +- mV |
| `--i-tol` | 0.10 | each branch current's band, as a fraction of its final value |
| `--i-floor` | 1e-12 A | a final current at or below this magnitude counts as zero |

The figures are defined below.

| figure | definition |
| --- | --- |
| `t_wake_ms` | Time from PD falling until OUT stays within +-2.5 mV of its value at t_pd + t_ref. It is the last exit from the band within [t_pd, t_pd + t_ref], interpolated linearly between samples, minus t_pd. It is 0 when OUT is inside the band from t_pd on. |
| `t_start_ms` | Time from PD falling until every branch current stays within 10 % of its own final value (the value at the end of the file). The latest branch sets the figure, whatever its column. |

The transient max step (10 us above) bounds the interpolation error and should be kept below
1/20 of the shortest settling time.

The module fails when the file starts after t_pd or ends before t_pd + t_ref, when there is no
current column, or when a current's final value is zero (magnitude at or below `--i-floor`),
because that leaves its 10 % band undefined.

### 2.4 meas.sinefit: transient gain of a sine

The input `func.dat` (`--file`) holds time, v(out), time and the differential input:

```
tran 10u 1.3 0.99 100u
wrdata func.dat v(out) v(lp)-v(ln)
```

The options `--freq HZ`, `--t0 S` and `--t1 S` are all required. The window must be a whole
number of periods within 1e-3 of a period.

For OUT and for the input, y = a sin(wt) + b cos(wt) + c is fitted by least squares over the
window. Each sample is weighted by its share of the window (trapezoid rule), so ngspice's uneven
time steps give the continuous-time fit, and the window ends are interpolated. Harmonics and
offset do not bias the fundamental over whole periods.

A drift term d (t - t_mid) is fitted with the sine. After a sine starts, the channel's high-pass
corner leaves a slow exponential under it, a near-linear ramp over a period, which would
otherwise leak into the sine's amplitude (0.08 dB for a ramp of 10 % of the amplitude over one
period).

The figures are defined below.

| figure | definition |
| --- | --- |
| `gain_db` | 20 log10(A_out/A_in), with A = sqrt(a^2 + b^2) |
| `out_dc_v` | the fitted offset c of OUT (V) |
| `out_thdn_pct` | 100 x the time-weighted rms of what the fit leaves of OUT, over A_out/sqrt(2), that is harmonics and noise against the fundamental |

Over func's one-period window the drift term takes 5 to 7 % of a harmonic, so `out_thdn_pct`
reads that much low. tests/test_meas_sinefit.py holds both a ten-period known answer within 1 %
and the one-period bias.

The module fails when the file does not cover the window, when the window is not whole periods,
when there are fewer than 10 samples a period (set a smaller max step), when the input fit
explains less than 99 % of the input's variance (wrong `--freq` or wrong column), or when the
output amplitude is zero.

### 2.5 meas.cmrr: common-mode rejection

The common-mode rejection is taken from one transient. The bench drives a differential sine
alone over one window and a common-mode sine alone over a later one, at the same frequency. The
input `cmrr.dat` is written as follows:

```
tran 10u 85m 0 50u
wrdata cmrr.dat v(out) v(lp)-v(ln) (v(lp)+v(ln))/2
```

The options are `--freq`, `--dm T0 T1` and `--cm T0 T1`, and each window must be whole periods.
In each window the sine fit of meas.sinefit (sine, offset and linear drift) is applied to OUT and
to that window's input. The figures are listed below.

| figure | definition |
| --- | --- |
| `adm_db` | differential gain |
| `acm_db` | common-mode gain |
| `cmrr_50hz_db` | adm_db - acm_db |

The module fails on a missing or garbled file, on overlapping windows, on a window outside the
file or not of whole periods, on a window whose own input is not a sine at `--freq` (windows
given the wrong way round), or on a zero output amplitude.

### 2.6 meas.pm: phase margin by the Tian probe

The method is that of M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for
Small-Signal Stability", IEEE Circuits and Devices Magazine, vol. 17 no. 1, 2001, with the two
runs combined as in F. Wiedmann, "Loop Gain Simulation", part on Tian's method. The loop is
broken in one wire, between nodes A and B, by a probe that is transparent at DC and in every
other analysis, because both sources are AC 0 except during the two runs:

```
* Tian loop-gain probe: series voltage injection Vi, shunt current injection Ii
.subckt tianprobe a b
Vi x a dc 0 ac 0
Ii 0 x dc 0 ac 0
Vb b x 0
.ends tianprobe
Xlg A B tianprobe
```

The control lines below make the probe active only between the first and last `alter`:

```
alter v.xlg.vi acmag=1
alter i.xlg.ii acmag=0
ac dec 20 0.1 1meg
wrdata loop_vinj.dat v(xlg.x) i(v.xlg.vi)
alter v.xlg.vi acmag=0
alter i.xlg.ii acmag=1
ac dec 20 0.1 1meg
wrdata loop_iinj.dat v(xlg.x) i(v.xlg.vi)
alter i.xlg.ii acmag=0
```

Every other AC source in the deck must be at `acmag=0` during the two runs (`alter` it to 0
first). A live input source adds its own response to v(x) and i(Vi), and the margin then comes
out wrong with no sign of it (a 51.9 deg loop read 54.5 deg with a 1 V AC input left on). A
second loop in the same deck takes a second instance (e.g. `Xlr`) and other file names, and only
one probe may be active in a run.

The inputs are `loop_vinj.dat` (`--vfile`) and `loop_iinj.dat` (`--ifile`). Each holds
frequency, Re v(x), Im v(x), frequency, Re i(Vi) and Im i(Vi), and both runs must be the same
sweep. V_v and I_v are taken from the voltage run and V_i and I_i from the current run. i(Vi) is
ngspice's branch current of Vi, positive from node x through Vi to node a. The return ratio T
follows from:

```
D = 2 (I_v V_i - V_v I_i) + V_v + I_i
T = D / (1 - D)
```

T is positive at low frequency for negative feedback, and it is independent of the probe's
orientation and of the impedances on either side of the break.

The option `--name NAME` names the figures (default `pm_deg`), which are listed below.

| figure | definition |
| --- | --- |
| `NAME` | 180 + phase(T) in degrees at the first frequency where the magnitude of T falls through 1 |
| `NAME_ugf_hz` | that frequency |

The phase is taken continuous along the sweep from its principal value (-180, 180] at the first
point. Both figures are interpolated linearly in log f between the points bracketing the
crossing (|T| in dB). For example,
`python3 -m meas.pm --vfile lr_vinj.dat --ifile lr_iinj.dat --name pm_reset_deg` prints
`pm_reset_deg` and `pm_reset_deg_ugf_hz`.

The module fails when the sweeps differ, when a file holds magnitudes instead of complex values,
when |T| starts at or below 1, when |T| never falls through 1 within the sweep, or when
1 - D = 0.

### 2.7 Modules of the model, the ECG record, the sequencer and the datasheet

Four more modules follow the same conventions, with one `name = value` line a figure, and one
error line and exit 1 on any failure. Their tests are named after them in tests/. They are
listed below.

| module | input | figures |
| --- | --- | --- |
| `meas.rgain` | the ECG record (time, OUT, lead difference) | `r_gain_db`, the R-wave height of OUT over the input's, each from its PR segment, median over the beats (also `r_beats`, `r_gain_spread_db`) |
| `meas.ecg_source` | none (writes the PWL sources of the record) | none |
| `meas.seqcheck` | the sequencer bench's trace (PD, RST, OVL, OUT, VDD, VDD18, AREC, LOFF, OVH, OVS) | `failures` (wake-up count, recovery length, hard count, soft frame, AREC low, the hold-off, PD inside a recovery, OUT under PD) |
| `meas.lowcorner` | `ac` sweep down to 1 mHz | `f_low_hz`, or `f_low_below_hz` where the corner lies under the sweep |
| `meas.flow` | the lowcorner bench's sweep | `f_low_hz` at every corner, with `f_low_bound` = 1 where it is the sweep's lowest frequency (a bound) |
| `meas.window` | the ovl bench's ramps of OUT | the window edges around VMID (`hard_inner_mv`, `hard_outer_mv`, `soft_inner_mv`, `soft_outer_mv`), `i_ovl_na`, the flags' levels |
| `meas.recovery` | OUT, VMID, OVL and VDD18 of the recovery, baseline and false_recovery benches | `t_recover_ms` (the step to OUT within 2.5 mV of its value at the run's end; the run's length after the step, a lower bound, when OUT ends over 60 mV from VMID), `t_baseline_s` (the step to OUT within +/-20 mV of VMID for good; the same bound), `recovery_events` (OVL's rises, read at VDD18/2), `ovl_ms`, `out_settled_mv`, `out_peak_mv` |

### 2.8 meas.lowstep: lower corner from the decay after a step

The channel is taken as a first-order high-pass at its lower corner. A small differential step
at the leads at t_step moves OUT, which then returns to its baseline as
base + A exp(-(t - t_step)/tau). The input (`--file`, required) holds time and v(out), or time,
v(out), time and v(vmid), in which case OUT - VMID is fitted:

```
tran 10u 2.5 0 100u uic
wrdata lowcorner_tran.dat v(out) v(xdut.xl.vmid)
```

The step must leave OUT inside the window detector's soft window (at least 40 mV from VMID by
its row), because an OUT parked beyond it starts a recovery reset that cuts the decay short.

The options are listed below.

| option | default | meaning |
| --- | --- | --- |
| `--t-step SECONDS` | required | time of the step |
| `--skip` | 5e-3 s | the fit starts this long after the step, past the upper pole and the leads' RC |
| `--pre` | 20e-3 s | the baseline is OUT's mean over this long before the step |
| `--floor` | 0.05 | the fit ends where OUT comes this close to the baseline, as a share of the step |
| `--min-step-mv` | 1 mV | a smaller height at OUT is no step |
| `--min-decay` | 0.2 | the least decay over the fit window, as a share of the step |

The fit window runs from t_step + skip to the first sample within the floor of the baseline, or
to the end of the run. The floor keeps the last few percent of the decay out, where the
integration's own error is of the same size as the signal. Each sample is weighted by its share
of the window (trapezoid rule). For each tau, base and A follow by linear least squares, and tau
is found on a logarithmic grid from 1e-3 to 1e3 window lengths and refined by golden-section
search.

The figures are defined below.

| figure | definition |
| --- | --- |
| `f_low_hz` | 1/(2 pi tau) |
| `tau_s` | the fitted time constant |
| `step_out_mv` | A, the step's height at OUT extrapolated to t_step, signed (positive for a rising OUT) |
| `fit_rms_pct` | the time-weighted rms of what the fit leaves, against \|A\| |

A second time constant in the decay does not stop the module, but it shows in `fit_rms_pct`.
Decays of 50 mV with 0.32 s and 20 mV with 30 ms read 2.2 % (and 0.66 Hz for the 0.5 Hz
corner), against 1e-6 % for the first alone.

The module fails when the step lies outside the run or the baseline window starts before the
run, when the baseline window holds fewer than 3 samples or moves by more than 5 % of the step,
when OUT at the start of the fit is within `--min-step-mv` of the baseline (no step), when the
fit window holds fewer than 20 samples, when OUT decays by less than `--min-decay` over the fit
window or the best time constant exceeds a thousand window lengths (a step that does not decay),
and when the fitted decay and the step have opposite signs. A run must therefore last long
enough for the decay to fall by a fifth. A corner of 0.0056 Hz (tau 28 s) needs over 6 s after
the step.

### 2.9 meas.shift: shift of OUT's mean under a sine

A sine at the leads (150 mV peak at OUT at 10 Hz) runs from t_on to t_end. The input
(`--file`, required) holds time and v(out). The figure `sine_shift_mv` is OUT's mean over the
last whole periods before t_end less OUT's mean over a window before t_on, in mV. Both means are
taken on a uniform grid of 256 points a period (the last point of each window left out), onto
which OUT is interpolated linearly. Over whole periods such a mean holds no part of the sine or
of its harmonics below the 256th. Half a period too many would leave up to peak/(3.5 pi), 14 mV,
of a 150 mV sine in a mean over 3.5 periods.

The options are listed below.

| option | default | meaning |
| --- | --- | --- |
| `--t-on SECONDS` | required | the sine starts |
| `--t-end SECONDS` | required | the sine ends |
| `--freq` | 10 Hz | the sine's frequency |
| `--cycles` | 3 | whole periods averaged before t_end, at least 3 |
| `--pre` | 50e-3 s | length of the window before t_on |

The module also prints `sine_peak_mv`, the peak amplitude of the component at `--freq` over the
same periods.

The module fails when the periods before t_end start before t_on, when the file does not span
t_on - pre to t_end, when there are fewer than 10 samples a period (set a smaller max step),
or when the sine at `--freq` holds less than 95 % of OUT's variance over the periods (a wrong
`--freq`, or t_end given after the sine ends).

### 2.10 meas.ripple: clock ripple and low tones

With the leads quiet and the 1024 Hz reference clock running, OUT carries the clock's ripple and
possibly slower lines from the clock's beats. The input (`--file`, required) holds time and
v(out). The window is `--t0` to `--t1` (default the whole file).

The figures are defined below.

| figure | definition |
| --- | --- |
| `clock_ripple_mv` | OUT's peak to peak over the window about a least-squares straight line. Drift over the window is not ripple. |
| `clock_tone_mv` | the peak amplitude of the largest spectral line between 2/T and 250 Hz (`--band-hz`), for a window of T seconds |
| `clock_tone_hz` | that line's frequency |
| `tone_resolution_hz` | 1/T, the spacing of the spectrum's bins |

For the spectrum, OUT is resampled on a uniform grid no coarser than the file's median time
step, as the mean of the piecewise-linear trace over each grid cell. This is a boxcar filter
with a null at every multiple of the grid rate, so the clock's harmonics above half the grid
rate do not fold into the band as they would with point samples. The straight line of the
resampled trace is removed, a periodic Hann window is applied and the amplitude is corrected
for the window's coherent gain of 0.5. The frequency resolution is 1/T (2 Hz for a 0.5 s
window). DC and the first bin are left out, because the first bin holds half of DC's Hann
leakage and anything slower than the window, so the lowest line read is at 2/T. A line between
two bins is read from its bin and the larger neighbour (Hann's scalloping loss is up to
1.42 dB, 15 %, at half a bin): the offset d from the bin follows from the neighbours' ratio and
the amplitude is divided by sinc(d)/(1 - d^2).

The module fails when the file does not span the window, when its median time step over the
window is longer than 1/16 of a clock period (`--clock-hz`, default 1024), or when fewer than
3 bins lie between 2/T and 250 Hz (a window under 16 ms).

## 3. Bench includes

### 3.1 DC pins of the small-signal benches

At the slow corner the run state has no DC solution in ngspice, and a failed operating point
silently becomes a transient one. `benches/inc/dcpins.inc` therefore places bench-only 1e20 H
inductors from each input well to VDD and from AZ, n1 to n3 and the ladder's wells m1 to m4 to
OUT. They are shorts at DC and above 6e19 ohm at 0.1 Hz, so they hold the state that reset
leaves and are open at every analysed frequency. The noise and stab benches include them, and
stab wraps channel_split in a subcircuit so that the nets keep their `xdut.xl.` names. A DC
figure of a pinned node (a well below VDD, OUT - AZ) is not valid in a deck with the pins.

### 3.2 Junction shot noise in the noise bench

BSIM4's junctions are noiseless in ngspice, in `.noise` too. The noise bench therefore adds the
shot noise of every junction on the channel's floating nodes as noiseless G elements
(`benches/inc/shot_noise.inc`). Each G element is driven by the noise voltage of its own
isolated 1 kohm resistor, which carries no DC and loads nothing. Its gain g is set after the
operating point so that g^2 4kTR equals the wanted density 2q I_shot. T is read from the
resistor (`@rzinp[temp]`), so the gains hold at every corner temperature. A junction with
forward current I and saturation current Is gives 2q Is (exp(V/(n Vt)) + 1) = 2q (I + 2 Is), so
its shot-equivalent current is I_shot = I + 2 Is.

The currents come from bench-level replicas in `benches/noise.sp`. Each replica is the kit's
device with the drawn W, L, nf, ad, as, pd and ps, with gate, drain and source tied so that no
channel current flows, and is read through `@m...[ibd]` and `@m...[ibs]` (positive forward). A
twin reverse-biased by 0.3 V gives Is, and a copy whose diffusions follow AZ through an E source
gives I at AZ's operating point. The models, corner and temperature are those of the run, so Is
follows process and temperature exactly as the channel's own junctions do. This includes the
kit's perimeter rule (`permod = 1`, under which pd and ps include the gate edge, which the model
takes out). Written out in `.param` expressions from the kit's junction parameters, the same
currents would need the model's temperature law and perimeter rule copied by hand for each
device type. No core device is addressed by name and no inner net of the core is read, so the
bench runs unchanged on the extracted core.

The simulator's gmin (1e-18 S across each junction) adds 3e-19 A a junction at the twins'
0.3 V. That is up to 2.5 % of the currents at the slow corner, where the shot noise moves
irn_uvrms by under 0.01 %, and under 0.1 % at typical and fast.

The sources and the currents that set them are listed below.

| source (G element) | across | junctions | I_shot |
| --- | --- | --- | --- |
| `GJINP`, `GJINN` | each input well and VDD | in each well, p+ of the 4 input units of ota and the cmfb replica (main and cascode, both diffusions), and the p+ drains of S1 (S2) and RWN (RWP) on the well, in a VDD well | 2 sum(Is) |
| `GJAZ` | AZ and ground | n+ of S4's source and S4D's two diffusions to substrate, and BAL's two p+ diffusions in a VDD well | sum(I + 2 Is) at AZ's operating point |
| `GJR1A` to `GJR4B` | each diffusion of Rs's ladder (OUT, n1, n2, n3, AZ) and its element's well (m1 to m4) | one outer p+ diffusion each, eight in all | 2 Is (zero bias) |

The wells are held at VDD by the DC pins (section 3.1), which is not where they settle. A well
settles where the currents into it sum to zero. Were its junctions alone, sum(I + 2 Is) would
there be 2 sum(Is) whatever each junction's bias. S1's and Rw's p+ on the well, reverse-biased,
and their channels, which feed the well from VDD, only lower it, and at any level between the
settled one and VDD the sum stays at or below 2 sum(Is). The well sources therefore take
2 sum(Is), which is exact for the junctions alone at the settled level, an upper bound
otherwise, and free of the wells' pinned voltages and of the core's inner nets. AZ's junctions
are reverse-biased by about VDD/2 either way, so AZ's pinned level serves there.

Rs is given as eight sources, one per junction, and not as one 4kTn/Rs across OUT-AZ. At zero
bias each junction's 4q Is equals 4kTn g. Below the inner nodes' corners (g over their few fF,
a few hundred Hz at fast and a few Hz at typical) the eight sources add up to 4kTn/Rs at the
ends. Above them each junction's noise reaches AZ through the node capacitances instead. At fast
and typical the two forms gave the same irn_uvrms within 0.01 % (scratch runs of the noise bench
with the eight sources replaced by one, 54.29 uVrms at fast).

The bench prints the three currents in fA as `jshot_well_fa` (each input well), `jshot_az_fa`
and `jshot_rs_fa` (each Rs junction). A current that is not positive stops the include before
either noise run, so neither file is written and meas.noise fails.

When the drawn sizes change, the replica lines in `benches/noise.sp` must follow. They hold W,
L, nf and the four diffusion figures of the input unit's main and cascode device, of S1, Rw, S4,
S4D, BAL and one Rs element, and `units_per_well` (input units plus the cmfb replica on one well)
is set in its `.control` block. A new device with a diffusion on INP, INN or AZ needs a replica
of its own and a term in the sum for its node. Cin, Cf and Cs carry no junction and need
nothing.

### 3.3 iq: active supply current

`benches/inc/iq_meas.inc` holds iq's measurement lines. It is included after the deck's own
`.control` block, whose transient must run past 5 ms, and averages i(VDD) and i(VIBM) over
3-5 ms. i(VDD) holds everything drawn from VDD, including the bench bias that front.inc's source
sends through VIBM into IBIAS, so the figures are those listed below.

| figure | definition |
| --- | --- |
| `i_active_na` | 1e9 (\|i(VDD)\| - \|i(VIBM)\|), the macro's own current |
| `i_bench_bias_na` | 1e9 \|i(VIBM)\| |

ngspice's `meas ... avg` over a window that ends after the run reads 0 with no error. The
include therefore first compares the run's last time point with the window's end and, when it
falls short, prints `iq_meas: error: the run ends at ...` and no figure.

## 4. Tests

The tests are `tests/test_meas_*.py` (pytest, about 2 s). Known-answer inputs are ngspice 45
outputs of the small decks in `tests/cases/meas/`, which use ideal R, C, E, G and sources only.
The first line of each deck names the files it writes, and `tests/test_meas_decks.py` runs every
deck again and checks that it writes the stored data. The decks and their known answers are
listed below.

| deck | data | known answer |
| --- | --- | --- |
| `f3db_bp.sp` | `f3db_bp.dat` | gain 100, poles at 0.5 Hz (high-pass) and 150 Hz, f3db within 1 % and gains within 0.01 dB |
| `noise_rc.sp` | `noise_rc.dat` | 4kT(R1 + R1^2/R2 + 1/(R2 (2 pi f C1)^2)) integrated, within 1 % |
| `settle_wake.sp` | `settle_slowfirst.dat`, `settle_slowlast.dat`, `settle_single.dat`, `settle_zero.dat` | tau 0.3 ms OUT, 0.4 ms and 0.1 ms branches (slow first, slow last, single-scale with names), and a branch that decays to zero |
| `sinefit_rc.sp` | `sinefit_rc.dat` | gain 100 with a 20 Hz pole at 10 Hz, 39.031 dB within 0.005 dB, and offset 0.35 V |
| `pm_twopole.sp` | `pm_fwd_*.dat`, `pm_rev_*.dat` | T = 1000/((1+jf/10)(1+jf/10k)), both sides of the break loaded, probe both ways, PM 51.90 deg within 0.2 deg |
| `lowstep_hp.sp` | `lowstep_hp.dat` | 0.5 mV step, gain 100, first-order high-pass at 0.5 Hz and a pole at 450 Hz, f_low within 0.2 % and the height within 0.1 % |

Two bench includes are run by ngspice on stand-ins, with no kit model, from
`tests/test_iq_meas.py` and `tests/test_shot_noise.py`. A missing ngspice fails these tests and
the deck test above. Their cases are listed below.

| case | stand-in | known answer |
| --- | --- | --- |
| `tests/cases/iq/known_load.sp` | 8.75 Mohm from VDD (80 nA at 0.7 V) beside front.inc's bias source, 1 uA from VDD18 | i_active_na 80 and i_bench_bias_na 5 within 0.1 % |
| `tests/cases/iq/window_outside.sp` | the same, run to 2 ms | the error line and no figure |
| `tests/cases/noise/known_currents.sp` | each floating net 1 Mohm to ground, OUT a weighted sum of them, 70 C | every density within 1e-5 of 4kT x 10 ohm + (1 Mohm)^2 2q sum(gain^2 I) |
| `tests/cases/noise/negative_current.sp` | the same with one current negative | neither file written, meas.noise fails |
