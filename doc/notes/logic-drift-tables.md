# Drift case on tables fitted at -40 C and 125 C

## 1. Design

The logic bench's drift task runs four legs on a pair of table sets of the model. Each leg
calibrates on one set, waits 2 us after lock, drifts the vco linearly to the other set over
40 us with lock high, and holds there for 5 us. The next leg recalibrates on that set and
drifts back. The legs run at N = 16 and then at N = 8, and every leg is named by its divide
value and direction (direction 0 from set A to set B, direction 1 back).

The case `drift_fitted` runs the task on the model's tables fitted at tt and 1.80 V at -40 C
(`tests/cases/params_tt_cold.txt`, set A with every other parameter) and at 125 C
(`tests/cases/params_tt_hot.txt`, its set A taken as set B). Both files are written by
`make crossing-params`. The case `drift` runs the same task on the typical file with set B at
set A times 0.862, a bound on the drift of one part across process, so only the first three
checks below apply to it.

## 2. Checks

A leg passes when every check below holds at the end of its hold. The tuning slope is read by
the bench script from the case's own parameter file, as the mean slope over vctrl +-20 mV of
the calibrated band, interpolated with extended end segments as in the model.

| Check | Requirement |
|---|---|
| Lock | high at the end of the leg |
| Lock falls | none from the lock of the calibration to the end of the leg |
| Band | the calibrated band |
| vctrl at the end | 0.45 to 1.25 V, the pump's working range less 50 mV |
| Slope ratio | larger over smaller of the slope on the starting set at the calibrated vctrl and on the end set at the final vctrl, at most 1.25 |

The window and slope follow the hold target of the second revision of the ring. The model's
own assertions and the bench's monitors (outputs frozen while locked, lock never high outside
0.40 to 1.30 V or off frequency) apply to every case as well.

## 3. Results on the present tables

The tables of both files were fitted on the first drawn ring at commit 5d483d7, with the
charge rows of a later fit. The bench (`signoff sim signoff/ludlaneclock.toml logic --corner
tt -j 1`) read the legs of `drift_fitted` given below.

| Leg | Band | Lock falls | vctrl at calibration (V) | vctrl at the end (V) | Slope ratio |
|---|---|---|---|---|---|
| N = 16, -40 C to 125 C | 7 | 0 | 0.948 | 0.591 | 2.111 |
| N = 16, 125 C to -40 C | 5 | 0 | 0.872 | 1.149 | 1.260 |
| N = 8, -40 C to 125 C | 2 | 1 | 0.872 | 0.425 | 2.075 |
| N = 8, 125 C to -40 C | 0 | 0 | 0.770 | 1.076 | 1.217 |

The case failed six checks. Three are slope ratios above 1.25, one is vctrl below 0.45 V at
N = 8, and one is the lock fall of that leg. The sixth is the model's assertion at 484.21 us
that band 2, locked again after the fall, has a window of 435.8 to 636.7 MHz that misses
400 MHz. The case `drift` passed all four legs on the typical file, with vctrl between
0.814 and 1.111 V at the ends.

## 4. Cause

Band 7 at vcal_mid runs 746.9 MHz at -40 C and 1003.4 MHz at 125 C, 34% apart. The floor
current of every stage of the first drawn ring copies ibias_vco, which rises with
temperature, and the tuning nfet's threshold falls. A loop calibrated at one end therefore
sits near the other end of its tuning curve when the part has warmed or cooled, where the
tables' slope differs by about 2:1 on the way to 125 C.

## 5. Tables of the second revision

The ring's current is now vctrl over a res_high_po with no threshold in it, and a floor of
15 uA (`doc/notes/vco-tuning-current.md`). `make crossing-params` refitted the tables at tt
and 1.80 V at -40 and 125 C on the extracted vco of commit 7b602f3
(`tests/cases/params_tt_cold.txt`, `params_tt_hot.txt`), and the logic bench
(`signoff sim signoff/ludlaneclock.toml logic --corner tt -j 1`) read the legs of
`drift_fitted` given below. Every check passed.

| Leg | Band | Lock falls | vctrl at calibration (V) | vctrl at the end (V) | Slope ratio |
|---|---|---|---|---|---|
| N = 16, -40 C to 125 C | 6 | 0 | 0.875 | 0.880 | 1.082 |
| N = 16, 125 C to -40 C | 6 | 0 | 0.880 | 0.875 | 1.082 |
| N = 8, -40 C to 125 C | 2 | 0 | 0.820 | 0.827 | 1.001 |
| N = 8, 125 C to -40 C | 2 | 0 | 0.827 | 0.820 | 1.001 |

## 6. Status

The case `drift_fitted` is in the bench's count of row logic_failures and has left the
bench's list of known misses and `signoff/pending`.
