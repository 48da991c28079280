# Charge pump up and down currents 24% apart

## 1. Failure

The first charge pump mirrored the 10 uA of ibias from one pfet diode of w=13.33 l=4
into unit sources of w=2 l=4, and the unit sinks (w=1 l=4) from an nfet diode of w=2 fed
by a pfet of w=4. Width ratios set every current ratio. The pump bench's DC sweep at tt
gave the following currents (bench-side 10 uA sink on ibias).

| Code | Iup at 0.85 V | Idn at 0.85 V | mismatch_pct over 0.40 to 1.30 V |
|---|---|---|---|
| 10 | 18.6 uA | 14.7 uA | 24.8 |
| 29 | 53.9 uA | 42.8 uA | 24.8 |
| 45 | 83.5 uA | 66.3 uA | 24.8 |

The up unit gave 1.86 uA in place of 1.5 uA, so the error was in the ratio and not in the
output resistance, which kept each current within 1% across the window.

## 2. Cause

The kit's pfet_01v8 and nfet_01v8 are binned models, and the threshold shift in the
model (delvto) carries terms in 1/w and 1/(w l). Devices of different widths therefore
fall in different bins and take different thresholds, so a width ratio is not a current
ratio at 1.5 uA, where every device runs near weak inversion.

## 3. Fix

Every mirror device is now the same finger (w=1 l=4), repeated as separate instances.
The diode holds 20 pfet fingers (0.5 uA each), a unit source three and the nref branch
six, and the sinks mirror an nfet diode of two fingers (one finger a unit). The same
sweep then gave a worst mismatch of 1.7% at tt and Iup of 43.3 uA at code 29. The buffer tails are single wide devices, because their current only needs to
be approximate.
