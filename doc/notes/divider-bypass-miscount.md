# Divider miscounts at ss_hot from device bypass

## 1. Symptom

With the testbench solver options set to `klu bypass=1 reltol=3e-3`, the divider testbench
reported 5 miscounted periods at ss_hot, all at the low setting (band 0, vctrl 0.40 V,
233 MHz input). Every miscounted period was one input cycle short and had S above zero,
so one divide-by-3 cycle of the prescaler had become a divide-by-2 cycle. The high setting
(997 MHz) counted every period right.

## 2. Cause

The same circuit and pair sequence were run again at ss_hot, low setting, with pairs
(4, 3) and (5, 4), eight counted periods each. The results are given below.

| Solver options | Miscounted periods |
|---|---|
| `klu bypass=1 reltol=3e-3` | 1 of 16 |
| `klu reltol=3e-3` | 0 of 16 |
| `klu` (default reltol) | 0 of 8 |

Only the device bypass run miscounts. Bypass skips the evaluation of a device whose terminal
voltages moved less than the tolerance since the last iteration. The probable mechanism,
not traced node by node, is that the slow edges at band 0 and vctrl 0.40 V let a skipped
update lose the discharge of a precharged node during a flip-flop's evaluation.

The circuit itself was checked in the default-tolerance run. In the second flip-flop of the
prescaler, the precharged node crossed vdd/2 at least 125 ps before its own input node began
to fall on every divide-by-3 sampling edge, and the held-high flip-flop outputs drooped by
at most 0.10 V over a half cycle at 125 C.

## 3. Fix

Device bypass is not used in the divider testbench. The reltol of 3e-3 was dropped later
as well, because with a 200 ps step limit it miscounted at tt (see
`divider-ss-hot-miscount.md`).
