# vco tuning slope

## 1. Failure

With a 150 uA floor and a plain nfet starving device on vctrl, band 7 at tt ran 743, 747,
797, 1047, 1320, 1466 and 1539 MHz from 0.40 to 1.30 V in steps of 0.15 V. The slope
reached 1800 MHz/V between 0.85 and 1.00 V, four times the aim of 350 to 450 MHz/V, while
the bottom of the window hardly tuned.

A res_high_po resistor of about 1.8 kOhm under each starving device (and four of them in
series under the quarter-size replica device) made the stage current follow vctrl about
linearly above threshold. Band 7 then ran 754 to 1139 MHz at tt, and the slope at 800 MHz
fell to 644 MHz/V. At ss_hot, however, the top of every band flattened, and band 7 spanned
only 1.30:1 between the calibration voltages (0.43 and 1.27 V at that corner), close to the
1.28:1 that the gain calibration needs.

## 2. Cause

The square law of the starving device puts most of its current change into the upper half
of the window. With degeneration the remaining limit is the inverters themselves, which at
1.71 V and 125 C set the top of each band before the starving devices run out of current.

## 3. Fix

The inverters were widened from 2/4 um to 3/6 um (nfet/pfet, latch in proportion), and the
floor was raised from 150 to 180 uA to hold band 7 above 1120 MHz at tt with the heavier
ring nodes. The band capacitors were resized for the new node capacitance. The results of
the ring bench on the schematic are listed below.

| Corner | Band at 800 MHz | vctrl (V) | Slope (MHz/V) | Least band span over the estimated vcal window |
|---|---|---|---|---|
| tt | 6 | 0.92 | 596 | 1.40 (0.55 to 1.15 V) |
| ss_hot | 7 | 0.73 | 404 | 1.30 (0.43 to 1.27 V) |
| ff_cold | 6 | 0.81 | 630 | 1.44 (0.61 to 1.09 V) |

## 4. Open

The slope at tt and ff_cold is still above 450 MHz/V. The tuning knee sits near 0.6 V
because the starving device is a standard-threshold nfet, so 0.40 to 0.55 V adds little
range, and the ss_hot span leaves no room for a weaker tuning path. The pump code absorbs
the higher gain, since the calibration sets it from the measured count difference.
