# Model pump fitted to the charge per cycle

## 1. Design

The model's pump delivers in each PFD cycle the net charge that the transistor PFD and pump
deliver at that phase error and pump code. While one switch is on, the model drives the
pump's DC current at the output voltage, as before. When both are high the phase error is
known, and during the reset overlap the model drives the current that brings the switched
charge of the pulse to the table's charge, less one reference period of leakage, which the
model adds apart. Between the table's errors the charge is linear in the error, and the end
segments are extended beyond the table. Between the two fitted codes the charge is linear
in the code, and the same line is extended outside them.

The table is fitted in the model bench's fit, which the model bench, the loop bench and the
fault loopfilter_short_r1 all run. The fit uses the pfd bench's sweep circuit (receiver,
PFD, pump, bias and loop filter from the corner's netlist), with the pump output and the
filter started at vcal_mid instead of 0.9 V. It runs at codes 8 and 24, which bracket the
loop's codes at N = 16 (13 at tt, 20 at ss_hot and 11 at ff_cold), and the two runs go side
by side. After two cycles with the PFD disabled, the errors +1000, +100, 0, -100 and
-1000 ps follow one reference cycle each at 20 ns. This order follows the loop's phase step,
whose error falls from about +1.9 ns through zero to between -150 and -250 ps. The charge of
a cycle is the pump's output current integrated over the reference period centred on the
reference edge, and the applied error is read at the PFD inputs. The breakpoints, step checks
and pulse checks are those of the pfd bench's sweep.

The parameter file carries the table in the lines listed below.

| Line | Values | Meaning |
|---|---|---|
| charge_codes | two rising codes from 1 to 63 | codes of the table |
| charge_points | count from 2 to 16 | rows at each code |
| charge | code, error (s), charge (C) | net charge of one cycle, error rising within a code |

The bench's reader rejects a missing or repeated charge_codes line, rows of another code,
row counts that differ from charge_points, errors that do not rise, and a charge that does
not rise with the error or does not change sign over the table, which is what a swapped up
and dn gives. The fit and the writer apply the same checks. The model's own reader checks
the codes, the counts and the rising error.

The loop bench starts the model's step at the model's own lock voltage, where its tuning
table gives 800 MHz in the chosen band, and no longer at the settling run's lock voltage. It
prints the difference as model_lock_offset_mv. The model bench prints the charge gain of the
table at the N = 16 channel's code and lock voltage as charge_gain_lag_near_pct,
charge_gain_lead_near_pct, charge_gain_lag_far_pct and charge_gain_lead_far_pct. Each is the
deviation of the charge from zero error to +100 ps (lag, near), -100 ps (lead, near),
+1000 ps or -1000 ps (far) from the code times the DC up current (lag) or dn current (lead).

## 2. Measured charge

The tables below come from the fits of the loop bench runs of section 4. The charge a cycle
in fC at each code and error is given first.

| Corner, code | -1000 ps | -100 ps | 0 ps | +100 ps | +1000 ps |
|---|---|---|---|---|---|
| tt, 8 | -10.518 | -1.191 | +0.115 | +1.466 | +10.272 |
| tt, 24 | -32.440 | -3.815 | -0.074 | +3.925 | +31.051 |
| ss_hot, 8 | -8.012 | -0.418 | +0.538 | +1.605 | +8.557 |
| ss_hot, 24 | -26.116 | -2.757 | +0.140 | +3.287 | +24.772 |
| ff_cold, 8 | -12.960 | -1.375 | -0.050 | +1.523 | +12.520 |
| ff_cold, 24 | -38.916 | -4.046 | -0.017 | +4.801 | +38.209 |

The gain deviations that follow from these rows, against the DC unit currents at vcal_mid
(1.500 and 1.503 uA up and dn at tt, 1.227 and 1.239 uA at ss_hot, 1.846 and 1.834 uA at
ff_cold), are listed below in percent.

| Corner, code | Lead, -1000 ps | Lead, -100 ps | Lag, +100 ps | Lag, +1000 ps |
|---|---|---|---|---|
| tt, 8 | -11.6 | +8.6 | +12.5 | -15.3 |
| tt, 24 | -10.3 | +3.7 | +11.1 | -13.5 |
| ss_hot, 8 | -13.7 | -3.6 | +8.7 | -18.3 |
| ss_hot, 24 | -11.7 | -2.6 | +6.9 | -16.3 |
| ff_cold, 8 | -12.0 | -9.7 | +6.5 | -14.9 |
| ff_cold, 24 | -11.6 | -8.5 | +8.8 | -13.7 |

Over 1 ns the pump delivers 10 to 18% less than current times width, and less on the lag
side than on the lead side at every corner. Over the first 100 ps the lag side delivers 6.5 to
12.5% more, while the lead side ranges from +9% at tt to -10% at ff_cold.

A cycle's charge depends on the cycle before. A sweep of the same circuit at tt, code 13,
with two cycles at each of -1000, -300, -100, 0, +100, +300, +1000 and +2000 ps in rising
order read first cycles that differ from the second by up to 0.46 fC (2.6%) and by 0.055 fC
at zero error. That sweep took 43.4 CPU s for one code, so the fit holds each error for one
cycle only. Its second cycles also showed that the charge stays close to linear beyond
+1000 ps (17.21 fC at +1000 ps and 34.84 fC at +2000 ps), which the model's extended end
segment relies on for the first cycles of the step.

The charge that the transistor pump delivered in the settling run of the loop bench at tt
(baseline run of section 4, summed over C1, C2 and C3 from the node voltages, with C3 taken
as the drawn 0.25 pF and the run's 168.7 fF vctrl load) agrees with the table at code 13
within 1.5 fC over cycles 1 to 5, against 0.8 to 3.2 fC for current times width. In cycle 1
(+1562 ps) it was 27.24 fC against 25.84 fC from the table and 30.45 fC from current times
width, and in cycle 3 (+843 ps) 14.24, 14.24 and 16.44 fC.

A copy of the model that displays each pulse's switched charge at the end of its reset
overlap was run in step mode on the parameters of the ss_hot loop bench run of section 4
(band 7, code 20, a 1.854 ns step, 40 cycles). Over the first 20 pulses, from +1851.8 to
-175.4 ps, it matched the table's charge less a period of leakage to the five digits printed
(37.6192 fC at +1851.8 ps, -2.0708 fC at -95.8 ps), and the bench's own reading of the table
gave the same within 0.001 fC.

## 3. Attempt 1: charge table alone

### 3.1 Failure

With the charge table and the step started at the settling run's lock voltage, the model's
step runs against the baseline settling runs of section 4 (the bench's own comparison, run
from a script on the recorded runs, not by the loop bench) gave the agreements listed below,
next to the baseline and to the baseline model started at its own lock voltage.

| Corner | Baseline | Charge table, run's lock voltage | Baseline model, own lock voltage |
|---|---|---|---|
| tt | 8.59% | 10.94% | 6.02% |
| ss_hot | 6.38% | 4.05% | 7.15% |
| ff_cold | 13.30% | 17.89% | 5.31% |

The baseline column is the same comparison repeated from the script. It reads within 0.11
points of the loop bench's own figures (8.551, 6.458 and 13.19%).

### 3.2 Cause

The model's tuning table is not the settling run's. At the settling run's lock voltage, the
model's vco ran at 797.90 MHz at tt (band 6, 0.9094 V), 799.75 MHz at ss_hot (band 7,
0.8623 V) and 796.26 MHz at ff_cold (band 4, 0.9657 V), so its divider fell 52.5, 6.2 and
93.8 ps a cycle behind the reference from the first cycle on. Current times width, about 15%
above the charge that the pump delivers over a 1 ns pulse, sped the model's loop up and hid
most of that drift at tt. With the charge fitted, the drift showed. The model's local
tuning slope at those points was 804, 569 and 920 MHz/V against the loop bench's 839, 602
and 977 MHz/V.

### 3.3 Fix

The step starts at the model's own lock voltage (attempt 2), so that both runs begin at
lock and differ only by the phase step.

## 4. Attempt 2: charge table and own lock voltage

Every run below used `signoff sim signoff/ludlaneclock.toml BENCH --corner C --out
build/work/NAME -j 1` on the extracted vco. The baseline is the tree at 6597da7 (run in the
working tree before the change at tt and ss_hot, and from an export of the commit at ff_cold
and for the model bench), and the change is the charge table, the model's pump and the
step's start. The loop bench rows are
listed below.

| Row (limit) | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| model_agreement (20%) | 8.551 | 1.69 | 6.458 | 3.134 | 13.19 | 2.524 |
| lock_typical, lock_corners (20 ps) | 0.06119 | 0.06119 | 5.041 | 16.1 | 0.3001 | 0.3001 |
| settle (5 ps) | 0.0845 | 0.0845 | 0.1525 | 2.176 | 1.165 | 1.165 |
| transistor_cycles (0) | 0 | 0 | 0 | 0 | 0 | 0 |
| phase_step (1000 ps or more) | 1914 | 1914 | 1854 | 1854 | 1959 | 1959 |
| lock_window (0) | 0 | 0 | 0 | 0 | 0 | 0 |
| spur (-35 dBc), spur_stretch (-45 dBc) | -54.93 | -54.93 | -47.82 | -50.5 | -58.37 | -58.37 |
| power (14 mW, tt) | 11.13 | 11.13 | 9.991 | 9.989 | 13.25 | 13.25 |

The other figures of the loop bench are given below.

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| lock_band, pump_code | 6, 13 | 6, 13 | 7, 20 | 7, 20 | 4, 11 | 4, 11 |
| lock_vctrl (V) | 0.9094 | 0.9094 | 0.8623 | 0.8624 | 0.9657 | 0.9657 |
| design_bw_mhz | 2.227 | 2.227 | 2.448 | 2.448 | 2.196 | 2.196 |
| design_pm_deg | 71.9 | 71.9 | 71.7 | 71.7 | 72.0 | 72.0 |
| settled_error_ps | -14.36 | -14.36 | -20.8 | -22.27 | -6.467 | -6.467 |
| model_lock_offset_mv | | 2.619 | | 0.3096 | | 4.026 |
| fit_cpu_minutes | 1.27 | 2.27 | 1.46 | 2.23 | 1.82 | 2.42 |
| settling_free_cpu_minutes | 2.64 | 4.29 | 2.73 | 3.21 | 3.75 | 3.18 |
| cycles_cpu_minutes | 3.20 | 4.63 | 3.93 | 4.01 | 5.55 | 4.40 |

At tt and ff_cold the transistor runs started from the same point and gave the same figures.
At ss_hot the model's calibration, now with the fitted pump, put the band table's centre
elsewhere, the lock voltage moved by 0.1 mV, and the settling run ended in another limit
cycle. Both settling runs at ss_hot end in a cycle of three to four reference cycles, from
-18.6 to -23.7 ps before and from -15.3 to -31.4 ps after, so lock_typical (5.041 to
16.1 ps) and settle (0.1525 to 2.176 ps) follow the start and not the model. Both still meet
their limits.

The model bench was run at each corner before and after. Its rows are listed below.

| Row (limit) | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| bandwidth_low (1.5 MHz or more) | 1.959 | 1.959 | 2.058 | 2.058 | 1.858 | 1.858 |
| bandwidth_high (3 MHz or less) | 2.219 | 2.219 | 2.28 | 2.28 | 2.185 | 2.185 |
| phase_margin (55 degrees or more) | 63.41 | 63.41 | 62.26 | 62.26 | 63.05 | 63.05 |
| lock_time (25 us or less) | 18.32 | 19.54 | 18.30 | 18.94 | 18.74 | 20.10 |
| model_assertions (0) | 0 | 0 | 0 | 0 | 0 | 0 |
| jitter (12 ps), listed in signoff/pending | 14.11 | 14.11 | 11.07 | 10.99 | 13.54 | 13.54 |
| loop_code_match (0) | 0 | 0 | 0 | 0 | 0 | 0 |

Bandwidth and margin come from the DC pump current and did not move. The lock time is that
of the forced retry at N = 12 at every corner, and it rose by 1.22, 0.64 and 1.36 us. At
ff_cold it now reads 20.10 us, which meets the row but not a target of 20 us. The nine
channels locked in 12.16 to 13.04 us before and 12.18 to 13.10 us after at tt, and within
0.12 us of their times before at ss_hot and ff_cold. The retry at ff_cold locks in band 1 at
code 3, below the table's codes. A sweep of the same circuit at code 3 at ff_cold read
-4.954, -0.578, -0.074, +0.544 and +4.600 fC at -1000, -100, 0, +100 and +1000 ps, and the
table's line through codes 8 and 24 gives -4.851, -0.542, -0.061, +0.499 and +4.495 fC, so
the longer retry follows from the pump's lower charge over large errors and not from the
extension below code 8. At the N = 16 channel the table's charge gain read +11.58, +6.92 and
+7.50% (lag, near), -14.31, -16.54 and -14.38% (lag, far), +5.73, -2.46 and -8.97% (lead,
near) and -10.79, -11.90 and -11.88% (lead, far) at tt, ss_hot and ff_cold. The fit took
1.61, 1.55 and 2.25 CPU minutes before and 2.21, 1.86 and 2.35 after.

The logic and bring-up benches build the same model and run it on the typical parameter
file. They were run with `signoff sim signoff/ludlaneclock.toml BENCH --out build/work/NAME
-j 1` before and after. The bring-up row reads 0 in both, with the channels' lock times 0.02
to 0.08 us longer after. The logic bench fails in both, on two counts that the change does
not touch: the case band_too_fast fails its check on model assertions after the step (five
assertions before, six after, every one a vco period step while locked, the first -13.79%),
and the listed miss drift_fitted passes, which ends the bench. Its other cases agree within
0.1 us of lock time and 0.1 mV of vctrl.

## 5. Run time

The charge fit took 30.2, 35.8 and 29.8 CPU s at tt, ss_hot and ff_cold for both codes,
timed alone through the bench's functions with the loop bench's corner files on a machine
shared with other work. The loop bench's fit_cpu_minutes rose by 1.00, 0.77 and 0.60
minutes, but its unchanged settling and cycle runs took up to 62% more CPU time in the same
runs, so most of that rise is load. The fit runs three times a corner in CI (model bench,
loop bench and the filter fault), which adds about 1.5 CPU minutes a corner.

## 6. Parameter files

The typical parameter file was written again from the fit of the model bench run at tt of
section 4, as make params does, and differs from the file before only by its charge rows and
two values in the sixth digit. The files at tt_cold and tt_hot keep the fit of 5d483d7 and
take the charge rows from the fits of `signoff sim crossings/ludlaneclock.toml model
--corner C --out build/work/NAME -j 1`, because the whole new fits would also change the
tables and filter of the logic bench's drift case. Both of these runs stopped after the
channels with "no loop pump code for corner", since the pfd bench's table of loop codes
holds tt, ss_hot and ff_cold only, so make crossing-params writes its files but fails. The
nine channels had locked in 10.01 to 13.16 us at tt_cold and 12.14 to 13.33 us at tt_hot.

## 7. Open points

The model's tuning tables run slow and flat against the loop bench's band tables at the
loop's lock voltage (section 3.2). The model's fit drives vctrl from a source at the vco,
while the loop bench's band table drives the ring through the loop filter, so the ring's
own switching current through R3 is missing from the model's tables. The model's C3 is
taken at the vco's DC operating point (0.276 pF at tt), while the settling run loads vctrl
with the drawn 0.25 pF and 168.7 fF measured over the ring's cycle. The model bench's
bandwidth and margin still come from the DC pump current, while the charge gain is 6 to
13% above code times that current over the first 100 ps on the lag side and 10 to 18% below
it over 1 ns.

In the CI run of c0b02a0, on the cascoded pump, the model bench read lock_time 19.00, 18.66
and 19.76 us, and the loop bench model_agreement 1.334 to 2.594% over the three corners
(`logic-lock-time.md`, section 8).
