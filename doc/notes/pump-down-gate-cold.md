# Down current doubled at ss and -40 C

## 1. Failure

The pump bench was run outside CI at ss, 1.71 V, -40 C, through the bias cell, with a model
header written in the sign-off's form. The down current came out at about 2.3 times the up
current at every code, as the table shows.

| Bias | Resistors and capacitors | mismatch_pct | Iup at code 29 (uA) | Idn at code 29 (uA) |
|---|---|---|---|---|
| divider window, pump unit from the taps | high | 81.7 | 36.1 | 83.7 |
| divider window, pump unit from the taps | typical | 78.5 | 41.0 | not read |
| Ibias Rk window of the first loop | high | 85.5 | 31.3 | not read |

The preset settled in 0.914 us (high) and 0.776 us (typical) with the divider window.

## 2. Cause

Not confirmed. Both bias cells give the same fault, so it lies in the pump and not in the
pin current. At this crossing nref sits at 0.889 V. Each sink gate line reaches nref through
an nfet with 0.82 V of gate drive and a pfet with 0.89 V, both close to their thresholds at
ss and -40 C, so the gate lines of the sinks may not follow nref.

## 3. Status

Open. The pump's code switches were not changed. The three CI corners read 1.8 to 3.0%.
