# Divider bench probe too short at ss and -40 C

## 1. Failure

At the crossing ss_cold (ss, 1.71 V, -40 C, high resistors and capacitors) the divider bench
stopped before it counted, with "only 3 rising edges after 1e-08 s". The 30 ns probe that
measures each setting's input frequency before the counting run leaves 20 ns after its
settling time, and band 0 at 0.40 V runs at 138.0 MHz there (ring bench at the same
crossing), which gives three rising edges where four are needed.

## 2. Fix

A probe that shows too few edges is run once more, three times longer (90 ns), as the ring
bench does with its holds. A probe that passes at the first run is unchanged, so the CI
corners take the same steps as before. The row divider_low_input of the crossings
configuration holds band 0 at 0.40 V above the 120 MHz that sets the counting run's stop
time. The input is slowest at ss_cold.

## 3. Results

The mended bench of commit 5d483d7 (`signoff sim crossings/ludlaneclock.toml divider
--corner ss_cold`) probed band 0 again for 90 ns and counted every pair at ss_cold. The
same bench was run at the CI corners through `signoff sim signoff/ludlaneclock.toml
divider`, where each probe passed at its first run. The figures are given below.

| Corner | divider_count | Input at band 0, 0.40 V (MHz) | Input at band 7, 1.30 V (MHz) | CPU minutes |
|---|---|---|---|---|
| ss_cold | 0 | 137.9 | 840.0 | 19.4 |
| tt | 0 | 238.0 | 1175.2 | 18.3 |
| ss_hot | 0 | 224.4 | 996.2 | 15.0 |
| ff_cold | 0 | 279.3 | 1421.7 | 15.8 |

divider_count holds at every corner that was run.
