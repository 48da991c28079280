# Model against the settling run at ss_hot

## 1. Failure

The loop bench compares the model's response to the 2 ns phase step with the settling run
from the same start (band 6, code 10, 0.829 V at ss_hot). The largest difference was
22.1% of the step against the 20% of row `model_agreement`, while tt read 17.2%. The
settling run fell to about -245 ps by cycle 15 and stayed there for some 35 cycles before
it moved on to its settled error of -58 ps. The model fell through the same range in a few
cycles and settled near +3 ps.

## 2. Cause

Partly found. The pfd bench's zero-charge sweep of the transistor PFD and pump at ss_hot
(code 15) gives a net charge of +2.90 fC at +101 ps and -1.21 fC at -101 ps, so the charge
gain on the side where the divider leads is about 11 uA, against 30 uA on the other side
and 18 uA of pump current. The model's pump delivers its DC current for the width of each
pulse on both sides, so it corrects a leading divider about 1.6 times faster than the
transistor PFD and pump do. The plateau near -245 ps lies where that weak side works
alone, and the offset of the settled error (-58 ps in the settling run, +13 ps in the
pfd bench's sweep) was not explained.

## 3. Next step

Find why the short pulses on the dn side deliver less charge than their width (the overlap
latches and the srcn node are the first suspects), and fit the model's pump to the
measured charge per pulse rather than to the DC current. The row stays in
`signoff/pending` until then (attempt 1).

## 4. Fit to the charge per cycle

The model's pump now delivers the charge per cycle that the transistor PFD and pump deliver,
from a table that the model's fit measures at the corner, and the model's step starts at its
own lock voltage. The loop bench then read model_agreement of 1.69% at tt, 3.134% at ss_hot
and 2.524% at ff_cold, against 8.551, 6.458 and 13.19% on the same tree before the change,
where the filter of 35 pF, 14 kOhm, 0.5 pF, 8 kOhm and 0.25 pF had already brought ss_hot
from 22.1% to 6.458%. The design, the measured charge and every row before and after are
given in the note "Model pump fitted to the charge per cycle" (sections 2 and 4). At ss_hot
the settling run still stays between about -190 and -75 ps from cycle 13 to cycle 58 and
then jumps to -41 ps by cycle 61, while the model rises smoothly, and the largest difference
lies there (cycle 58, -108.4 ps in the run against -50.3 ps in the model). At tt and ff_cold it lies in cycle 4 of the step, where the
model is 32 and 49 ps slower.
