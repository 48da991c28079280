# Logic bench cases that stepped the vco with lock high

## 1. Failure

In the first runs of the logic bench, the cases that recalibrate at a new tune_scale (gain at
N = 8, the G1 search ends, the channel between two bands, the failed search) set the scale
while the previous calibration was still locked. The model flagged a period step of up to
50% with lock high, the loop followed to vctrl outside the 0.40 to 1.30 V window before the
new start cleared lock, and the sticky loss-of-lock bit was set where the case expected a
clean STATUS. On the trial tuning tables used before the model's typical file existed, the
failed search at a fixed tune_scale of 2.5 calibrated and locked on band 0, which reached
800 MHz at that scale. After auto-recalibration, the band-too-fast case held
the counts of both calibrations, because records were cleared only on a written start.

## 2. Cause

The bench, not the logic, made these steps, and the failed-search scale was not tied to the
tuning tables.

## 3. Fix

A new scale is applied two cycles after the start pulse, once lock is low. The failed
search takes band 7 at vcal_hi 10% below the target and band 0 at vcal_lo 10% above it from
the model's own tables. Count records restart at every calibration set-up, so a calibration
started by auto-recalibration is replayed on its own counts. A hard reset while locked is
not used in the drift case, since the reset moves lock and the settings in the same instant.
