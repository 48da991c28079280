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
about 240 input cycles. A 30 ns run of the oscillator and bias alone measures the input
frequency at the corner before each setting. The step limit is 50 steps a cycle of that
frequency at band 0 and 40 steps a cycle at band 7.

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
| ring with the wider tuning range, band 0 at 202 MHz | 240 | 8.8 |
| band 7 at 40 steps a cycle | 240 | 9.5 |

The CPU time of a run varies by up to 45% with the load of the machine. The same band 0
run at tt, with identical counts of steps and iterations, took 391 s, 293 s and 424 s on
three occasions, so the counts of iterations below are the better measure of a change.
The last row took 13% fewer iterations at band 7 and the same at band 0, and read higher
only because of the load.

## 3. Where the time goes

The band 0 setting takes about three quarters of the bench. The table below gives the
solver counts of each setting before and after the band 7 step change.

| Corner, setting | Accepted points | Rejected points | Iterations |
|---|---|---|---|
| tt, band 0 | 24,493 | 11,018 | 166,525 |
| tt, band 7 at 50 steps a cycle | 12,044 | 0 | 56,671 |
| tt, band 7 at 40 steps a cycle | 9,700 | 67 | 49,158 |
| ff_cold, band 0 | 31,369 | 13,620 | 385,031 |
| ff_cold, band 7 at 50 steps a cycle | 12,054 | 6 | 63,889 |
| ff_cold, band 7 at 40 steps a cycle | 9,940 | 704 | 61,369 |

At band 0 the ring runs at 202 MHz (tt) and its eight phase edges each take a cluster of
8 to 10 steps of 20 to 25 ps, so a cycle takes about 100 accepted steps and about 45
rejected ones. Only 12% of the steps reach the step limit, so the limit is not what sets
the count. At band 7 the step limit sets almost every step. The probe runs take 5 to 10 s
each.

At ff_cold every time point takes about 8.6 iterations against 4.7 at tt. A 40 ns run of
the band 0 oscillator deck of the model fit at ff_cold showed the same 10 iterations a
point without the sampler loads and with ideal bias currents, and 5.1 with gear
integration, so the likely cause is trapezoidal ringing on the band capacitors' switch
nodes, whose time constant is near 10 ps. This was not traced node by node.

## 4. Results

The bench prints count_errors, fin_low_mhz, fin_high_mhz and divider_cpu_minutes. The runs
through `signoff sim` gave the figures below.

| Corner, bench | count_errors | fin_low_mhz | fin_high_mhz | divider_cpu_minutes |
|---|---|---|---|---|
| tt, band 7 at 50 steps a cycle | 0 | 201.6 | 1452.6 | 8.8 |
| ff_cold, band 7 at 50 steps a cycle | 0 | 229.1 | 1738.6 | 14.1 |
| tt, band 7 at 40 steps a cycle | 0 | 201.6 | 1450.1 | 9.5 |
| ff_cold, band 7 at 40 steps a cycle | 0 | 229.1 | 1736.8 | 16.0 |

The band 7 step change was checked against 50 steps a cycle over 100 ns of the band 7
deck, and over the whole bench at tt and ff_cold. divclk's delay after its clocking input
edge moved by at most 2.4 ps at tt and 1.7 ps at ff_cold, against the 72 ps hold margin at ff_cold, band 7, in the note on divider
modulus-control timing. The input frequency moves by about 0.2%, so fin_high_mhz reads
slightly lower than before. Over 100 ns, 35 steps a cycle took 16% fewer iterations than
50 at tt but 12% more at ff_cold, where a fifth of its points were rejected, and 40 steps a
cycle took 14% and 6% fewer.

The counting was also run once on a deck with a wrong pair. Band 7 at tt, with the state
table's fifth state driving (5, 1) where the schedule expects (5, 0), counted 11 input
cycles in that period and gave count_errors = 1.

## 5. Options not used

Device bypass and a looser reltol both gave false miscounts (see the notes on divider
miscounts from device bypass and from loose bench tolerances). The options below were run
on the first 200 ns of the band 0 deck at tt, with divclk's delay after its clocking edge
compared period by period against trtol 1.

| Option | Iterations | Largest delay change from trtol 1 |
|---|---|---|
| xtrtol 1 | 47,792 | reference |
| xtrtol 3, in use | 28,731 | 12.4 ps |
| xtrtol 5 | 22,058 | 32.7 ps |
| xtrtol 7 | 18,608 | 40.4 ps |
| gear integration, xtrtol 3 | 44,829 | 5.7 ps |

At tt, xtrtol 5 and 7 already move divclk by more than a quarter of the 125 ps margin at
ss_hot, band 0, so neither is used. The step limit at band 0 was also run over 100 ns at ff_cold. The probe's
87 ps took 39,134 iterations, 50 ps took 36,873 and 150 ps took 51,751, and gear took
30,303 there. The table below lists the runs of the model fit's band 0 oscillator deck at
ff_cold (40 ns) whose iteration counts stayed within 3% of the default.

| Option | Iterations |
|---|---|
| default | 14,489 |
| abstol 1e-10 | 14,392 |
| vntol 1e-5 | 14,609 |
| gmin 1e-10 | 14,617 |
| itl4 5 or 20 | 14,489 |
| rshunt 1e12 | 14,489 |
| default solver in place of KLU | 14,489 |

The bench stays above 5 CPU minutes a corner because of the band 0 setting. None of the
options above that keeps divclk's delay within a quarter of its margin cut its count of
iterations by more than 6%.

## Later change

The counting run no longer holds the whole vco. It clocks the prescaler from a copy of the
vco's divider buffer driven by the ring node's measured edge, as described in
`doc/notes/divider-cpu-time.md`, and takes about 3 CPU minutes a corner.
