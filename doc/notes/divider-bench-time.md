# Divider testbench run time

## 1. Design

The divider testbench runs the vco, the prescaler and the swallow counters on transistors, at
band 0 with vctrl 0.40 V and at band 7 with vctrl 1.30 V. One transient a setting steps
through the 18 (P, S) pairs. A state machine in the testbench (XSPICE d_state) advances on
every divclk edge, so every simulated period is either one of three warm-up periods or one
of the three counted periods of a pair. A setting holds about 750 input cycles, and the deck
holds about 620 devices.

## 2. Problem

The plan allows 4 minutes a corner for this testbench. The runs made are listed below.

| Corner | Solver options | Run time | Result |
|---|---|---|---|
| tt | trap, KLU, default reltol, step limit 100 ps and 25 ps | 716 s | count_errors = 0 |
| ss_hot | trap, KLU, bypass, reltol 3e-3, step limit 200 ps and 28 ps | 416 s | 5 false miscounts (see the bypass note) |
| ff_cold | trap, KLU, reltol 3e-3, step limit 200 ps and 28 ps | stopped after 16 min in the low setting | none |

Every time point takes 6 to 7 Newton iterations of about 1.3 ms. At ff_cold in the low
setting, 40 ns of transient took 1,315 accepted and 444 rejected time points, about four
times the tt rate, so that setting alone projects to about 50 minutes.

## 3. Status

The budget is not met. Device bypass and a looser reltol both gave false miscounts (see
`divider-bypass-miscount.md` and `divider-ss-hot-miscount.md`), so the bench runs with the
default tolerances, an 80 ps step limit at the low setting and 28 ps at the high one. The
lane sampler load was changed to plain gate capacitance, which removed the slow convergence
at -40 C, and ff_cold now completes. Each corner takes about 35 minutes of CPU. A swallow
counter with fewer devices (it holds 250 of the divider's 282) is the remaining way to
shorten it.
