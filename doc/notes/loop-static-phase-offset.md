# Static phase offset of the PFD and pump

## 1. Failure

The loop bench at tt counted 2 cycle errors in its second transistor run, which starts
about 500 ps off in phase. Its last two cycles had the divider late by 150 and 112 ps, and
the net pump charge into the filter over each of them was negative (-0.38 and -0.75 fC),
so the pump slowed the vco although the divider was late. The row `transistor_cycles`
judges every cycle whose error exceeds 50 ps, so both count. At ss_hot the same run
counted 4 such cycles and at ff_cold none.

## 2. Cause

Partly found. The loop settles with the divider late by a fixed amount, where up and dn
deliver equal charge. The table below gives, for each corner, the error at which the
charge per cycle of the offset run changes sign, and the error that the settling run
settles to.

| Corner | Charge changes sign between | Settling run settles at |
|---|---|---|
| tt | +150 and +200 ps | +164 ps |
| ss_hot | +186 and +249 ps | +194 ps |
| ff_cold | below +127 ps | +107 ps |

The settling run returns vctrl to within 0.2 mV of the fitted lock voltage, so the offset
is not a frequency error. The whole transistor run at tt (`make loop-full`) levels at +101
to +108 ps over its last microsecond. It sits below the balance point because its vco keeps
speeding up (see loop-lock-voltage-offset.md), so the pump must keep taking charge off the
filter. Any cycle with an error between
50 ps and the offset is a correction of the wrong sign by the row's rule, and a loop that
settles from above passes through that range.

The PFD in analog/pfd.sp is symmetric from its inputs to qup and qdn. The pump's up
switch is driven by upb, which comes from a nand2_1 with the enable, and its dn switch by
dn, which comes from a buf_4, so the two switches see edges of different strength.
Whether that sets the offset was not simulated.

## 3. Next step

The offset must come under 50 ps at every corner. The pump bench can measure the net
charge of the PFD and pump together at zero phase error, and the drive of upb and dn can
then be matched. The row `transistor_cycles` stays in `signoff/pending` until then.
