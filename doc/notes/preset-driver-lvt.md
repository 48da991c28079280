# Preset driver built on lvt nfets

## 1. Failure

The loop filter's preset driver (`analog/loopfilter.sp`) held five nfet_01v8_lvt devices: the
nfet halves of the three level-select gates and the driver's input pair. The specification
allows nfet_01v8_lvt only where the ring or the prescaler needs speed, and the netlist's own
comments gave headroom as the reason. The driver itself met every row.

## 2. Cause

The input pair had to follow vcal_lo, 3/8 of vdd, on 1.71 V at -40 C. At ss and -40 C a 40/1
nfet_01v8 needs 0.70 V of gate drive at 36 uA, more than vcal_lo (0.641 V), so the pair was
made lvt. No check compared a block's device types with the specification, so nothing failed.
`tests/test_devices.py` now reads every netlist under `analog/` and fails on an nfet_01v8_lvt
outside the vco and the prescaler. It failed on the loop filter before the fix.

## 3. Fix

A pfet_01v8_lvt pair alone cannot replace it: at ss and -40 C it needs 0.82 V of gate drive,
more than the 0.65 V between vcal_hi and vdd. The driver now has both pairs, an 80/1
nfet_01v8 pair for the upper half of the window and an 80/1 pfet_01v8_lvt pair, in a well on
its source, for the lower half. At vcal_mid at ss_cold both conduct (56 and 36 uA). The pfet
pair's drains sit on nfet diodes whose mirrors cross over into the two pfet diodes of the
nfet pair, so the diodes stay equal wherever either pair fades. The select gates' nfet halves
are nfet_01v8; they carry no current, and their pfet_01v8_lvt halves conduct at vcal_hi.

Two lengths of the output pair and its mirrors were run before l=3 was kept, each in the
preset bench (schematic filter, extracted vco) outside CI on an uncommitted netlist at the
seven corners of section 4:

| Output length | vctrl short of vcal_hi at tt, worst of seven corners (mV) | Overshoot of C1's node at tt (mV) |
|---|---|---|
| l=2 | 1.65, 2.80 (ff_hot) | none |
| l=4 | 1.01, 2.05 (ff_hot) | 17.2 |
| l=3 | 1.22, 2.30 (ff_hot) | 2.4 |

## 4. Results

The preset bench (schematic filter, extracted vco) on the final netlist (commit ccf9fbc), at
the three sign-off corners and the four crossings, run outside CI:

| Corner | hi settling (us) | vctrl short of vcal_hi (mV) | lo settling (us) | vctrl short of vcal_lo (mV) | band 7 end count |
|---|---|---|---|---|---|
| tt | 0.079 | 1.22 | 0.080 | 0.55 | 346.60 |
| ss_hot | 0.115 | 1.62 | 0.117 | 0.70 | 278.09 |
| ff_cold | 0.056 | 1.12 | 0.058 | 0.50 | 443.59 |
| ss_cold | 0.124 | 1.09 | 0.117 | 0.50 | 270.27 |
| ff_hot | 0.067 | 2.30 | 0.073 | 1.15 | 377.58 |
| ss_lowrc | 0.074 | 1.73 | 0.071 | 1.03 | 310.01 |
| ff_highrc | 0.096 | 1.20 | 0.094 | 0.38 | 377.62 |

With the lvt driver the same bench read 0.10 to 0.22 us, and vctrl within 2.3 mV of vcal_hi
and 0.6 mV of vcal_lo (`doc/notes/preset-vcal-hi-cold.md`, section 3). Band 7's end count at ss_cold moved from 270.2 to 270.27; it still
misses the project's row of 272.7 (`doc/notes/preset-vcal-hi-cold.md`, section 4). The pump
bench's preset from 0.40 V to vcal_mid now settles in 0.110 to 0.179 us at the same seven
corners on the schematic (0.15 to 0.29 in the same note), and pump_leakage is unchanged.

Two hand runs of the schematic filter alone, at commit ccf9fbc and at the lvt driver of
7df715a, were made outside CI and not committed. With the driver off and the
filter's input held at 0.40 to 1.30 V, an operating point at ff_hot read 0.57 to 0.61 nA
drawn from C1's node, against 0.47 to 0.51 nA for the lvt driver; the output nfet XMdf
carried 0.36 nA of it at 0.855 V. An AC run at 1 kHz and tt read 35.91 pF at the input with the driver off,
0.20 pF over the lvt driver, from the wider pairs' gates on C1's node. The model bench's fit of C1 at tt
moved from 34.97 to 35.17 pF.

## 5. Pump codes at N = 16

The model bench (model, fitted at each corner) on the new netlist, run outside CI, chose pump codes 19 at tt and 30 at ss_hot at N = 16,
where it had chosen 18 and 28; ff_cold stays 17. The code is round(768 / d) for a count
difference d, so one count can move it, and near d = 27 by two (round(768 / 27) is 28 and
round(768 / 26) is 30). The model's preset resistance, fitted to the faster settling, fell
from 1.16 to 0.72 kOhm at tt and moves the phase at which each count starts. With the new
fit and only that resistance set back, the model at tt chose 18 again. At ss_hot this was not
run. LOOP_CODES in `benches/pfd.py` follows the new codes, and the pfd bench was run at tt
and ss_hot at them.
