# Charge gain of the pump on either side of lock

## 1. Design

Each steering pair now sits on a cascode of its own. XPcas holds the drains of the pfet cells
(cellp) and XNcas those of the nfet cells (celln), and the cascodes are placed beside the
switches, so srcp and srcn carry only the switches, the cascode drains and a short local
wire. The run from the cell array to the switches (40 fF each side in the wire estimates)
moves to cellp and celln, and srcp and srcn keep 5 fF each. Each cascode gate is a long diode
at 3 uA, copied from ibias and nref like the replica's bias.

The devices added to the pump are listed below.

| Device | Size (um) | Current | Reason |
|---|---|---|---|
| XPcas | 32/0.5, 8 fingers | the code's up current | cellp stays 0.37 to 0.45 V below vdd at code 20 |
| XNcas | 16/0.5, 4 fingers | the code's dn current | celln stays at 0.33 to 0.49 V at code 20 |
| XPcasn, XNcasb | 6/4 and 0.5/6 | 3 uA | vcasn at 1.16 V (tt) |
| XNcasp, XPcasb | 2/4 and 1/4 | 3 uA | vcasp at 0.24 V (tt) |

In the PFD, XPdnmaina (the pfet that raises dnmain, and so turns the dn main switch on) is
2.7 um wide against 3 um for its neighbours. It delays the dn turn-on a few ps, which centres
the zero-charge error over the corners.

The pfd bench steps the counted cycle of each sweep step more finely than the rest (section
5), because its 25 ps grid misplaced the charge of a cycle by up to 0.13 fC, a third of what
20 ps of error adds at the loop's code.

## 2. Failure

The pfd bench at the loop's codes (13, 20 and 11) missed pump_gain_lead or pump_gain_lag at
every corner. The figures below come from `signoff sim signoff/ludlaneclock.toml pfd --corner
C --out build/work/pfd_C_base -j 1` on main at 6597da7.

| Figure (limit) | tt | ss_hot | ff_cold |
|---|---|---|---|
| static_offset_ps (-20 to 20) | 10.33 | 11.77 | 1.851 |
| offset_loop_ps | 5.04 | 3.479 | 1.851 |
| gain_lead_pct (-10 to 10) | 7.312 | -9.911 | -20.19 |
| gain_lag_pct (-10 to 10) | -13.02 | -10.83 | -16.64 |
| gain_lead_loop_pct, gain_lag_loop_pct | -7.086, -12.21 | -9.887, -10.83 | -20.19, -16.64 |
| gain_lead_code30_pct, gain_lag_code30_pct | 7.312, -13.02 | -9.911, -7.709 | -10.58, -15.7 |
| iup_loop_ua, idn_loop_ua | 19.51, 19.58 | 24.54, 24.85 | 20.33, 20.29 |
| CPU, user (minutes) | 2.12 | 2.20 | 2.18 |

## 3. Cause

### 3.1 Measurement

The loop code's sweep was rerun by hand at tt with the bench's own deck and breakpoints 25, 10
and 5 ps apart (`set ngbehavior=hsa`). The table below gives the charge gain in uA between
each point and the point at zero error, against 19.51 uA up and 19.58 uA dn.

| Breakpoints | -200 | -100 | -50 | -20 | +20 | +50 | +100 | +200 |
|---|---|---|---|---|---|---|---|---|
| 25 ps (the bench) | 18.19 | 20.16 | 20.04 | 18.43 | 18.38 | 19.32 | 19.10 | 17.13 |
| 10 ps | 17.76 | 18.74 | 18.92 | 19.61 | 18.72 | 18.98 | 18.77 | 17.22 |
| 5 ps | 17.75 | 18.59 | 18.67 | 18.95 | 19.01 | 19.15 | 18.90 | 17.27 |

At 5 ps the gain is 3 to 5% low from 20 to 100 ps and 9.3% (lead) and 11.5% (lag) low at
200 ps, so the miss is real. The bench's 25 ps grid moves single points by up to 1.6 uA (8%).
About 4.5 time points fall in every 25 ps interval, since ngspice cuts its step at each
breakpoint, so the steps there are already near 5 ps. The error follows the phase of the grid
against the edges, which differs at +-20 ps from the other points. A tighter reltol (1e-4)
or no grid with a 10 ps step limit came closer but cost 1.6 and 2.5 times the CPU, and
trtol 1 or gear integration were worse. The charge read from an integrator in the deck
agreed with the meter's to 0.05 fC and came no closer to the 5 ps sweep, so the error is in
the run and not in the integration of the meter current.

The pump current that the gain is judged against is right. The up switch's mean current
over the middle of its pulse was 19.8 uA at zero error against 19.51 uA by DC.

### 3.2 Circuit

The charge lost at 200 ps came from srcp and srcn. With probes on the four switches (tt,
code 13, 10 ps breakpoints), the mean current over the middle of each pulse was as below.

| Error | Up (uA) | Dn (uA) | Up pulse (ps) | Dn pulse (ps) |
|---|---|---|---|---|
| 0 | 19.81 | 20.76 | 484.9 | 472.4 |
| +200 | 19.38 | 21.26 | 650.1 | 442.0 |

During the one-sided part of a pulse, out moves 4 to 5 mV. The switch that is on first pulls
its source node after out, and the charge for that comes from its cells, so the first switch
runs below its DC current. The switch that turns on second finds its source node where the
dummy node held it, since the replica buffer does not follow out within the pulse, and takes
the difference from out. Both take charge from the side that is winning. At ff_cold, code
11, the dn switch carried 19.20 uA over the middle of its pulse at -200 ps (first on) against
20.29 uA by DC, and 22.41 uA at +200 ps (second on).

The sweep was repeated at tt, code 13 (25 ps breakpoints) with parts of the pump made ideal.
The gains at -200 and +200 ps are given below.

| Change | -200 (uA) | +200 (uA) |
|---|---|---|
| none | 18.19 | 17.13 |
| followers replaced by ideal sources from out | 18.26 | 16.66 |
| srcp and srcn wire estimates removed | 18.34 | 17.41 |
| cells replaced by ideal current sources | 18.94 | 17.72 |
| ideal cells and no wire on srcp and srcn | 19.50 | 18.57 |
| cascodes on ideal gate voltages, wire moved to the cells | 19.03 | 18.13 |

A faster dummy node alone does not help, since the first switch's loss remains. Only a small
srcp and srcn removes both parts, and a cascode gives nearly what ideal cells give.

## 4. Attempts

Every attempt was run with `signoff sim signoff/ludlaneclock.toml BENCH --corner C --out
build/work/NAME -j 1`, at tt, ss_hot and ff_cold.

### 4.1 Attempt 1

Cascodes of 16 um (pfet) and 8 um (nfet), vcasp from a 2/4 pfet diode. The pump bench missed
pump_mismatch at every corner (13.83, 15.68 and 12.43%), with the up current at 40.2 uA at
code 29 and 57.9 uA at code 45 against 42.6 and 65.7 uA down (tt), because the pfet cells
ran short of headroom at the higher codes. The pfd bench was not run.

### 4.2 Attempt 2

Cascodes of 32 um (pfet) and 16 um (nfet), vcasp from a 1/4 pfet diode. The pump bench met
every row (section 6). The pfd bench gave the figures below.

| Figure (limit) | tt | ss_hot | ff_cold |
|---|---|---|---|
| static_offset_ps (-20 to 20) | 9.119 | 20.52 | -2.784 |
| gain_lead_pct (-10 to 10) | 8.333 | 8.786 | 32.36 |
| gain_lag_pct (-10 to 10) | -7.428 | 2.825 | -10.76 |

The offset missed at ss_hot and the gains at ff_cold. Hand sweeps at ss_hot, code 20, gave
offsets of 19.5 to 21.2 ps with dn switches of 1.5 or 2.5 um, pfet switches of 10 um or an
nfet cascode of 8 um, and 23.3 ps with a pfet cascode of 16 um. At zero error the up switch
carried 0.47 fC a pulse less than in the old pump (ss_hot, code 20), where the large srcp had
returned charge through it. At ff_cold the hand sweep at 5 ps read the lead gain within 4% and the lag gain
7.9% low at 200 ps, so the +32.36% came from the bench's 25 ps grid at -20 ps.

### 4.3 Attempt 3

As attempt 2, with XPdnmaina at 2.7 um, and the pfd bench's fine window on each counted
cycle. At ss_hot, code 20, a hand sweep read offsets of +20.4, -17.0, -42.4 and -100.7 ps with
XPdnmaina at 3, 2, 1.5 and 1 um. With the old bench the same circuit read gains of +16.99 and
+14.11% at tt, -12.34 and +7.643% at ss_hot and +5.215 and +22.42% at ff_cold, none of them
what a 5 ps sweep gives. Every row was met, as listed in section 6.

## 5. Bench

Each counted cycle (the second of each sweep step) is stepped through breakpoints 12.5 ps
apart, from 100 ps ahead of its first input crossing to 350 ps past the last main switch
turning off. The calibration run gives the refclk delay after its source edge and the time
from the later input crossing to the last switch turning off (0.84, 1.08 and 1.48 ns at
ff_cold, tt and ss_hot). The rest of the rising windows keeps 25 ps, and the falling windows
take 50 ps. A fine step may reach 17.5 ps where a breakpoint is left out at a source corner,
and every counted pump pulse must end at least 0.2 ns inside its fine window.

The fine window must hold the PFD's own edges as well. Opened only 100 ps ahead of the first switch
turning on, it left single points up to 1.4 uA away from the final window's at tt.

The gains of the final circuit at ff_cold, code 11, are given below in uA against 20.21 uA up
and 19.81 uA dn.

| Run | -200 | -100 | -50 | -20 | +20 | +50 | +100 | +200 |
|---|---|---|---|---|---|---|---|---|
| 5 ps breakpoints, by hand | 19.13 | 19.79 | 20.17 | 20.59 | 20.84 | 21.19 | 20.51 | 18.61 |
| bench, 25 ps | 19.31 | 19.24 | 20.08 | 20.84 | 23.79 | 21.71 | 21.42 | 18.22 |
| bench, fine window | 19.26 | 19.99 | 20.26 | 20.60 | 20.42 | 21.15 | 20.54 | 18.49 |

The fine window puts every point within 0.42 uA (2.1%) of the 5 ps sweep, against 2.95 uA
(14%) for the 25 ps grid. The sweeps of the final bench took 15,601 to 16,737 time points
against 15,707 to 16,170 before.

## 6. Figures

The figures after come from `signoff sim signoff/ludlaneclock.toml BENCH --corner C --out
build/work/final_BENCH_C -j 1` on the committed circuit and bench, which repeated the
attempt 3 runs figure for figure. The pump figures before come from the bench's DC deck run by hand on the pump at 6597da7.
CPU figures are user time of the whole run, with three runs at once.

| Figure (limit) | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| pfd static_offset_ps (-20 to 20) | 10.33 | 4.128 | 11.77 | 12.7 | 1.851 | -5.235 |
| pfd offset_loop_ps | 5.04 | 2.623 | 3.479 | 12.42 | 1.851 | -5.235 |
| pfd offset_code30_ps | 10.33 | 4.128 | 11.77 | 12.7 | 1.845 | -5.134 |
| pfd gain_lead_pct (-10 to 10) | 7.312 | -3.525 | -9.911 | -2.775 | -20.19 | -3.99 |
| pfd gain_lag_pct (-10 to 10) | -13.02 | -6.057 | -10.83 | 3.446 | -16.64 | -8.537 |
| pfd gain_lead_loop_pct | -7.086 | -3.525 | -9.887 | -2.775 | -20.19 | 3.951 |
| pfd gain_lag_loop_pct | -12.21 | -6.057 | -10.83 | 3.436 | -16.64 | -8.537 |
| pfd gain_lead_code30_pct | 7.312 | -3.312 | -9.911 | -2.585 | -10.58 | -3.99 |
| pfd gain_lag_code30_pct | -13.02 | -5.53 | -7.709 | 3.446 | -15.7 | -7.595 |
| pfd iup_loop_ua, idn_loop_ua | 19.51, 19.58 | 19.41, 19.23 | 24.54, 24.85 | 24.44, 24.53 | 20.33, 20.29 | 20.21, 19.81 |
| pfd min_pulse_ps (300) | 447.7 | 448.4 | 609.8 | 609.9 | 356.3 | 356.2 |
| pfd pair_skew_ps (50) | 23.31 | 24.26 | 39.24 | 40.46 | 19.16 | 19.32 |
| pfd gain_error_pct (-5 to 5) | -0.9237 | -0.8443 | -1.002 | -1.029 | -0.8371 | -0.9439 |
| pump mismatch_pct (10) | 1.858 | 1.849 | 1.854 | 1.443 | 3.045 | 3.153 |
| pump iup_ua_code29 | 43.501 | 43.227 | 35.579 | 35.395 | 53.534 | 53.146 |
| pump leak_na (10) | 0.0011 | 0.0011 | 0.0202 | 0.0202 | 0.0013 | 0.0013 |
| pump preset_settle_us (1) | | 0.5752 | | 0.7305 | | 0.4589 |
| pfd CPU (minutes) | 2.12 | 2.11 | 2.20 | 2.13 | 2.18 | 2.05 |
| pump CPU (minutes) | | 0.37 | | 0.29 | | 0.54 |

The late, early, locked and disabled rows read 5, 5, 0 and 0 at every corner before and
after. The preset run gives the same vctrl wave with the pump before the change (hand run of
the bench's preset deck at tt), so its rise against the figures of `pump-dummy-nodes.md`
comes from the filter and not from this change.

The ff_cold lag gain (-8.5% at 200 ps, -7.9% at 5 ps) has the least margin. Part of it comes
from the PFD. With the pump before the change (tt, code 13, 10 ps breakpoints) the difference
of the up and dn pulse widths at half supply grew by 195.6 ps over 200 ps of error.

The loop and model benches were not run on this pump. The cascode bias adds 6 uA to the
pump's supply current.
