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

The budget is not met, and ff_cold has no complete divider run. Device bypass cuts the load
time by about 20% but gives false miscounts, so it is not used. Three ways to shorten the
run remain untried: a looser reltol at ff_cold only, and a swallow counter with fewer devices
(it holds 250 of the divider's 282). The slow convergence at ff_cold matches the one found in
the ring testbench, where it was traced to the lane sampler load at -40 C.

A shorter run at ff_cold, low setting (312 MHz), with the pair held at P = 4 and S = 3 for
220 ns, gave three divclk periods of 11 input cycles each after the counters had left their
start state.
