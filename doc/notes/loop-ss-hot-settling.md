# Transistor loop at ss_hot settles too slowly

## 1. Failure

The loop run at ss_hot, 1.6 us long, started 1.85 ns off in band 7 at vctrl 0.635 V with
pump code 30. Its phase error swung to -660 ps and was still returning at the end
(-341 ps), so the peak-to-peak error of the last 10 cycles was 61 ps against 20 ps. vctrl
fell from 0.635 V to 0.558 V over the run and was still falling. The 2.2 us run of the
loop bench, with the fit driving vctrl through the filter, gave 41.6 ps.

## 2. Cause

Partly found. At ss_hot 800 MHz lies in band 7 close to the floor of its tuning curve,
where the floor current set by ibias flattens the curve (the ring bench gives the least
band span between vcal_lo and vcal_hi as 1.259 there). The fit measures the slope at the
lock point as 220 MHz/V, but the loop moves vctrl towards 0.56 V, where the slope is lower,
so its bandwidth drops and the filter's slow tail grows. The loop settles about 80 mV below
the fit's lock voltage. A fit that drives vctrl through the real filter, with the pump
idle, gave the same 0.635 V, so the filter's ripple is not the cause of that offset. Its
cause is not found yet.

## 3. Next step

Lower the vco's floor current, or move the band steps, so that 800 MHz at ss_hot lies
mid-window in its band, and make the loop bench's band choice follow the band search's
acceptance rule (target inside the band's vcal_lo and vcal_hi counts with 5% margin).
The row `lock_corners` stays in `signoff/pending` until then.
