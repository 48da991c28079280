# Charge gain sweep of the pfd bench

## 1. Design

The pfd testbench drives the pump from the PFD into the loop filter, started at 0.9 V, and
sweeps the phase error through -200, -100, -50, -20, 0, +20, +50, +100 and +200 ps. Each
error is held for two reference cycles and the net pump charge of the second is counted.
The sweep runs at two codes: the pump code that the loop uses at the corner and code 30.
The loop's codes are those the logic chose in the model at N = 16 with GAIN = 44 (model
bench runs of 3968463 at each corner), kept in the table LOOP_CODES of `benches/pfd.py`. The
model bench's row loop_code_match fails where its code at N = 16 differs from the table's.
A corner that is not in the table makes the bench fail before any simulation. The figures
of the later sections that name codes 9, 14 and 7 were taken with the earlier filter.

| Corner | Loop code |
|---|---|
| tt | 13 |
| ss_hot | 20 |
| ff_cold | 11 |

The pump current that the gain is judged against is measured in the same bench. A DC deck
of the pump and bias holds out with a source swept from 0.85 to 0.95 V, sets each code, and
drives the switches to up and then to dn. The currents are read at 0.9 V.

At each error e on one side of zero, the charge gain is the charge at e less the charge at
the point nearest zero error, over the error between the two points. It is compared with
the dn current on the lead side (divider early, e < 0) and with the up current on the lag
side (e > 0), over 20 to 200 ps of error. The bench prints the following figures.

| Figure | Row | Meaning |
|---|---|---|
| static_offset_ps | pfd_offset (-20 to 20 ps) | zero-charge error, the larger of the two codes |
| gain_lead_pct | pump_gain_lead (-10 to 10%) | worst gain deviation on the lead side, over both codes |
| gain_lag_pct | pump_gain_lag (-10 to 10%) | worst gain deviation on the lag side, over both codes |
| offset_loop_ps, offset_code30_ps | | zero-charge error at each code |
| gain_lead_loop_pct, gain_lag_loop_pct, and the same for code30 | | gain deviation at each code |
| iup_loop_ua, idn_loop_ua, and the same for code30 | | pump currents at 0.9 V |
| loop_code | | the loop's code at the corner |

Every worst value is the one of largest magnitude, with its sign.

Each sweep cycle is stepped through breakpoints 25 ps apart in a window on its rising source
edges, as before, and 50 ps apart in a second window on its falling source edges. The counted
cycle of each step takes breakpoints 12.5 ps apart from 100 ps ahead of its first input
crossing to 350 ps past the last pump switch turning off (`pump-charge-gain.md`, section 5). The falling window runs
from the earlier falling source edge to 0.8 ns after the later one. At tt, refclk crosses half
supply 0.96 ns after its source starts to fall and divin 0.71 to 0.81 ns after its own. The
run fails when a falling crossing of refclk or divin lies outside a window or within 0.2 ns
of its end. A breakpoint within 5 ps of a corner of the reference or divider source is left
out, since the corner is a breakpoint itself, and the divider's corners are written with
twelve digits.

## 2. Failures

### 2.1 Time step too small at ss_hot

The first sweep at ss_hot with falling windows stopped at 151.749 ns on "Timestep too small"
at the pump's meter. It did so with the pump before and after the change of
`pump-zero-charge-error.md`. The divider's falling corner was written with six digits as
151.749 ns, 1 ps from the window's breakpoint at 151.750 ns. The same deck ran through with
the corners written with twelve digits.

### 2.2 One time written several times

With twelve digits, the first breakpoint of a window fell on the divider's corner itself. The
early case at ss_hot then wrote the time 119.798613 ns in several rows of its data file, and
the bench stopped on "time must rise strictly". Breakpoints within 5 ps of a source corner are
now left out.

### 2.3 A charge that followed the breakpoints

Before the fix of section 2.1, the -20 ps point at ff_cold, code 7, read -0.164 fC against
-0.334 fC with breakpoints 10 ps apart, a gain deviation of -61.9% against -2.3%. With the
corners written with twelve digits it read -0.334 fC with 25 ps breakpoints too.

## 3. Dependence on the step

The sweep of the pump after the change was repeated by hand with breakpoints 10 ps apart,
falling windows 1.5 ns long and no breakpoint left out. The table below lists the net charge
a cycle in fC at each error in ps, against the bench's own run and a 25 ps run without the
corner gap.

| Run | -200 | -100 | -50 | -20 | 0 | +20 | +50 | +100 | +200 |
|---|---|---|---|---|---|---|---|---|---|
| tt, 9, 25 ps (bench) | -2.5502 | -1.4415 | -0.7200 | -0.2728 | -0.0235 | 0.2416 | 0.6428 | 1.3061 | 2.3609 |
| tt, 9, 25 ps, no gap | -2.5368 | -1.4254 | -0.6968 | -0.2740 | 0.0071 | 0.2488 | 0.6782 | 1.3196 | 2.2762 |
| tt, 9, 10 ps | -2.4650 | -1.3237 | -0.6816 | -0.2939 | -0.0313 | 0.2338 | 0.6331 | 1.2727 | 2.3520 |
| ff_cold, 7, 25 ps (bench) | -2.3231 | -1.2318 | -0.6612 | -0.2728 | -0.0763 | 0.2287 | 0.6271 | 1.2241 | 2.1212 |
| ff_cold, 7, 25 ps, no gap | -2.2992 | -1.2142 | -0.6338 | -0.3338 | -0.0716 | 0.2205 | 0.6140 | 1.1713 | 2.1191 |
| ff_cold, 7, 10 ps | -2.3147 | -1.2429 | -0.6366 | -0.2880 | -0.0625 | 0.2009 | 0.5745 | 1.1476 | 2.1451 |

With 25 ps breakpoints the charge of a point is off by up to 0.12 fC at tt and 0.08 fC at
ff_cold, with or without the gap, and integrating each cycle over a window shifted by -5 or
+2 ns moved no charge by more than 0.01 fC. The zero-charge error agrees within 3 ps (+1.2,
-1.1 and +1.7 ps at tt). At code 9 a 10% gain deviation at 20 ps is 0.027 fC, so the gain
figures at 20 and 50 ps are not resolved at 25 ps, and the sweep does depend on its step
there. A 10 ps sweep takes about 2.5 times the steps.

## 4. Run time

The whole pfd bench took 62,889 time steps at tt against 43,220 before, 1.46 times as many.
Its CPU time was 6.78, 6.03 and 7.35 minutes at tt, ss_hot and ff_cold, on a machine loaded to
about 8 on 8 cores, where it took 6.5 ms a step against 3.2 ms in the run before the change
(2.31 minutes). Each sweep of 20 cycles takes about 16,100 steps, against 18,370 with falling
windows 1.5 ns long.
