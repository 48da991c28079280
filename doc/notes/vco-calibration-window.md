# vco curves bent inside the calibration window

## 1. Failure

The calibration window moved to three taps of one divider across vdd, at 3/8, 4/8 and 5/8
of the supply (0.675, 0.900 and 1.125 V at tt). On the ring with the starving devices in
each stage, band 7 at tt ran 776 MHz from 0.40 to 0.55 V, and its slope then rose from about
190 MHz/V at 0.62 V to 690 MHz/V at 0.92 V and fell to 430 MHz/V at 1.22 V. The lower half
window held a slope ratio above 2:1, and at ss_hot band 7 spanned only 1.31 between 0.40 and
1.30 V, the whole control window.

## 2. Cause

A transient of band 7 at tt showed the shared tail node of a stage at 0.13 to 0.15 V, and the
top of the degeneration resistor at 0.11 V with 1.30 V on vctrl. The tuning device therefore
had about 30 mV across it and carried about 60 uA, while the floor device (also in triode)
set most of the stage current. The curve followed the tail node's squeeze, not vctrl.

## 3. Fix

The stages no longer see vctrl. One branch (XMtune, w = 40 l = 0.3, over 4.3 kOhm of
res_high_po) turns vctrl into a current, the floor device adds 40 uA, and a pfet diode
carries the sum. Every head pfet copies that diode, and every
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
| tt | 0.675 to 1.118 | 1.657 | 1.159 | 1295.0 | 251.2 | 891 |
| ss_hot | 0.642 to 1.063 | 1.385 | 1.183 | 1130.5 | 236.4 | 681 |
| ff_cold | 0.708 to 1.173 | 1.954 | 1.175 | 1576.2 | 295.5 | 1179 |

The bench took 3.4 to 4.4 CPU minutes at tt and ss_hot and 6.8 to 8.1 at ff_cold over the
runs made, with other simulations sharing the machine. Each band holds
eleven vctrl levels (0.40 V, five points a half window, 1.30 V), and the vctrl input
measured 39 to 41 fF.

Kvco near 800 MHz is now 680 to 1180 MHz/V, above the first ring's, because every band must
span at least 1.31 over a window of about 0.42 V at ss_hot, and the spans grow to 1.95 at
ff_cold. The fastest band also runs 1250 MHz at 1.30 V at ss_hot and 1736 MHz at ff_cold,
where the first ring ran 992 and 1351 MHz, so the divider sees a faster top input.

## 5. Open at the crossings

Bands 0 and 7 were swept once at two crossings, outside CI, with the bench's own functions
and the bias block. The ss crossing misses band_slope_cal and band_top_cal, and the ff
crossing misses band_bottom_cal, as the table shows.

| Crossing | Band 0 at vcal_lo (MHz) | Band 7 at vcal_hi (MHz) | slope_ratio_max (bands 0, 7) | cal_span_min (bands 0, 7) |
|---|---|---|---|---|
| ss, -40 C, 1.71 V, high R and C | 123.9 | 865.4 | 1.50 | 1.94 |
| ff, 125 C, 1.71 V, low R and C | 445.0 | 1604.8 | 1.20 | 1.38 |

At ss and -40 C the tuning device carries only about 4 uA at vcal_lo (0.640 V), so the lower
half window lies on its knee. A transient of band 7 at 1.06 V there, with 8.3 uA on ibias,
showed the head and tail copies in triode (head node 1.62 V, tail node 0.13 V on average),
so the inverters, not the copies, set the top of band 7. At ff and 125 C the floor alone
runs band 0 at 365 MHz, because the beta multiplier's current rises with low resistance and
heat. A tuning current referred to the threshold of an nfet_01v8 does not follow a window
fixed to the supply over both crossings. A native tuning device (nfet_03v3_nvt, w = 20 l =
0.9, over res_high_po w = 0.69 l = 20) was swept in DC alone. Its source follows vctrl
within about 0.2 V, so its drain at the pfet diode runs in triode above vcal_mid, and the
slope of its current across the upper half window varied by 2.2:1 to 3.5:1 over the five
cases. A floor that does not follow the beta multiplier and wider inverter pfets for -40 C
were not tried.

A fourth attempt halved the floor (XMfloor w = 2) and shortened XRdeg to l = 7 for the ff
crossing. Band 0 at vcal_lo there fell to 319.8 MHz, but band 7 at vcal_hi at ss_hot fell to
1029.9 MHz against 1053, and the slope ratio of bands 0 and 7 rose to 1.22 at ss_hot and
1.25 at the ff crossing, so it was not kept. The band plan needs band 7 at vcal_hi in the
slowest case to run at least 2.77 times band 0 at vcal_lo in the fastest (1053 over 380
MHz), and the floor moves both ends together.

On the extracted vco, every band was swept at four crossings by `make crossings`, whose
figures are kept in `corner-crossings.md`. The window is still missed at ss, -40 C with high
R and C (band 7 at vcal_hi 717.0 MHz, slope ratio 1.570) and at 125 C with low R and C,
where band 0 at vcal_lo reads 469.3 MHz in the ff process and 391.1 MHz in the ss process.
