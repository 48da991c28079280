# Zero-charge error and charge gain of the pump

## 1. Design

Each dummy node carries a cancel bank, a copy of the other side's six binary cells on the
same code gate lines. XNcanp0 to XNcanp5 sink a copy of the dn current from dummyp, and
XPcann0 to XPcann5 source a copy of the up current into dummyn. An idle pair's current is
therefore returned at its own dummy node, and the follower there carries only the
difference between the up and dn currents. While a pair steers to out, its follower carries
the cancel current instead, which the 120 uA tails already cover at code 63.

The replica buffer's feedback devices are trimmed against its inputs: XNfb is 7.2 um
against 8 um for XNin, and XPfb 17.8 um against 16 um for XPin. The trim puts both dummy
nodes within 3 mV of out at 0.9 V at every corner.

## 2. Failure

The zero-charge error of the PFD and pump missed 20 ps at every corner, at the loop's codes
and at code 30, and it changed sign over the corners. The figures below come from the pfd
bench's new sweep (section 5) run by hand on the pump before the change, with 25 ps
breakpoints.

| Corner, code | Zero-charge error (ps) | Lead gain (%) | Lag gain (%) |
|---|---|---|---|
| tt, 9 | +40.05 | +7.83 | -12.62 |
| tt, 30 | +19.61 | -7.36 | -11.09 |
| ss_hot, 14 | -29.78 | +9.37 | -4.51 |
| ss_hot, 30 | -33.12 | -8.25 | -3.56 |
| ff_cold, 7 | +61.19 | -14.90 | +23.22 |
| ff_cold, 30 | +28.43 | -10.34 | -14.82 |

The CI run of f7ecccc read +31.1, -32.0 and +44.7 ps at tt, ss_hot and ff_cold in the pfd
bench of that time (codes 15 and 30).

## 3. Cause

Every time a main switch turns on, its source node (srcp or srcn) moves from the level set
by its dummy node to the level set by out, and the charge for that move passes through
out. The dummy nodes were not at out. A DC operating point of the pump at tt, code 9, with
out held at 0.9 V and both pairs idle gave the errors listed below.

| Node | Before | With cancel banks, no trim | With cancel banks and trim |
|---|---|---|---|
| replica - out (mV) | -2.33 | -2.33 | +3.10 |
| dummyp - out (mV) | +6.45 | -4.33 | +1.03 |
| dummyn - out (mV) | -14.97 | -4.31 | +1.06 |
| srcp step at up turn-on (mV) | -2.7 | +1.7 | not measured |
| srcn step at dn turn-on (mV) | +9.4 | +2.7 | not measured |

In a transient probe of the sweep at zero error (tt, code 9, before the change) the dn
switch carried 7.09 fC and the up switch 6.53 fC a cycle, although the dn pulse was 13 ps
narrower at half supply. With both followers replaced by ideal unity-gain sources from
out, the same deck (errors -20, 0 and +20 ps) read +5.9 ps at tt, code 9, and +7.8 ps at
ss_hot, code 14, against +39.5 and -30.7 ps. The two operating points above give
effective source-node capacitances of about 79 fF (srcp) and 73 fF (srcn). An error of
1 mV on both dummy nodes then moves 0.077 fC a cycle, which is 5.7 ps at code 9.

The follower error has two parts. The load part is the idle cell current over the
follower's transconductance, so it grows with the code, and it has opposite signs on the
two nodes. The unloaded part is a gain error of about -15 mV/V for every five-transistor
stage, from the unequal drain voltages of the input pair and of the mirror (at tt and
0.9 V the nfet half's mirror runs at 1.05 V on its diode and 0.90 V on its output). It
adds over the replica and the follower, crosses zero near 0.74 V at every corner and reads
-4.3 mV at 0.9 V. Lengthening the pairs or the mirror loads to 1 or 2 um (width scaled)
moved it by less than 1.2 mV at 0.9 V.

## 4. Fix

The cancel banks remove the load part at every code. The trim then centres the unloaded
part at the lock voltage. Its offset follows the devices' gm over current, so it is larger
when hot. The error left on the dummy nodes, from a DC operating point at code 9, is given
below.

| Corner | out 0.86 V | out 0.90 V | out 0.97 V |
|---|---|---|---|
| tt | +2.01 mV | +1.03 mV | -0.75 mV |
| ss_hot | +3.87 mV | +2.89 mV | +1.21 mV |
| ff_cold | +1.18 mV | +0.18 mV | -1.69 mV |

A trim to 0.85 of the inputs' width overshot (+4.2 mV at tt, +6.5 mV at ss_hot, 0.9 V).

The cancel banks draw the code current once more from the supply. A DC operating point of
the pump and bias at tt with out at 0.9 V gave 947.0 uW before and 969.3 uW after at code 9,
and 1003.1 and 1083.1 uW at code 30.

## 5. Figures

The figures below come from `signoff sim signoff/ludlaneclock.toml BENCH --corner C --out
build/work/BENCH_C_new -j 1` on the schematic, after the change. The figures before are those
of section 2 (the new sweep, run by hand on the pump before the change) and, for the pump
bench, the same command on the pump before the change. CPU figures are user plus system
time of the whole run, on a machine loaded to about 8 on 8 cores.

| Figure (limit) | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| pfd static_offset_ps (-20 to 20) | +40.05 | +10.55 | -33.12 | +12.28 | +61.19 | +4.342 |
| pfd offset_loop_ps | +40.05 | +1.19 | -29.78 | -9.507 | +61.19 | +4.342 |
| pfd offset_code30_ps | +19.61 | +10.55 | -33.12 | +12.28 | +28.43 | +1.935 |
| pfd gain_lead_pct (-10 to 10) | +7.83 | +7.795 | +9.37 | -11.09 | -14.90 | -25.35 |
| pfd gain_lag_pct (-10 to 10) | -12.62 | -13.15 | -4.51 | -11.85 | +23.22 | -15.74 |
| pump mismatch_pct (10) | 1.858 | 1.858 | 1.854 | 1.854 | 3.045 | 3.045 |
| pump leak_na (10) | 0.0011 | 0.0011 | 0.0202 | 0.0202 | 0.0013 | 0.0013 |
| pump preset_settle_us (1) | 0.4565 | 0.4565 | 0.5784 | 0.5784 | 0.3657 | 0.3657 |
| pfd CPU minutes | 2.31 (old bench) | 6.78 | | 6.03 | | 7.35 |
| pump CPU minutes | 0.46 | 0.63 | 0.43 | 0.53 | 0.68 | 0.79 |

The other pfd rows stay met: pair_skew_ps 23.31, 39.24 and 19.16, min_pulse_ps 447.7, 609.8
and 356.3, gain_error_pct -0.92, -1.00 and -0.84 at tt, ss_hot and ff_cold. The gain
figures at 20 ps depend on the bench's step (`pfd-charge-gain-sweep.md`, section 3). The
same sweep with breakpoints 10 ps apart read lead -10.3% and lag -11.8% at tt, code 9, and
lead -13.3% and lag -14.8% at ff_cold, code 7. The loop bench was not run on this pump.

## 6. Charge gain at 200 ps

The charge gain still misses 10%, mostly at 200 ps of error, where it is 10 to 16% low on
either side. A probe of the sweep at tt, code 9, at +200 ps against zero error shows two
parts. The switch that turns on second finds its source node at a level that out has left
during the one-sided part of the pulse, so the dn switch carried 14.80 uA over its flat part
against 14.26 uA at zero error, and the up switch 13.45 against 13.76 uA. Together these
account for about 0.34 fC of the 0.43 fC lost. The cancel current also pulls dummyp down
while the up pair is on out, 3 mV below out at the end of a pulse at zero error and 9 mV at
+200 ps, and during the turn-off overlap the up current fell to 9.9 uA (about 0.06 fC). At
ss_hot the change costs 6 to 8 points of gain against the pump before it.

Two changes were tried at tt, code 30, and not kept: a replica buffer of three times the
current (lag -14.8%) and followers driven from out instead of replica (lead -21.5%, lag
-16.1%). Steering the cancel current away from its dummy node while the pair is on out, and
a cascode between the cells and srcp and srcn, were not tried.
