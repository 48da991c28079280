# The ring's tuning current without a threshold

## 1. Failures

The second revision of the ring's current (plan, section 9) replaced the degenerated nfet
tuning branch by an amplifier that forces vctrl onto a res_high_po through a pfet pass device
whose gate is vbp. Four failures were met on the way to the present sizes. Every figure in
this note comes from ngspice runs at the named corner, on the schematic or on the extracted
netlist of the drawn vco as said, with the kit's corner files as the sign-off writes them.

### 1.1 Heads in triode at the first sizes

The first sizes put 2.15 kOhm under the pass device, a floor of 110 uA (88/4) and heads
three times the pass device. With the floor removed and a source in series with the pass
device, the heads delivered only 49 to 82% of three times the pass current at ss_hot: their
drains sat at 1.47 to 1.62 V on 1.71 V, 0.09 to 0.24 V from their sources. The ring's
frequency then rose as the current to a power of 0.4 to 0.6 near the window's top. The ring
bench on the schematic at tt read cal_span_min 1.288 against 1.31.

### 1.2 The amplifier's loop rang

Between vctrl and vbp the amplifier, the pass device and the resistor form a loop with two
poles: vbp, which carries every head's gate (about 9 pF), and vsense, where the resistor
meets the drain of the pass device and the gates of both input pairs. The closed loop's
natural frequency goes as the root of gm(amplifier) gm(pass) / (C(vbp) C(vsense)) and does
not depend on the resistor, while its peaking grows with the resistor. The tuning transfer
was read with an .ac run from vctrl to vbp and vbt at band 7 and vcal_mid on the schematic
(scratch decks built on the model bench's vco deck, not kept). Pole is the -45 degree point
of the tuning transfer that the model bench fits; peak is the largest gain of vbp over its
DC gain.

| Sizes | Pole tt (MHz) | Peak tt | Pole ss_hot (MHz) | Peak ss_hot |
|---|---|---|---|---|
| 4.3 kOhm, heads 3:1, pairs 80/1 and 40/1 | 85.7 | 3.06 | 60.6 | 2.53 |
| 1.43 kOhm, heads 1:1, pairs as above | 83.3 | 1.63 | 67.9 | 1.58 |
| 1.43 kOhm, heads 1:1, amplifier currents x4 | 185.0 | 8.10 | 137.2 | 5.37 |
| 1.43 kOhm, heads 1:1, currents x2, pairs halved | 115.1 | 1.68 | 81.3 | 1.48 |
| 1.23 kOhm, heads 2:1, currents x2, pairs halved, at the present currents | 77.7 | 1.00 | 56.1 | 1.00 |

More amplifier current raises the pole but makes the loop ring, because the input pairs'
gates hold vsense's pole near the crossover. Halving the pairs and doubling the currents,
with a low resistor, gives a transfer without peaking, but its pole stays at 56 to 107 MHz
over the corners, not the plan's 150 MHz. The model bench measures it at each corner and
counts it in the loop's phase (vco_pole_mhz, vco_pole_lag_deg).

### 1.3 The extracted ring needs more current than the schematic

At ss_hot, band 7 and vctrl 1.062 V the extracted ring ran 617 MHz where the schematic ran
1093 MHz, with the same bias voltages (vbp 0.768 and 0.764 V). Band 7 has every band
capacitor switched out, so the 50 to 56 fF of wiring on each ring node is most of its
load. The row band_top_cal needs 842 MHz there, which the extracted ring reached only near
1.3 mA a head. With that current at vcal_hi, band 0 at ff_cold and vcal_lo read 404.1 MHz
against band_bottom_cal's 380 with band capacitors 1.49 times the first drawn ring's area,
so they were made 1.74 times that area.

### 1.4 The ring bench read vcal_lo during the amplifier's slew

The ring bench steps vctrl from 0.40 V to vcal_lo and counts after 2 ns. The amplifier moves
vbp at about 10 mV/ns, so on the extracted ring at tt the slope from vcal_lo to the next
point read 2043 MHz/V in band 7 against 725 from the next pair, and slope_ratio_max 3.143.

### 1.5 The held band plates settle, and the phases bench read during it

Each switched-out band plate is now pulled to vdd by a 0.42/4 pfet. On the extracted ring
at tt, band 6 and vctrl 0.905 V (a scratch run of the model bench's vco deck, 150 ns from the
start kick), the frequency read 831.42 MHz from 7.5 to 20 ns, 829.17 from 20 to 50, 827.80
from 50 to 100, and 827.59 and 827.58 over 120 to 135 and 135 to 150 ns: it falls 0.46% while
the plates settle and then holds, where the floating plates had risen 0.2 to 0.4% over the
first 150 ns and kept creeping. The phases bench, which counted after 3 cycles at 400 MHz
and 5 at 800 MHz, failed every sample: the eight spacings added up to 361.1 degrees, because
the ring's bias was still settling after the start kick (at 800 MHz the period read 1.122,
1.158, 1.221 and 1.238 ns at cycles 1, 3, 5 and 6, and moved by under 0.03% a cycle from
the tenth). Read at later cycles of the same sample, the spacings add up to 359.9 to 360.0
degrees from the sixth cycle at 400 MHz and the eighth at 800 MHz, while at 800 MHz single
spacings still moved by up to 0.05 degree a cycle between the 12th and the 24th cycle.

## 2. Fixes

- The heads copy the pass device 2:1 (316.8/0.5 against 633.6/0.5), and seven res_high_po of
  8.6 kOhm in parallel (1.23 kOhm) set the slope, so a head carries 2 vctrl / 1.23 kOhm: about
  1.3 mA at 0.80 V. The floor is a single 12/4 device (15 uA at tt) behind the same filter.
- The tail diode carries a third of a head (XMpcopy 211.2/0.5, XMndiode 96/0.5), and the
  tails copy it 3:1; its pole against vbp reads 159 MHz at ss_hot.
- The amplifier's pairs are 40/1 (lvt pfet) and 20/1 (nfet), and its branches carry twice
  the first currents (160 uA pfet tail, 60 uA nfet tail, 80 uA folded branches).
- The band capacitors are 1.74 times the first drawn ring's area (4.51 to 7.00 um a side).
- The phases bench counts after 6 cycles at 400 MHz and 12 at 800 MHz, and starts its
  search at band 2 and 0.81 V and at band 6 and 0.857 V.
- The ring bench waits 40 ns a volt beyond the first 0.1 V of any vctrl step before its count
  starts (7 ns for the 0.275 V step to vcal_lo at tt), and runs band 0's top again with
  longer holds when it shows too few edges.

What these sizes leave unmet is listed in `signoff/pending` with its figures.
