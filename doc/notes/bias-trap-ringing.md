# Trapezoidal ringing in the bias bench

## 1. Failure

With a 20 ns step limit, the pin current at ss, -40 C, 1.71 V alternated between 8.09 and
8.47 uA from one time point to the next, and the last point read 8.10 uA. The DC solution
and a run with Gear integration both gave 8.28 uA, and the calibration outputs stayed
within 4 uV, so the circuit itself was quiet.

## 2. Cause

The alternation is the numerical ringing of the trapezoidal rule on a stiff node.

## 3. Fix

The fast-ramp and zero-current runs use a 5 ns step limit, which brings the ringing under
0.3%, and the settled figures are the mean of the last 1 us of the fast-ramp run.
