# Model tuning tables read vcal_lo before the vco had settled

## 1. Failure

With the loop filter's preset driver, the model bench read bandwidth_low 1.471 MHz at tt
against 1.5, at N = 14 only (code 13 from a lower half window count difference of 50;
`doc/notes/preset-vcal-hi-cold.md`, section 5). The channels that lock in the lower half
window sat low (1.67 to 1.94 MHz at tt), those in the upper half near 2.25 MHz.

## 2. Cause

The fit's band runs (`tune_band` in `benches/model.py`) step vctrl from 0.40 V to vcal_lo,
then by about 0.11 V a level, and count each level 1.5 ns after its step. The tuning
amplifier slews vbp at about 10 mV/ns, so after the 0.275 V step to vcal_lo the vco took
about 8 ns to settle, and the count averaged in its slower first cycles. At tt band 5 read
544.2 MHz at vcal_lo in the model's table, while its instantaneous frequency settled at
583 MHz and the ring bench, which waits for the slew, read 582.4 MHz. The table's first
segment inside the window was 883 MHz/V where the curve runs at about 520, and the lower
half's count difference came out about a third larger than the calibration measures on the
circuit, where each count starts 32 reference cycles after its preset. The codes of the
lower half channels were therefore about a third too small. The levels after the small
steps read within 2 MHz of the ring bench.

## 3. Fix

The fit waits `ring.slew_wait` after each step, as the ring bench's sweep does (7 ns after
the step to vcal_lo). Band 5 at tt then reads 583.3 MHz at vcal_lo. The model bench at the
three corners (`signoff sim ... model`, commit 57e3401) read:

| Corner | Bandwidth (MHz) | Least margin (deg) | Codes | Jitter estimate (ps) | Code at N = 16 |
|---|---|---|---|---|---|
| tt | 2.012 to 2.329 | 61.68 | 15 to 24 | 7.768 | 18 (was 14) |
| ss_hot | 2.046 to 2.480 | 58.37 | 17 to 28 | 6.245 | 28 (was 30) |
| ff_cold | 2.009 to 2.359 | 61.89 | 15 to 22 | 7.077 | 17 (was 16) |

GAIN stays 48. The pfd bench's loop codes follow the new codes at N = 16, and its rows
hold there (pfd_offset 4.12, 13.03 and -5.72 ps). With the refitted typical tables the logic
bench's cases `retry` and `retry_failed` pass and left its list of misses. Tests of the fit
run a stand-in vco that keeps its old frequency for a while after each step.
