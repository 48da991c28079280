# Bring-up harness setting its vco scale late

## 1. Design

The bring-up harness holds a new vco scale (or a divclk stop) back until start has cleared
lock, so that the model never sees its vco step with lock high. The case failed_calibration
runs the bring-up code at N = 16 with the vco at 0.3 of its tables, which must end in
error 2 (search outside every band), then at N = 8 with the vco at 4 times its tables,
which must end in error 2 again.

## 2. Failure

With the shorter sequence of `logic-lock-time.md`, the bring-up bench
(`signoff sim signoff/ludlaneclock.toml bringup --out build/work/bringup -j 1`) read one
failure in 14 cases. The fast half of failed_calibration ended in error 5 on band 5.

## 3. Cause

The harness released the held scale at its first step with lock low after the start byte's
acknowledge. The logic restarts as the byte's last bit is taken in, and the harness then
needs five more quarters of 625 ns to end that bit and clock the acknowledge, so the scale
arrived about 3 us after the restart. The slow half had left the logic halted with the vco
at 0.3, so the first two search counts at N = 8 (32 cycles each, after a 32-cycle wait)
ran on the slow vco and led the search up to band 7. The scale of 4 then arrived, band 6
was kept and failed its end test, and its neighbour band 5 failed too. Before the change
the wait and the first count alone lasted 3.3 us, and the case passed.

## 4. Fix

`bringup/harness.cpp` now releases held settings from the first bit of the start byte on,
as soon as lock is low. A locked loop keeps lock high until the restart, so the settings
still never move with lock high, and a halted logic takes them before it restarts. The lock
time is still timed from the end of the start byte. The rerun read 0 failures in 14 cases,
with error 2 on band 0 for the fast half (model at the typical parameters).
