# vco curves bent inside the calibration window

## 1. Failure

The calibration window moved to three taps of one divider across vdd, at 3/8, 4/8 and 5/8
of the supply (0.675, 0.900 and 1.125 V at tt). On the ring with the starving devices in
each stage, band 7 at tt ran 776 MHz from 0.40 to 0.55 V, and its slope then rose from about
190 MHz/V at 0.62 V to 690 MHz/V at 0.92 V and fell to 430 MHz/V at 1.22 V. The lower half
window held a slope ratio near 2:1, and at ss_hot band 7 spanned only 1.31 between 0.40 and
1.30 V, the whole control window.

## 2. Cause

A transient of band 7 at tt showed the shared tail node of a stage at 0.13 to 0.15 V, and the
top of the degeneration resistor at 0.11 V with 1.30 V on vctrl. The tuning device therefore
had about 30 mV across it and carried about 60 uA, while the floor device (also in triode)
set most of the stage current. The curve followed the tail node's squeeze, not vctrl.

## 3. Fix

The stages no longer see vctrl. One branch (XMtune, w = 40 l = 0.3, over 4 kOhm of
res_high_po) turns vctrl into a current with about 0.4 V of headroom, the floor device
adds 40 uA, and a pfet diode carries the sum. Every head pfet copies that diode, and every
tail nfet copies a second diode fed from it. A wide tuning device keeps its knee below
vcal_lo, and the resistor keeps the current linear above it. Three attempts were run with
the ring bench's sweep at 0.05 V steps on bands 0 and 7, with an ideal 10 uA on ibias.

| Attempt | Copy | Head, tail (um) | Result at 3/8 to 5/8 of vdd |
|---|---|---|---|
| 1 | 2:1 | 22, 6.7 | tt: band 7 spans 1.67 with half windows within 1.09:1, but runs only 814 MHz at vcal_hi |
| 2 | 3:1 | 33, 10 | tt: band 7 686 to 1161 MHz; ss_hot: band 7 at vcal_hi 977 MHz, upper half window 1.21:1 |
| 3 | 3:1 | 66, 30 | ss_hot: band 7 at vcal_hi 1064 MHz, upper half 1.15:1; ff_cold: spans 2.01 and 2.07, halves within 1.16:1 |

In attempt 2 at ss_hot, band 7 and 1.05 V, the tail diode sat at 0.95 V and the head diode
at 0.60 V. Both copies ran in triode (tail node 0.13 V, head node 1.59 V on average), so the
inverters and not the copies set the current and the top of the band bent over. The wider
copies of attempt 3 need less overdrive and leave the inverters more of the supply.

## 4. Results

The ring bench, with ibias_vco and the three vcal voltages from the bias block, gave the
figures below on the schematic.

| Corner | vcal_lo to vcal_hi (V) | cal_span_min | slope_ratio_max | Band 7 at vcal_hi (MHz) | Band 0 at vcal_lo (MHz) | Kvco near 800 MHz (MHz/V) |
|---|---|---|---|---|---|---|
| tt | 0.675 to 1.118 | 1.646 | 1.160 | 1295.9 | 251.1 | 884 |
| ss_hot | 0.642 to 1.063 | 1.378 | 1.185 | 1131.5 | 236.4 | 671 |

Kvco near 800 MHz is now 670 to 880 MHz/V, above the first ring's, because every band must
span at least 1.31 over a window of about 0.44 V. The fastest band also runs 1252 MHz at
1.30 V at ss_hot, where the first ring ran 992 MHz, so the divider sees a faster top input.
