# Step of the settling run

## 1. Design

The settling run steps finely only around the clock edges that the PFD compares. A dummy
PWL source (vcorners) puts a corner every 45 ps across a window around each reference
edge, and ngspice places a time point on every corner and cuts the step after it, so the
step there stays at or below about 24 ps. Between the windows the step limit is 0.5 ns.
The windows are listed below, in time from the nominal refclk edge of each cycle.

| Window | Start | End | Corner spacing | Longest step allowed |
|---|---|---|---|---|
| Rising edges, cycles 0 to 11 | -0.55 ns | +2.9 ns | 45 ps | 25 ps |
| Rising edges, cycles 12 on | -0.55 ns | +0.9 ns | 45 ps | 25 ps |
| Falling edges, cycles 0 to 11 | +9.45 ns | +12.9 ns | 0.2 ns | 125 ps |
| Falling edges, cycles 12 on | +9.45 ns | +10.9 ns | 0.2 ns | 125 ps |

The first twelve windows reach over the 2 ns starting error, and the later ones hold a
divider edge from 0.4 ns early to a few tens of ps late together with the PFD reset that
ends the pump pulse 0.45 to 0.65 ns after the later edge. After the run the bench reads the
longest step within 150 ps of every refclk and divclk crossing and fails when it exceeds
25 ps at a rising edge or 125 ps at a falling edge, so a divider edge that leaves its
window cannot pass unnoticed. The rising figure is printed as edge_step_ps.

## 2. Failures

The first settling runs used a 200 ps step limit for 300 reference cycles. At ss_hot the
phase error settled to about 115 ps by cycle 110 and then wandered between 130 and 230 ps,
with the net charge per cycle jumping by up to 6 fC from one cycle to the next. A 100 ps
limit over 150 cycles removed the wander (0.9 ps peak to peak at ss_hot).

At 100 ps the phase reading and the charge a cycle still depended on the step. With the
PFD and pump on transistors and the behavioural divclk, the net charges a cycle differed by
up to 0.8 fC between identical cycles at 20 ps and at 100 ps, and the error at which the
charge changes sign moved from +36 ps (20 ps step) to -56 to -88 ps (100 ps step, tt,
code 9). The loop bench at tt settled at -63.0 ps, near that crossing.

## 3. Cause

Numerical. The PFD's flip-flops, its reset pulse and the pump's switches are small nodes
whose charge lies below the solver's charge tolerance, so the step control does not
shorten the step across them, and the behavioural divclk is an ideal source with no charge
at all. Its edge of about 100 ps was crossed in one or two steps, and the time at which the
PFD saw it, and with it the width of the pump pulse, moved with the grid. Capacitors placed
on copies of the clocks do not help, because the truncation error of a step that straddles
an edge scales with the step itself and the default tolerance accepts it.

A step limit of 0.5 ns everywhere outside the rising windows let a falling edge of refclk
and divclk, crossed together in one step, set the dn flip-flop at cycle 17 of a tt run. The
pump then pulled vctrl down by 0.1 V and the loop slipped a cycle. The falling edges
therefore have windows of their own.

## 4. Fix and figures

The table below gives the loop bench's settling figures at tt before and after the
windows, each from `signoff sim signoff/ludlaneclock.toml loop --corner tt`. The fit chose
band 6 and pump code 9 in both runs, at a lock voltage of 0.9097 and 0.9094 V. The run
before was made on a machine loaded by other runs, which adds to its CPU figure.

| Figure | 100 ps step | Windows |
|---|---|---|
| start_error_ps | 1924 | 1918 |
| lock_ps | 0.03018 | 0.4357 |
| drift_ps | 0.04037 | 0.3219 |
| settled_error_ps | -63.03 | -16.87 |
| edge_step_ps | | 23.5 |
| settling_cpu_minutes | 6.83 | 3.55 |

To show that the figures no longer follow the step, the settling deck of the first run's
fit (band 6, code 9, 0.9097 V) was run twice more at tt, once as the bench writes it and
once with every corner spacing, judged step and the 0.5 ns limit halved. Both runs were
compared with the model's step response from the same fit. Their figures are given below.

| Figure | Windows | Halved |
|---|---|---|
| settled_error_ps | -16.76 | -18.37 |
| lock_ps | 0.821 | 2.181 |
| drift_ps | 0.421 | 0.059 |
| model_error_pct | 14.74 | 14.12 |
| edge_step_ps | 23.5 | 11.99 |
| time points | 42,315 | 75,170 |
| CPU minutes | | 7.21 |

The two traces agree within 18 ps over every cycle. The settled error moves by 1.6 ps when
the step is halved, against 100 ps between the 20 and 100 ps limits before, and the model
comparison by 0.6 points. lock_ps and drift_ps are read from a tail that still creeps by
about 0.07 ps a cycle, on which the halved run lays a ripple of about 1 ps from cycle to
cycle, so they move by 1.4 and 0.4 ps. Both stay far inside their limits of 20 and 5 ps.

## 5. Hunting at ss_hot

With the windows the settling run at ss_hot (band 7, pump code 14, 0.8624 V) pulls in as
before but does not come to rest. From about cycle 60 it wanders between -2 and -33 ps,
alternating from cycle to cycle by 2 to 5 ps while vctrl moves by about 0.3 mV, and breaks
into bursts of about 25 ps every 10 to 30 cycles. The table below compares the bench's run
with the same deck at a 100 ps step and with the windows' steps halved, all on the fit of
the bench's run at ss_hot.

| Figure | 100 ps step | Windows (bench) | Halved |
|---|---|---|---|
| lock_ps | 0.1731 | 21.25 | 0.1983 |
| drift_ps | 0.0827 | 4.33 | 0.0836 |
| settled_error_ps | -57.72 | -15.34 | -11.80 |
| model_error_pct | 22.11 | 22.48 | 21.60 |
| CPU minutes | 3.81 | 4.93 | 6.58 |

The halved run hunts in the same way from cycle 65 to cycle 120 (+0.7 to -21 ps) and then
settles at -11.8 ps, while the bench's run has a burst in its last 10 cycles. The hunting
therefore belongs to the loop near zero error and not to one step, and lock_ps depends on
whether a burst falls in the last 10 cycles. The 100 ps step held the loop at -58 ps, away
from the region where it hunts.

The cause is partly found. The loop hunts where the pump's charge gain changes with the
sign of the error, which the shared dummy node of the pump gives (13 against 29 uA at tt,
code 9), and the whole transistor loop at a 25 ps step hunts in the same manner. Row
lock_corners therefore fails at ss_hot (21.25 ps against 20 ps). The next step is the pump
with a dummy node for each pair, as given in the architecture's second revision of the
pump, and a rerun of the loop bench at ss_hot with the settling run as it is now.
