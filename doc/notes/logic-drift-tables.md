# Drift case on tables fitted at -40 C and 125 C

## 1. Design

The logic bench's drift case locks at N = 16 on one table set of the model, drifts the
vco linearly to the other set over 40 us with lock high, holds 5 us, then restarts the
calibration on the second set and drifts back. The case was run on the model's tables
fitted at tt and 1.80 V at -40 C (`tests/cases/params_tt_cold.txt`, set A with every other
parameter) and at 125 C (`tests/cases/params_tt_hot.txt`, its set A taken as set B). Both
files were written by `make crossing-params` at commit 5d483d7. The case `drift` keeps set B
at set A of the typical file times 0.862.

## 2. Failure

`signoff sim signoff/ludlaneclock.toml logic --corner tt` read logic_failures 1 of 18
cases, the drift case, with one model assertion.

| Direction | Band | Lock at the end | Lock falls | vctrl at the end (V) | vctrl while locked (V) |
|---|---|---|---|---|---|
| -40 C to 125 C | 7 | high | 1 | 0.591 | 0.590 to 0.948 |
| 125 C to -40 C | 5 | high | 0 | 1.149 | 0.873 to 1.149 |

On the way to 125 C lock fell once and rose again on band 7 at 55.17 us, where the model
flagged that band 7's window (840.4 to 1136.6 MHz at 125 C) misses 800 MHz. On the way
back band 5 held lock with vctrl 32 mV above vcal_hi, inside the control window.

## 3. Cause

Band 7 at vcal_mid runs 746.9 MHz at -40 C and 1003.4 MHz at 125 C, 34% apart, where
the former set B was 14% below set A. The floor current of every stage copies ibias_vco,
which rises with temperature, so a band kept at -40 C runs out of its calibration window
when the part warms. The loop itself still holds lock inside the control window (0.40 to
1.30 V), and only the window test at the rise of lock catches the wrong band.

## 4. Status

The case runs in the logic bench as `drift_fitted`, on the same task as `drift`. It was a
listed miss there, and the bench stops with an error when a listed case passes. After the
shorter start-up sequence, the filter of C1 35 pF and R1 14 kOhm and GAIN 44, it passed on
the same tables (`signoff sim signoff/ludlaneclock.toml logic --out build/work/logic_main
-j 1` at commit 2e0ebca). Band 7 locked at -40 C at 0.591 V, held lock while warmed with
vctrl down to 0.589 V, and the case locked band 5 at 1.149 V at the other end with no lock
fall and no model assertion. It left the list and counts in logic_failures. Which of the
three changes made it pass was not traced, and the tables still hold the earlier filter and
the earlier ring's bias, so the margin of the case is small (0.589 V against the window's
0.40 V on one side, 1.149 V against 1.30 V on the other).
The earlier status follows. The case `drift`, on one table set and a set at 0.862 of it, stays in
the count and passes. With this split the bench (`signoff sim signoff/ludlaneclock.toml
logic --corner tt`) read 21 cases, 0 failures and 1 listed miss. A floor that follows
temperature less, or a recalibration when vctrl leaves the window with lock high, was not
tried.
