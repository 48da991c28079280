# Divider testbench run time

## 1. Design

The divider testbench runs the vco, the prescaler and the swallow counters on transistors,
at band 0 with vctrl 0.40 V and at band 7 with vctrl 1.30 V, with the vco's ibias taken
from the bias block (the pump-side output loaded by a pfet diode of w=4 l=1) and the eight
lane sampler loads on the phases. Each setting is one transient that steps through the 18
(P, S) pairs, and the two settings run as two ngspice processes at once. A state machine in
the testbench (XSPICE d_state) advances on every divclk edge. The first period runs on the
lead pair (4, 1) and is not counted. Every later period runs on the next of the 18 pairs,
so each pair is counted once at each setting, and every counted period is the first one
after a change of P and S.

The program counter starts at its terminal count with divclk low (an `.ic` on its
flip-flop outputs), so the first prescaler edge loads the lead pair. A setting holds
about 240 input cycles. The step limit is 50 steps a cycle of the input frequency, which a
30 ns run of the oscillator and bias alone measures at the corner before each setting.

## 2. Run time

The first bench counted three periods of each pair after three warm-up periods, about 750
input cycles a setting, from an ideal 10 uA ibias. It took about 35 CPU minutes a corner.
The changes that brought it down are listed below, with the CPU time of the ngspice runs
at tt (resource usage of the child processes).

| Change | Input cycles a setting | CPU minutes at tt |
|---|---|---|
| three periods a pair, three warm-up periods | about 750 | about 35 |
| one period a pair, one warm-up period, bias block | 277 | 12.6 |
| counter started at its terminal count, lead pair (4, 1) | 240 | 10.3 |
| xtrtol 3 (see the note on the divider bench's XSPICE trtol) | 240 | 8.2 |

The CPU time of a run varied by up to 40% with the load of the machine. Two runs at ss_hot
with identical counts of steps and iterations took 50 s and 69 s, so the
counts of iterations in the note on the divider bench's XSPICE trtol are the better
measure of a change.

## 3. Results

The bench prints count_errors, fin_low_mhz, fin_high_mhz and divider_cpu_minutes. The runs
through `signoff sim` gave the figures below.

| Corner | count_errors | fin_low_mhz | fin_high_mhz | divider_cpu_minutes |
|---|---|---|---|---|
| tt | 0 | 271.1 | 1154.1 | 8.2 |
| ss_hot | 0 | 250.7 | 1016.4 | 5.5 |
| ff_cold | 0 | 314.3 | 1356.8 | 9.0 |

The runs took 6.2, 3.8 and 6.3 minutes of wall time with the two settings in parallel. The
band 0 setting takes 70% to 76% of the CPU time. At tt it needs about 93 accepted steps an
input cycle against 50 at band 7, and about 30% of its steps are rejected.

The counting was also run once on a deck with a wrong pair. Band 7 at tt, with the state
table's fifth state driving (5, 1) where the schedule expects (5, 0), counted 11 input
cycles in that period and gave count_errors = 1.

## 4. Options not used

Device bypass and a looser reltol both gave false miscounts (see the notes on divider
miscounts from device bypass and from loose bench tolerances). The options below were run
on 150 ns of the band 0 deck and left out. Their counts are listed against the default
run's 7,268 accepted points and 43,659 iterations.

| Option | Accepted points | Iterations |
|---|---|---|
| gear integration | 10,741 | 59,029 |
| step limit 40 ps in place of 74 ps | 7,360 | 42,293 |
| abstol 1e-10, vntol 1e-5 | 7,274 | 42,434 |

itl4 20 and an explicit trtol, which the XSPICE devices override, left both counts
exactly unchanged at ss_hot.
