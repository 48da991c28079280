# Model assertions after the band step of the logic bench

## 1. Design

The logic bench's case `band_too_fast` locks N = 16 with auto-recalibration on, then scales
the model's vco 1.16 times faster, which puts the loop one band too fast. Lockwin must flag,
lock must drop within DROP_CYCLES, and auto-recalibration must find the band below. The
model flags every change of the vco period by more than its glitch bound of 2% while lock is
high, and the case allows one such flag, the step itself.

## 2. Failure

On the parameters of `tests/cases/params_tt.txt` (filter of C1 35 pF and R1 14 kOhm, GAIN
44), the logic bench at commit 2e0ebca (`signoff sim signoff/ludlaneclock.toml logic --out
build/work/logic_main -j 1`) read six model assertions in the case. The first is the step
(-13.79% at 93.951 us), and five more follow within 76 ns, while lock is still high, with
the period moving by 2.01 to 2.13% from one vco cycle to the next. Lock dropped 8 reference
cycles after the step and the search then chose band 5, so every other check of the case
passed. The same case read five assertions at commit 6597da7, before the model's pump was
fitted to the charge per cycle, so the fit is not its cause.

## 3. Cause

Not traced. The five flags come from the loop's own correction of the 16% error in the
cycles before lock drops, and they lie just above the 2% bound. The new filter's C2 takes
the pump current with a time constant R1 C2 of 7 ns, against 11 ns before, and the loop's
code at N = 16 rose from 9 to 13 with GAIN 44, so vctrl moves faster at the start of each
pump pulse. That reading is an estimate from the element values, not a run. The case passed
in the CI run of 00e2f22, with the earlier filter and GAIN 30.

## 4. Status

The case stays in the bench as a listed miss, outside the count of row logic_failures, and is
listed in `signoff/pending` under `logic_band_too_fast`. Neither the glitch bound nor the
case's allowance was changed. A lock detector that drops on the first bad cycle when the
error is large, or a check that separates the loop's correction from a glitch of the vco,
was not tried.
