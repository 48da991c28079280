# Step limit of the settling run

## 1. Failure

The first settling runs used a 200 ps step limit for 300 reference cycles. At ss_hot the
phase error settled smoothly to about 115 ps by cycle 110 and then wandered between 130
and 230 ps for the rest of the run, with the net charge per cycle jumping by up to 6 fC
from one cycle to the next. lock_ps read 19.1 ps and drift_ps 12.2 ps. The run at tt had a
shorter burst of the same kind near cycle 120 (about 5 ps) before it settled again.

## 2. Cause

Numerical. At 200 ps the run took about 120 time points a reference cycle, so the PFD's
reset pulse and the pump's up and dn pulses, 450 to 650 ps long, were resolved by two to
four points. Their nodes hold less charge than the solver's charge tolerance, so the step
control did not shorten the step across them, and their width varied with where the
points fell. The same ss_hot run gave a clean settle at a 50 ps limit (0.006 ps peak to
peak, 0.008 ps drift).

Two cheaper remedies were tried at ss_hot. A charge tolerance of 1e-16 C took 5.7 CPU
minutes and still wandered (17.3 ps peak to peak). Forced time points every 50 ps in a
window around each reference edge took 3.9 CPU minutes for 200 cycles and left 3.7 ps peak
to peak with the mean still creeping.

## 3. Fix

The settling run uses a 100 ps step limit and 150 reference cycles. At ss_hot it took 2.5
CPU minutes and settled to 0.9 ps peak to peak and 1.1 ps drift; at tt 2.2 CPU minutes,
0.05 ps and 0.07 ps. The static phase offset that the run settles to still moves with the
step limit (143 ps at 200 ps and 164 ps at 100 ps, tt), so it is read from the transistor
cycles, which step at 25 ps, and not from the settling run.
