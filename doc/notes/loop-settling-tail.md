# Loop run too short for the filter's slow tail

## 1. Failure

The transistor loop run at tt, N = 16, started 1.9 ns off and ran 1.6 us. Its phase error
crossed zero at about 1.25 us and was still moving by about 2 ps a cycle at the end, so
the peak-to-peak error over the last 10 reference cycles was 21.6 ps against the 20 ps of
the row `lock_typical`.

## 2. Cause

The phase step charges C1 through the proportional path while the error is large. That
charge can only leave through a phase error of the other sign, which the loop returns with
the time constant of the filter's zero, R1 C1 = 22 kOhm x 28 pF = 0.62 us at tt (0.82 us
at ss_hot). The behavioural loop with the same filter showed the same tail (about 25 ps of
error left at 1.5 us). The plan's 1.6 us left only 2.5 of these time constants after the
step.

## 3. Fix

The loop run is 2.2 us long, so the tail has about one more time constant to decay. The
step and the 25 ps step limit are unchanged.
