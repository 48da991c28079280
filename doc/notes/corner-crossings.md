# Corner crossings run outside CI

The crossings of the specification's ranges were run once, outside CI, for the blocks
below. Each run used the block's own bench with the corner's model files written by hand
in the same form as the sign-off header. Values are from the schematic.

| Block | Crossing | Result |
|---|---|---|
| bias | ss, -40 C, 1.71 V | vcal_lo 0.608 V, vcal_mid 0.804 V, vcal_hi 1.004 V |
| bias | ss, -40 C, 1.89 V | vcal_lo 0.688 V, vcal_mid 0.891 V, vcal_hi 1.098 V |
| bias | ff, 125 C, 1.71 V | vcal_lo 0.487 V, vcal_mid 0.807 V, vcal_hi 1.132 V |
| bias | ff, 125 C, 1.71 V, low R and C | vcal_lo 0.478 V, vcal_mid 0.806 V, vcal_hi 1.140 V, 398 uW |
| chargepump | ss, -40 C | mismatch 1.68%, up current 31.0 uA at code 29, preset 1.066 us |
| chargepump | ff, 125 C, 1.71 V | mismatch 4.00%, up current 65.5 uA at code 29, preset 0.514 us |
| chargepump | ss, low R and C | mismatch 6.71%, up current 67.3 uA at code 29, preset 0.539 us |
| chargepump | ff, high R and C | mismatch 1.69%, up current 32.1 uA at code 29, preset 1.060 us |
| pfd | ss, -40 C, 1.71 V | narrowest pulse 649 ps, pair skew 23.6 ps, every window case right |
| pfd | ff, 125 C, 1.71 V | narrowest pulse 435 ps, pair skew 20.5 ps, every window case right |

The first chargepump run at ss and -40 C failed with 72% mismatch, because a lone pfet
passed each mirror gate line and was off there (see `pump-gate-pass-cold.md`). The gate
lines now pass through transmission gates. The preset takes 1.06 us at the two crossings
with ss and high R and C, which is over the 1 us of the row `preset_settling`. The slew
of the bias's vcal buffers into C1 sets that time.

The vco, prescaler, swallow and refbuf crossings were not run, and the vco's range at
the crossings is not known yet. The corners do not count as closed until they are.
