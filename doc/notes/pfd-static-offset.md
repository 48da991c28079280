# Static phase offset of the PFD and pump

## 1. Design

The pfd testbench drives the transistor pump from the PFD through the real switch gates,
at codes 15 and 30, into the loop filter started at 0.9 V. The reference comes through
50 ohm and the refbuf, the divider through a kit buffer. At each phase error of -200 to
+200 ps in 100 ps steps the bench holds two reference cycles and integrates the pump output
current over the second. static_offset_ps is the phase error at which the net charge per
cycle rises through zero, interpolated, and the worse of the two codes. The bench also
prints the least-squares charge gain of each code, which should be close to the pump
current (22.5 uA at code 15, 45 uA at code 30).

## 2. Failure

The loop's settling run ended with the divider about 143 ps late at tt, and a run started
500 ps off showed the net pump charge crossing zero near +160 ps. The testbench reads the
following offsets for the first circuit.

| Corner | Code 15 (ps) | Code 30 (ps) |
|---|---|---|
| tt | 173.3 | 180.2 |
| ss_hot | no crossing within 200 ps (about 222 by extrapolation) | not reached |
| ff_cold | 136.7 | 142.5 |

## 3. Cause

A run held at zero error (code 15, tt) delivered -3.7 fC a cycle, dn charge in excess.
Each switch pair steers the cell current either to out or to dummy, and its common node
(srcp or srcn) is left floating for as long as both switches of the pair are off. srcp
carries about 180 fF of mirror drains and sees the 4 um pfet switch as about 7 kOhm, so it
settles with a time constant near 1.3 ns, while srcn settles in about 0.3 ns. Charge
that a gap puts on srcp is therefore returned mostly to dummy after the up pulse, and
lost from out, while a gap on srcn is refilled from out within the dn pulse. In the first
circuit dnb (one nand2 stage) fell about 60 ps before dn (two buf_4 stages) rose, which
drained srcn by 27 mV at every dn pulse, and upb turned the up switch off about 57 ps
before dn turned the down switch off. Both errors favour dn. Current mismatch at 0.9 V
accounts for only a few picoseconds.

## 4. Attempts

Each attempt was run with the testbench's sweep at tt and code 15. The pair skew is the
pfd testbench's own figure, with 10 fF on each output. The table lists them in order.

| Attempt | Change | Offset (ps) | Pair skew (ps) |
|---|---|---|---|
| 1 | nand2 enable gate on both sides, then an inverter and an always-on transmission gate for each pair | beyond 200 | not run |
| 2 | inverter chains, each pair's second signal taken from its first | 82.5 | not run |
| 3 | as 2 with 16 um pfet switches | 56.1 | 82.3 |
| 4 | each dummy signal taken through one inverter from its main switch's signal | 63.4 | 86.2 |
| 5 | first circuit with buf_8 and nand2_4 and 32 um switches | 111.1 | 51.7 |
| 6 | cross-coupled nand2_1 overlap latches, inv_2 drivers | 16.4 | 96.9 |
| 7 | as 6, hand-built faster latches | 21 to 45 | 49 to 86 |
| 8 | as 7 (3 um latch) with 16 um pfet switches | 25.5 | 48.7 |
| 9 | as 7 (3 um latch) with 32 um pfet switches | 6.8 | 48.7 |
| 10 | as 9 with longer, unskewed driver chains | 2.4 | 44.8 |
| 11 | as 10 with skewed driver chains (final) | 4.6 | 25.0 |

Attempts 1 to 5 left the 4 um pfet switches in place except where noted. Attempt 10 read
51 and 56 ps of pair skew at ss_hot, which the skewed chains of attempt 11 remove.

Attempt 6 lowered the offset to 16.4 ps at tt, and to 37.6 ps at ss_hot and -9.8 ps at
ff_cold in runs of the same sweep outside the sign-off configuration, but its latches
overlap the two switches of a pair by about 90 ps, so pfd_pair_skew was missed. The offset rises as the overlap is cut (attempts 7 and 8), because the slow srcp
node still loses charge. Widening the pfet switches to 32 um (eight fingers) brings srcp's
time constant down to that of srcn, and then a short overlap is enough.

## 5. Fix

The PFD drives each switch pair from a cross-coupled nand latch, so the main switch turns
on before its dummy turns off and the dummy turns on before the main turns off. Both
signals of a pair pass identical inverter chains, so each pair's pulse width is set by
the latch alone and up and dn keep equal widths. The pfet switches are 32 um wide. The
inverter chains are skewed (fast rise, fast fall, fast rise on the pfet side) so that the
latch overlap, seen at half supply, stays within the pair skew budget.

The final circuit gives the figures below in the pfd testbench. Every other pfd row and
the pump testbench's rows (mismatch, leakage, preset settling) stay met at all three
corners.

| Corner | Code 15 (ps) | Code 30 (ps) | pair_skew_ps | min_pulse_ps |
|---|---|---|---|---|
| tt | 2.3 | 7.8 | 23.2 | 448.5 |
| ss_hot | 2.0 | 12.8 | 39.1 | 610.1 |
| ff_cold | -2.6 | -8.1 | 19.5 | 355.9 |

The fitted charge gain is 21.2 and 35.4 uA at tt for codes 15 and 30, against 22.5 and
45 uA of pump current. The fit spans the whole sweep, and the net charge flattens
beyond about 100 ps either side of zero, most at code 30.
