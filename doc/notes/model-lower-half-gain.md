# Loop gain of channels that lock below vcal_mid

## 1. Failure

The model bench calibrates every channel through the logic on the tuning tables fitted at
the corner, then computes bandwidth and margin with the local slope at the lock voltage.
With GAIN = 32 the channels that lock below vcal_mid came out fast and short of margin,
while those above it sat near 2.1 MHz. The figures of the first runs are given below.

| Corner | Worst channel | vlock (V) | Code | Bandwidth (MHz) | Margin (deg) | Channels above vcal_mid |
|---|---|---|---|---|---|---|
| tt | N = 8, band 2 | 0.776 | 17 | 2.94 | 54.8 | 2.09 to 2.11 MHz, 61 deg |
| ss_hot | N = 12, band 5 | 0.763 | 26 | 3.19 | 47.6 | 2.12 to 2.24 MHz, 57 deg |
| ff_cold | N = 10, band 2 | 0.875 | 13 | 2.62 | 59.7 | 2.10 to 2.20 MHz, 62 deg |

At ss_hot, N = 16 did not calibrate at all. Band 7 read 865 MHz at vcal_mid and 796 MHz at
vcal_lo, so its lower half holds no 5% margin for 800 MHz, and band 6 reached only 824 MHz
at vcal_hi. The retry ended in its error code, as the logic intends.

## 2. Cause

Every band tunes little between 0.40 V and about 0.70 V (band 6 at tt: 679, 678 and 706
MHz at 0.40, 0.60 and 0.72 V). vcal_lo lies in that knee at every corner (0.60 V at tt,
0.49 V at ss_hot), so the count difference of the lower half window is about half of what
the local slope at the lock point gives, and the code comes out about twice too large. The
upper half is straight and its channels land on the target. The slope across the lower half
window varies far more than the 1.25:1 that the gain calibration assumes.

## 3. Fix

GAIN moves every code together and cannot mend the spread between the two halves. The model
bench prints gain_for_2p1mhz, the GAIN that puts the geometric centre of the bandwidths at
2.1 MHz (27.5 at tt and 28.5 at ff_cold with the codes of GAIN = 32), and GAIN is now 28.
The model bench then gave the figures below.

| Corner | Bandwidth (MHz) | Least margin (deg) | Lock (us) | gain_for_2p1mhz |
|---|---|---|---|---|
| tt | 1.80 to 2.62 | 57.3 (N = 8) | 21.2 | 27.0 |
| ss_hot | 1.89 to 2.76, N = 16 not calibrated | 52.0 (N = 14) | not measured | 25.5 |
| ff_cold | 1.74 to 2.29 | 61.4 (N = 11) | 20.6 | 29.5 |

The remedy for ss_hot lies in the vco and bias, which must keep the whole calibration window
above the knee at every corner, so that each half window meets the 1.25:1 slope rule and
band 7 or band 6 accepts 800 MHz there.
