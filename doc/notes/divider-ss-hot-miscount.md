# Divider miscounts from loose bench tolerances

## 1. Failure

The divider bench once ran its low setting (band 0, vctrl 0.40 V) with a 200 ps step
limit (about 20 steps a cycle), a reltol of 3e-3 and xtrtol 7, to keep its run time short.
At ss_hot it counted 14 input cycles in one output period where P = 6, S = 4 needs 16. At
tt the same settings gave 33 short periods of 108, each missing one or two divide-by-3
cycles, while the high setting counted every period right.

## 2. Cause

The coarse steps lose the discharge of precharged TSPC nodes on the slow band 0 edges, so
a divide-by-3 cycle of the prescaler reads as a divide-by-2 cycle. The circuit was not at
fault. With an 80 ps step limit (about 50 steps a cycle) and the default tolerances, the
pair (6, 4) alone counted 16 in every one of 11 periods at ss_hot, and the whole low
setting counted every period right at tt, ss_hot and ff_cold (the divider bench run
through `signoff sim` at each corner).

## 3. Fix

The bench runs the low setting with an 80 ps step limit and the default tolerances. Its
low setting takes about 20 to 25 minutes of CPU a corner, against the plan's 4 minutes for
the whole bench.
