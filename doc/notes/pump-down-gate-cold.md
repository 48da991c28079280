# Down current doubled at ss and -40 C

## 1. Failure

The pump bench was run outside CI at ss, 1.71 V, -40 C, through the bias cell, with a model
header written by hand in the sign-off's form. The down current came out at about 2.3 times
the up current at every code, as the table shows.

| Bias | Resistors and capacitors | mismatch_pct | Iup at code 29 (uA) | Idn at code 29 (uA) |
|---|---|---|---|---|
| divider window, pump unit from the taps | high | 81.7 | 36.1 | 83.7 |
| divider window, pump unit from the taps | typical | 78.5 | 41.0 | not read |
| Ibias Rk window of the first loop | high | 85.5 | 31.3 | not read |

## 2. Cause

The hand-written header, not the pump. The pump bench was run again at the same crossing
(corner ss_cold of `crossings/ludlaneclock.toml`, high resistors and capacitors) through
`signoff sim`, which writes the header from the kit's own corner files. On the circuit of
commit e38ecf3, the one that gave the figures above, it read the figures below. The header
of the first runs was not kept, so the line that it got wrong is not known.

| Circuit | mismatch_pct | Iup at code 29 (uA) | leak_na | preset_settle_us |
|---|---|---|---|---|
| commit e38ecf3 | 1.922 | 35.94 | 0.0009 | 0.9138 |
| commit 4f931f3 (`make crossings`) | 1.773 | 36.00 | 0.001 | 0.9113 |

## 3. Status

Closed with no change to the pump. The crossing ss_cold stays in `make crossings`, and
`doc/notes/corner-crossings.md` holds its figures with those of the other crossings.
