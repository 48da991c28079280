# Logic cases whose fixed pushes stopped forcing an error

## 1. Failure

On the tables of the second revision of the ring's current (`tests/cases/params_tt.txt` of
commit 7b602f3, GAIN 48) the logic bench read six failed checks in three cases that had
passed on the first drawn ring:

- `gain_range`: error code 0 where the case expects 3, and the PFD enabled after it;
- `retry`: no neighbour retry;
- `retry_failed`: error code 0 where the case expects 5, the PFD enabled, and the second end
  count not pushed.

## 2. Cause

The cases push the model's vco by fixed factors. `retry` slows it by 15% at vcal_hi or
speeds it by 15% at vcal_lo at the first end count. A scratch copy of the bench that printed
its counts (not kept) showed the search keep band 6 for N = 16 and count its vcal_lo end at
239 after the push, against the 243.8 that the 5% margin allows for a target of 256, so the
band passed and no retry followed: the second revision's bands are wider (span 1.33 at tt
against about 1.31) and the target sits further inside them. `gain_range` makes the vco six
times faster at vcal_hi, which no longer gives a count difference above 2 G N at N = 8 with
G = 48, so the pump code stays in range. The logic did what its sequence asks in each run.

## 3. Fix

The three cases stay in the bench as listed misses (`LISTED_MISSES` in `benches/logic.py`,
`logic_gain_range`, `logic_retry` and `logic_retry_failed` in `signoff/pending`). Three cases
beside them push relative to the target, as the model bench's forced retry does:
`retry_target` scales the vco at the first end count so that the counted end lies 10% short
of the target, `retry_target_failed` does so at the first two, and `gain_range_target` pushes
the vco at vcal_hi to ten times the target at N = 8. In the CI run of 781157b they pass, and
`retry_target` locked 17.54 us after its start.
