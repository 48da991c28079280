# Up current halved at ss and -40 C

## 1. Failure

The pump bench was run once outside CI at the crossing ss, 1.71 V, -40 C with high
resistors and capacitors, through the bias cell. The up current came out at half the
down current at every code and every output voltage, as the table shows.

| Code | Iup at 0.85 V | Idn at 0.85 V | mismatch_pct |
|---|---|---|---|
| 10 | 5.1 uA | 10.7 uA | 71.8 |
| 29 | 14.7 uA | 31.0 uA | 71.7 |
| 45 | 22.9 uA | 48.1 uA | 71.6 |

Both currents were flat across the window, so the fault lay in the gate lines and not
in the output resistance.

## 2. Cause

Each code bit connected the gates of its source cells to the pfet diode through a
single pfet pass device driven to 0 V. At this crossing the diode needs about 1.3 V of
Vsg, so the gate line sits near 0.4 V and the pass device has less than its threshold
across it. The off pull-up device to vdd then leaked the source gates upward and the
source cells carried about half their share. The down path was not affected,
because its nfet pass device sees a gate line near 0.8 V with its gate at vdd.

## 3. Fix

Every gate line now passes through a transmission gate of one nfet and one pfet
(w=0.42 l=0.15). The same crossing then gave a worst mismatch of 1.7%, with Iup and
Idn within 0.2% of each other at 0.85 V at every code. The three CI corners did not
show the fault (2.9% at worst), so this crossing must be rerun whenever the pump's bias
or code path changes.
