# Divider bench CPU time

## 1. Design

The divider bench clocks the prescaler and the swallow counter from a copy of the vco's
divider buffer instead of from the whole vco. Each setting (band 0 at vctrl 0.40 V, band 7
at 1.30 V) starts with a probe of the extracted vco with its bias, the eight lane sampler
loads and the prescaler on clkdiv, with mc held low. The probe runs 26 ns at band 0 and
10 ns at band 7, and measures the levels, the 10-90% rise and fall times, the frequency and
the duty of ring node n0 and of clkdiv over the cycles after 4 ns.

The counting run drives a node n0 from a B source that repeats the probe's n0 wave, with
raised-cosine edges of the measured 10-90% times, through 400 ohm. The resistance stands for
a ring stage's drive at band 7 (n0's 200 ps rise over 2.2 times the 200 fF or so on n0).
The node feeds copies of the two vco buffers on n0, Xd0 into clkdiv and the prescaler and Xp0
into ph0 and one lane sampler load. Both copies are built from vco_buffer in analog/vco.sp
when the bench runs, device for device. The wiring capacitors of clkdiv, ph0 and the two
buffers' inner nodes are read from the corner's extracted vco netlist. A capacitor to n0, to
another of these nets or to vdd is kept where it is, and one to any other net is placed to
vss. The bench therefore needs the extracted vco, and it stops on a schematic vco, whose
netlist has no such inner nets. The prescaler, swallow counter, pair sequence, schedule and
count are those of the whole-vco bench (see the note on the divider testbench run time), and
the step limits were first those of that bench too (section 6 gives the present ones).

The bench stops with an error when the counting run's n0 misses the probe's by more than 2%
of the swing in either level, 10% in rise or fall time, 0.1% in frequency or 0.02 in duty.
fin_low_mhz and fin_high_mhz are clkdiv's frequency over the second half of the counting
run, which is the probe's frequency.

## 2. Stand-in against the whole vco

The probe and counting decks were run at each corner over the probe's length with a 5 ps
step limit and a fixed pair (4, 1), the stand-in driven from the n0 edge of the 5 ps probe.
clkdiv's edges in the two decks are given below.

| Corner, setting | Rise, whole vco (ps) | Rise, stand-in (ps) | Fall, whole vco (ps) | Fall, stand-in (ps) | Swing, whole vco (V) | Swing, stand-in (V) |
|---|---|---|---|---|---|---|
| tt, band 0 | 77.1 | 80.8 (+4.8%) | 67.7 | 66.5 (-1.8%) | 1.880 | 1.878 |
| tt, band 7 | 63.4 | 66.0 (+4.1%) | 45.2 | 43.6 (-3.5%) | 1.999 | 1.998 |
| ss_hot, band 0 | 93.0 | 93.6 (+0.6%) | 78.9 | 77.0 (-2.4%) | 1.790 | 1.789 |
| ss_hot, band 7 | 79.6 | 80.6 (+1.3%) | 59.7 | 58.0 (-2.8%) | 1.903 | 1.901 |
| ff_cold, band 0 | 67.8 | 73.0 (+7.7%) | 58.8 | 57.9 (-1.5%) | 1.964 | 1.960 |
| ff_cold, band 7 | 50.7 | 53.1 (+4.7%) | 36.3 | 35.1 (-3.3%) | 2.069 | 2.066 |

The swing holds within 0.2% and the fall time within 3.5%. The rise is up to 7.7% slower,
at ff_cold, band 0, where the measured n0 edge is steeper in its middle and slower in its
tails than a raised cosine of the same 10-90% time. A cosine fitted to n0's 30-70% time
there gave 71.3 ps and was not kept, because it moved n0's own 10-90% time by 6%. A slower
clock edge is the harder case for the precharged TSPC nodes, so the stand-in does not ease
the count. At band 7 the 400 ohm into the two buffer inputs makes n0's 10-90% rise 5 to
10 ps slower than the probe's (206.3 against 198.9 ps at tt), and at band 0 the two agree
within 0.2%.

The copy of Xp0 and its lane load is needed. With Xd0 alone, clkdiv at tt, band 7 rose in
57.3 ps and fell in 40.1 ps, about 10% faster than the whole vco, because Xp0's inner node
couples 1.1 fF into clkdiv in antiphase. Couplings to nets outside the copies (the n4 side,
the ring and the bias) are placed to vss, which keeps their size but not their phase.

## 3. Timing accuracy

divclk's delay after the clkdiv edge that clocks it was compared, period by period, with a
reference counting run at trtol 1 and a step limit of 10 ps at band 0 and 5 ps at band 7.
The runs covered the lead pair and the pairs (4, 0), (4, 1), (4, 2), (4, 3) and (5, 0) at tt.
The options run are listed below with the iterations of that span and the largest delay
change from the reference.

| Setting, option | Iterations | Largest delay change (ps) |
|---|---|---|
| band 0, in use (B source, 50 steps a cycle, xtrtol 3) | 18,685 | 25.1 |
| band 0, PULSE source with linear edges | 21,507 | 12.5 |
| band 0, 100 steps a cycle | 24,488 | 16.5 |
| band 0, 25 steps a cycle | 17,132 | 30.4 |
| band 0, 12 steps a cycle | 18,803 | 154.0 |
| band 0, 4 steps a cycle | 24,582 | 35.8 |
| band 0, xtrtol 5 | 15,522 | 41.4 |
| band 0, xtrtol 7 | 13,838 | 58.2 |
| band 0, gear integration | 25,367 | 7.6 |
| band 7, in use (B source, 40 steps a cycle, xtrtol 3) | 11,560 | 3.9 |
| band 7, PULSE source with linear edges | 13,677 | 4.5 |
| band 7, 20 steps a cycle | 11,529 | 12.0 |
| band 7, 10 steps a cycle | 11,862 | 14.5 |
| band 7, xtrtol 5 or 7 | 10,793 | 5.4 |
| band 7, gear integration | 14,941 | 8.4 |

The delay changes of the settings in use stay within about a fifth of the hold margins of the
prescaler's second flip-flop (125 ps at ss_hot, band 0, and 72 ps at ff_cold, band 7, in
the note on divider modulus-control timing). The PULSE source's changes include the
difference between its linear edges and the reference's raised cosines. It took 15 to 20%
more iterations, spent in the short steps that follow each of its four corners a cycle.
At band 0, 25 steps a cycle saved 8% and moved divclk by a quarter of the margin, and
xtrtol 5 saved 17% and moved it by a third. At band 7, xtrtol 5 saved 7% for 5.4 ps,
about 3% of the bench, and is not used, so that both settings keep one tolerance.

## 4. Results

The bench was run through `signoff sim signoff/ludlaneclock.toml divider --corner CORNER`
at each CI corner, one corner at a time on a machine shared with other runs. The whole-vco
bench of commit 0d000be was run once at tt on the same machine and load, on the same
corner files, for comparison. The figures are given below.

| Corner | Bench | count_errors | fin_low_mhz | fin_high_mhz | divider_cpu_minutes |
|---|---|---|---|---|---|
| tt | whole vco | 0 | 238.0 | 1175.2 | 18.4 |
| tt | stand-in, first run | 0 | 238.2 | 1176.0 | 3.9 |
| tt | stand-in, second run | 0 | 238.2 | 1176.0 | 3.0 |
| ss_hot | stand-in | 0 | 224.6 | 995.3 | 3.2 |
| ff_cold | stand-in | 0 | 279.4 | 1422.9 | 3.2 |

CI's run of commit 4613af7 gave count_errors = 0 for the whole-vco bench at every corner,
in 18.5, 16.3 and 21.0 CPU minutes at tt, ss_hot and ff_cold.

The two stand-in runs at tt took the same steps and iterations, so their CPU times differ
only by the load of the machine. The solver counts of the counting runs are given below.

| Corner, setting | Accepted points | Rejected points | Iterations |
|---|---|---|---|
| tt, band 0, whole vco | 24,846 | 12,052 | 158,593 |
| tt, band 7, whole vco | 10,156 | 1,836 | 54,831 |
| tt, band 0 | 15,211 | 2,949 | 76,943 |
| tt, band 7 | 9,914 | 815 | 46,964 |
| ss_hot, band 0 | 14,733 | 2,849 | 72,436 |
| ss_hot, band 7 | 9,670 | 1 | 41,952 |
| ff_cold, band 0 | 15,466 | 3,005 | 84,240 |
| ff_cold, band 7 | 10,169 | 1,204 | 51,552 |

The probes took 10.4 s (band 0) and 15.2 s (band 7) of CPU at tt. The bench takes 3.0 to
3.9 CPU minutes a corner rather than less, because the prescaler and swallow counter, about
250 devices, now set the cost of each iteration (1.3 to 2.6 ms on this machine, by its load). The band 7
step limit holds that setting near 40 points a cycle, and band 0 takes about 63 accepted
and 12 rejected points a cycle, so a corner needs about 120,000 iterations. None of the
options in section 3 saves more than 8% of them within a quarter of the margin.

## 5. What the stand-in leaves out

The stand-in repeats one measured cycle of n0, so it leaves out the ring's start-up and its
drift. The whole vco's frequency drifted by 0.2% over the first 30 ns at band 7, and the
probe reads it after 4 ns. The probe step sets the ring's own frequency. At band 7 a 20 ps
step read 0.36% below a 5 ps step and the 10 ps step in use read 0.07% below, and at band 0
the 40 ps step in use read 0.05% below. At every corner the n0 edges of the probes in use
agree with those of the 5 ps probes within 0.2%, and their frequencies within 0.1%.

## 6. Breakpoints at the clkdiv edges and device bypass

CI gave the bench 3.5, 3.1 and 3.8 CPU minutes at tt, ss_hot and ff_cold, against 3 a
corner in the architecture's budget. The CPU of each deck of the bench at tt is given below
(run build/work/divider2/base_tt, the probes run again alone from its decks).

| Deck | CPU (s) | Iterations |
|---|---|---|
| band 0 probe | 11.3 | 2,988 |
| band 7 probe | 13.9 | 4,020 |
| band 0 counting run | 124.1 | 76,943 |
| band 7 counting run | 79.5 | 46,964 |

Device evaluation took 76% of each counting run and the KLU factor and solve 14%. At
band 0, 58% of the accepted points were held at the step limit, about 50 of the 64 points
in each cycle, and the rest gathered in the 1 ns after the rising clkdiv edge and the 0.5 ns
around the falling one. The limit is needed because a step that has grown through the
slow part of the n0 edge otherwise runs into the onset of the next clkdiv edge.

Three changes were made to the counting runs. The probes are unchanged.

1. At band 0 the deck holds a PWL source at 0 V whose corners fall where the n0 source
   passes half its swing on each edge. ngspice takes them as breakpoints, so the step
   restarts small just ahead of each clkdiv edge, and the limit is 25 steps a cycle in
   place of 50.
2. Both counting runs use device bypass at the default reltol. ngspice evaluates every
   device on the first iteration of a step, and bypass skips a later evaluation only when
   the device moved within the Newton tolerances. At band 0 it must go with the
   breakpoints, because without them it doubled divclk's delay error at ss_hot (see the
   options not kept below).
3. Band 7 runs at xtrtol 4. Band 0 stays at xtrtol 3.

divclk's delay after the clkdiv edge that clocks it was compared period by period with a
reference at trtol 1 and a step limit of 10 ps (band 0, first 400 ns) or 5 ps (band 7,
first 120 ns), on the bench's own decks cut short (decks in build/work/divider2/exp). The
results are given below.

| Corner, setting | Iterations before | Iterations after | Largest change before (ps) | Largest change after (ps) |
|---|---|---|---|---|
| tt, band 0 | 30,813 | 29,340 | 21.1 | 9.3 |
| ss_hot, band 0 | 27,382 | 26,459 | 20.2 | 15.8 |
| ff_cold, band 0 | 39,776 | 37,880 | 18.4 | 12.9 |
| tt, band 7 | 27,606 | 25,631 | 4.2 | 5.4 |
| ss_hot, band 7 | 20,854 | 20,694 | 4.9 | 5.4 |
| ff_cold, band 7 | 36,623 | 32,665 | 4.4 | 4.6 |

Every period after the lead counted as in the reference. The iterations fall by 1 to 11%,
and bypass cuts the device evaluation time of each iteration by 4% (ff_cold, band 7) to
31% (tt, band 0), measured on pairs of decks run at the same time.

The whole bench was run at each CI corner through `signoff sim`, the changed bench and the
bench of commit d28be82 back to back, one at a time. The figures are given below.

| Corner | Bench | count_errors | fin_low_mhz | fin_high_mhz | divider_cpu_minutes | Iterations, band 0 and band 7 | Run |
|---|---|---|---|---|---|---|---|
| tt | before | 0 | 238.2 | 1176.0 | 2.1 | 76,943 and 46,964 | base2_tt |
| tt | after | 0 | 238.2 | 1176.0 | 1.6 | 72,746 and 43,605 | new2_tt |
| ss_hot | before | 0 | 224.6 | 995.3 | 2.8 | 72,436 and 41,952 | base2_ss_hot |
| ss_hot | after | 0 | 224.6 | 995.3 | 1.8 | 69,768 and 41,508 | new2_ss_hot |
| ff_cold | before | 0 | 279.4 | 1422.9 | 2.7 | 84,240 and 51,552 | base2_ff_cold |
| ff_cold | after | 0 | 279.4 | 1422.9 | 2.4 | 81,269 and 46,233 | new2_ff_cold |

The runs are in build/work/divider2. The load average of the machine rose from 4 to 9
over these runs, and the ss_hot pair ran at the highest load. The total CPU of the signoff
process tree was 103 against 131 s at tt, 116 against 171 s at ss_hot and 146 against
168 s at ff_cold, so the change saves 13 to 32% by corner. At ff_cold the band 0 run gains
least, because its iterations a point rise with the step and bypass gains less there. If
CI loads the machine as before, ff_cold will stay above 2.5 CPU minutes. CI was not run.

In several runs at ff_cold, band 0, the settings in use among them, the lead period took 10
input cycles where the reference took 9, and at ff_cold, band 7, the reference itself took
10. The `.ic` sets the program counter but not the swallow counter, whose power-up state
decides how many divide-by-3 cycles fall into that period. The lead period is not counted,
and every later period matched.

The options below were run and not kept. The band 0 runs cover 400 ns and the band 7 runs
120 ns, against the same references.

| Option | Corner, setting | Iterations | Largest delay change (ps) | Reason |
|---|---|---|---|---|
| breakpoints, 15 steps a cycle, xtrtol 4 (runs new_tt, new_ss_hot, new_ff_cold) | ff_cold, band 0 | 37,745 | 28.7 | over the change before |
| breakpoints, 25 steps a cycle, xtrtol 4 | ss_hot, band 0 | 23,868 | 43.3 | over a third of the margin |
| bypass without breakpoints, 50 steps a cycle | ss_hot, band 0 | 27,427 | 32.1 | over the change before |
| breakpoints, 15 steps a cycle, xtrtol 3 | ss_hot, band 0 | 24,672 | 24.3 | over the change before |
| breakpoints, 20 steps a cycle, xtrtol 3 | ss_hot, band 0 | 25,215 | 23.3 | over the change before |
| breakpoints, 15 steps a cycle, xtrtol 5, no bypass | tt, band 0 | 23,001 | 43.6 | over a third of the margin |
| gear integration, breakpoints, 25 steps a cycle | ff_cold, band 0 | 44,715 | 5.6 | more iterations |
| 30 steps a cycle, xtrtol 4 | tt, band 7 | 23,143 | 10.7 | over twice the change before |
| breakpoints, 20 steps a cycle, no bypass | tt, band 7 | 30,817 | 5.6 | more iterations |

The three full runs of the first row counted every period and printed 2.5, 2.7 and 2.9
CPU minutes at tt, ss_hot and ff_cold, against 3.3, 2.9 and 3.5 for the bench before
(base_tt2, base_ss_hot, base_ff_cold). On the band 0 deck at tt, xmu 0.45 took 2% more
iterations and the default solver in place of KLU 1% more. At band 7, abstol 1e-10 and
vntol 1e-5 changed neither the iterations nor divclk. Bypass in the probes saved 13 to
21% of their CPU but raised the ring's frequency by 0.16% at band 0 and 0.25% at band 7,
which would move fin_low_mhz and fin_high_mhz, so the probes run without it.
