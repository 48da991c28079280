# vco band steps

## 1. Failure

The first band capacitors were squares of 1.9 to 3.0 um (8.4 to 19.8 fF). At tt and
vctrl 0.85 V the eight bands ran from 203 to 844 MHz, 4.15:1 instead of 2.83:1, and the
steps grew from 1.19 at the slow end to 1.28 at the fast end.

## 2. Cause

The capacitors had been sized against a guessed node capacitance. The measured frequencies
fit f proportional to 1 / (C0 + Cband) with C0 = 30 fF within 1% for every band, so the
ring node was lighter than assumed and the capacitors took too big a share.

## 3. Fix

The capacitors were resized from that fit, and again after the inverters were widened,
when the same fit gave C0 of about 40 fF. Capacitor k is now 6.4 to 14.9 fF, including the
0.15 um that the kit model adds to each side. The adjacent band ratios at tt are 1.16 to
1.17 over the whole control window.
