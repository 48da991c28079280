# Forced neighbour retry of the model bench

## 1. Failure

The model bench forces a retry by slowing the vco by 15% (or speeding it up by 15% at
vcal_lo) when the first end count of the calibration begins. In the first runs the retry
case locked 0.1 us sooner than the plain channel, on the neighbour band, and only one end
count was seen.

## 2. Cause

The logic calibrates at N = 16 straight after reset release, while the bench is still
writing P and S. The bench acted on the end count of that first calibration, so the whole
programmed calibration ran on the slowed tables and never had to retry.

## 3. Fix

The retry is armed only after the start write. The bench counts end counts (a preset move
to either end, or from one end to the other) and the model bench fails unless the retry
case shows two of them and locks without an error. At tt the retry at N = 12 locked in
20.9 us against 16.2 us for the plain channel.

A fixed 15% did not make the kept band fail at ff_cold once every band spanned up to 1.95
between vcal_lo and vcal_hi: the retry case at N = 12 locked on its first band with one end
count. The bench now scales the vco at the first end count so that the kept band's end of
the window, read from the model's own tuning table, lies 10% short of the target at every
corner.
