# Floor filter slow at start-up

## 1. Failure

The floor gate filter (XRf1 to XRf4, about 200 kOhm, and XCf1 and XCf2 with the XMfloor
gate, about 3.9 pF) was added for the ring noise. It also delays the floor current after
the bias starts, and nothing in the model or the benches saw it, because every transistor
bench starts the vco from its operating point and the model starts the bias alone.

A scratch deck at tt holds the bias block and the vco's floor branch from analog/vco.sp
(XMdiode, XMmirror, XMbn, the filter and XMfloor with its drain at 1.0 V), with the supply
ramped to 1.8 V in 0.1 us. The floor current read as below.

| Time after the ramp starts | 2.0 us | 3 us | 5 us | 10 us |
|---|---|---|---|---|
| floor filter of 200 kOhm (present design) | 141 uA | 228 uA | 264 uA | 267 uA |
| floor filter of 400 kOhm (third-revision candidate) | 16 uA | 86 uA | 209 uA | 265 uA |

The sequencer starts the first band count 96 reference cycles after reset, about 1.9 us
after release. The floor sets a large share of the ring current at the calibration levels:
in a ring deck at tt on the extracted vco, band 4 ran at 484, 637 and 777 MHz at vcal_lo,
vcal_mid and vcal_hi, and at 129, 360 and 566 MHz with XMfloor removed. A reset released
with the supply would therefore make the first counts of the search read far too low.

## 2. Cause

The filter's time constant is about 0.8 us, and the floor gate must come within a few
millivolts of its final value before the floor current is right, because XMfloor runs
with little overdrive.

## 3. Fix

XMbypass, an nfet of 1/0.15 from vbn to vbf, shorts the filter while the loop filter is
preset. The sequencer holds preset high from reset through every calibration and releases
it when the loop closes, so the vco takes preset as a new input, and the filter works only
while the loop runs. The same scratch deck with the bypass, and preset released at 6 us,
read 267.04 uA at 2.0 us and 267.03 uA at 10 us, and the floor gate moved by 48 uV on
release.

Every transistor bench ties the vco's preset input low, the state of a locked loop, and
starts from the operating point, so its figures are those of the filtered floor. The
start-up itself is covered by the scratch deck above only, which is not a CI bench.
