# Lock time of the calibration sequence

## 1. Design

The sequencer calibrates at N = 8 with the PFD disabled and the filter preset, and releases
the loop once the band and pump code are set. Its steps after this change are listed below.
Each count takes about six reference cycles beyond its window: one to start it, two to
carry the gate into divclk, and the end toggle's two-flop synchroniser.

| Step | Reference cycles | Time with overhead (us) |
|---|---|---|
| Wait for the bias and the preset after reset release | 64 | 1.28 |
| Wait for the preset after a start, soft reset or auto-recalibration | 32 | 0.64 |
| Search steps 1 and 2 at vcal_mid, target 4 N | 32 each | 0.76 each |
| Search step 3 at vcal_mid, target 16 N | 128 | 2.68 |
| Step 4, the other of bands b and b + 1 | 128 | 2.68 |
| Preset to the window's end, then the end count | 32 + 128 | 3.36 |
| Pump code, with the preset back towards vcal_mid | 8 | 0.16 |
| Neighbour retry, when the kept band fails its 5% test | 32 + 128 | 3.36 |

The loop then settles and lock is asserted after 32 clean cycles. This took 1.4 to 2.0 us
in the model bench's plain channels and 4.2 us in its forced retry at ss_hot.

## 2. Failure

Row lock_time (at most 25 us, worst of N = 8 to 16 and a forced neighbour retry) read
24.26 us at ss_hot in the CI run of f7ecccc, and 23.96 and 24.20 us at tt and ff_cold, each
time in the forced retry at N = 12. The plain channels locked in 14.15 to 17.40 us.

The retry at ss_hot was traced in the model binary around the unchanged logic
(`build/model/model_bench +params=P +divide=12 +retry=1 +run_us=40 +hold_us=4 +trace`), with
P the parameter file that the model bench of the CI run of 647855c wrote at ss_hot. That
commit's analog blocks and model are those of f7ecccc, and the run gave the same 24.26 us.
Its parts are listed below.

| Part | Time (us) |
|---|---|
| Bias and preset wait (96 cycles) | 1.92 |
| Search (64, 64 and 128 cycles) | 5.48 |
| Step 4 (128 cycles) | 2.70 |
| Preset wait (56 cycles) and end count of band 5 at vcal_lo | 3.84 |
| Preset wait and end count of band 4 at vcal_hi, pump code | 4.00 |
| Settling from vcal_hi and 32 clean cycles | 6.08 |

## 3. Cause

The waits were longer than the bias and the preset need (section 5), and the first two
search steps counted twice as long as their decision needs (section 4).

The retry's settling took 6.08 us because its pump code rested on a stale count. The model
bench forces the retry by scaling the vco at the first end count so that the kept band's
end lies 10% beyond the target, which at ss_hot made the vco 1.28 times faster. Band 4, the
neighbour, kept its vcal_mid count from step 4, taken before the scaling. That count put
the target above vcal_mid, so the end count was taken at vcal_hi, and the count difference
was 83 against about 34 for the scaled vco. The code came out at 4 where about 11 fits, and
the loop was released at vcal_hi (1.063 V) with a third of its gain and locked at 0.681 V.
The retries at tt and ff_cold did the same (code 3 locking at 0.697 V, code 2 at 0.722 V).

## 4. Fix

The changes are listed below.

| Setting | Before | After | Reason |
|---|---|---|---|
| Wait after reset release | 96 cycles | 64 cycles | bias start and preset settling, section 5 |
| Wait after a start | 96 cycles | 32 cycles | the bias is running, preset settling alone |
| Search steps 1 and 2 | 64 cycles, target 8 N | 32 cycles, target 4 N | resolution, section 4 |
| Wait before an end or retry count | 56 cycles | 32 cycles | preset settling, section 5 |
| Filter at release | at the window's end | moving back to vcal_mid through the 8 cycles of the division | a start near the lock point |

The steps that fix the band, the 5% test and the pump code still use 128-cycle counts, so
the one count of quantization in the reasons of band_span_cal, band_top_cal and
band_bottom_cal is unchanged.

Releasing the filter near vcal_mid took the forced retry's settling from 6.08 to 4.22 us at
ss_hot, and the plain channels' from about 2.8 to 1.4 to 2.0 us. A retry that recounts the
neighbour at vcal_mid would give the right code, but costs a preset wait and a 128-cycle
count, about what it saves in settling. It also judges band 4
at ss_hot with the target 4% inside its scaled window, so the retry would fail with
error 5.

## 5. Preset and bias

The waits rest on the figures below, all from schematic benches.

| Figure | tt | ss_hot | ff_cold | ss_cold crossing |
|---|---|---|---|---|
| bias_startup, bias within 10% (us) | 0.213 | 0.268 | 0.162 | 0.305 |
| preset_settling, 0.40 V to within 5 mV of vcal_mid (us) | 0.457 | 0.578 | 0.366 | 0.911 |

The CI corners' figures come from the CI run of f7ecccc and the crossing's from
`doc/notes/corner-crossings.md`. After reset release the bias and the preset need at most
0.85 us at the corners and 1.22 us at ss_cold, inside the 1.28 us of 64 cycles. After a
start the bias is already running, and 32 cycles (0.64 us) cover the preset at every CI
corner.

The moves before an end count are half the bench's step (vcal_mid to an end, 0.21 to
0.23 V), and a retry moves from one end to the other (0.42 to 0.46 V). In the model, with
the preset resistance fitted to each corner's preset_settling, vctrl lies within 0.33 mV
of its target after 32 cycles for either move at every corner (0.17 mV at ss_hot for
vcal_mid to vcal_hi). At ss_cold, where the preset is 1.58 times slower than at ss_hot,
scaling the model's settling puts vctrl 1.5 to 3 mV off when the count starts. The
residual decays within the first tenth of the 2.56 us count, so it moves the count by
under half a count at N = 8. That is an estimate, not a run.

## 6. Resolution of the short counts

A count over W reference cycles reads the true divclk count within one count. With
W = 32 and the divider at N = 8, the target is 4 N counts (32 to 64), so a band can be
judged on the wrong side of the target only when its vcal_mid frequency lies within
1 / (4 N) of the target, 3.1% at N = 8 and 1.6% at N = 16.

Search step 1 tests band 4 and step 2 tests band 2 or 6. When either is judged wrongly
(band X within 3.1% of the target), the later steps lead away from X on one side and
step 3 lands next to it, so the pair b and b + 1 of step 4 always holds X. For example,
band 4 judged slower than the target leads to bands 6 and 5, band 5 is faster, and
step 4 compares bands 4 and 5. Bands 4 and 6 cannot both lie within 3.1% of the target.
Step 4 compares the pair with 128-cycle counts (one count is 0.8% at N = 8), so the
search keeps the nearer of X and its neighbour. X is the nearest band overall whenever
adjacent bands at vcal_mid lie more than twice the resolution apart, 6.2% at N = 8. The
least spacing in the model bench's fits is 11.2% at tt, 12.9% at ss_hot and 9.5% at
ff_cold. A 16-cycle count (6.25% at N = 8) would not meet this at ff_cold.

In the model runs of section 7 every channel from N = 8 to 16 at every corner kept the
band whose vcal_mid frequency lies nearest the target, computed from the fitted tables
with the search's own nearer rule. The tested band lay within one short count of the
target in four of these runs (N = 10 and 16 at tt, N = 11 and 14 at ss_hot), and each still
ended on the nearest band. The 64-cycle search of f7ecccc kept band 6 at N = 15 at ss_hot,
where bands 6 and 7 lie within 0.26% of a tie, and the new search keeps band 7, the nearer.

## 7. Results

The model bench was run at each corner with
`signoff sim signoff/ludlaneclock.toml model --corner CORNER --out build/work/model_final_CORNER -j 1`,
ss_hot first, on the committed logic. An earlier run of each corner on a form of the
sequencer that set the bias flag at the end of the wait printed the same figures. The
figures below come from the model, fitted to the schematic blocks and the extracted vco at
each corner.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock_us, worst (forced retry at N = 12) | 18.58 | 18.86 | 18.46 |
| Lock, N = 8 to 16 (us) | 12.30 to 13.06 | 10.45 to 13.42 | 12.14 to 13.25 |
| Band and code at N = 16 | 6 and 9 | 7 and 13 | 4 and 7 |
| Bandwidth, N = 8 to 16 (MHz) | 2.080 to 2.343 | 2.064 to 2.334 | 1.996 to 2.243 |
| Phase margin, least (deg) | 59.53 | 56.97 | 61.46 |
| jitter, model estimate (ps) | 14.29 | 11.87 | 14.68 |
| Bench CPU minutes (user and system, `time`) | 6.95 | 7.86 | 6.43 |

The CI run of f7ecccc read 23.96, 24.26 and 24.20 us for lock_time, 1.916 to 2.370 MHz and
56.71 deg at the worst corners, and code 14 at N = 16 at ss_hot. The counts, and so the
codes, move by a count where a window's phase against divclk moves, and ss_hot changed
its code at N = 10, 11, 15 (with its band) and 16. The jitter estimate at ss_hot rose from
11.28 to 11.87 ps with the code at N = 16.

The logic bench (`signoff sim signoff/ludlaneclock.toml logic --out build/work/logic -j 1`)
read 0 failures in 21 cases, with drift_fitted still a listed miss (one failed check). At
N = 16 from reset release the PFD was enabled after 587.5 reference cycles and lock asserted
after 632.5 (12.65 us), against 708.5 and 825.5 before. Its forced retry locked at 16.84 us
and a kept starting band at 7.78 us against 11.98 us with the search. The bring-up bench
read 0 failures in 14 cases after the harness fix of `logic-bringup-start-byte.md`.

The flow bench (`signoff sim signoff/ludlaneclock.toml flow --out build/work/flow -j 1`)
read a setup slack of 0.7432 ns (slow) and a hold slack of 0.1189 ns (fast), with no DRC
marker and no antenna violation, in 7.54 CPU minutes. The routed logic holds 2049 cells of
17,900.9 um2 on a die of 236.16 by 236.16 um, against 1958 cells and 17,033 um2 in the CI
run of f7ecccc. Mapped alone by Yosys and ABC on the kit's typical Liberty, with the same
script for both, the logic takes 1570 cells against 1586 before, so the growth comes from
the flow's own repair and mapping. Two other forms of the same logic did not get through
the flow (`logic-flow-antenna-diode.md`).

The case start_band checked that a kept band locked more than 4 us sooner than the search.
The search is now 4.2 us longer than the kept band's single count, and the settling varies
by tenths of a microsecond, so the case now checks that the loop is released at least the
three search windows (192 cycles) sooner (210 cycles in the run above) and locks sooner.

## 8. Later runs

The runs of section 7 were made before the filter of C1 35 pF and R1 14 kOhm with GAIN 44
and before the model's pump delivered the charge per cycle fitted to the transistor PFD and
pump (`model-pump-charge.md`). With both, model bench runs outside CI read 20.10 us at
ff_cold for the forced retry, over the 20 us target, because the fitted pump gives 10 to 18%
less charge than current times width over large errors (attempt 2). The CI run of c0b02a0,
with the cascoded pump, then read lock_time 19.00, 18.66 and 19.76 us at tt, ss_hot and
ff_cold, each the forced retry at N = 12, and the nine channels 12.16 to 13.08, 10.65 to
13.34 and 12.18 to 12.93 us. Every corner is inside 20 us there, with 0.24 us to spare at
ff_cold. The logic bench of the same run asserted lock 644.5 reference cycles (12.89 us)
after reset release at N = 16, and its forced retry locked at 16.56 us.

The crossings were not rerun on this sequence.
