# CPU time of the pfd, pump and bias benches

## 1. Design

The pfd testbench steps finely only where an edge or a pump pulse is judged. ngspice takes
one step limit for a whole run, so each run has a coarse limit of 1 ns, and a PWL source on
a node of its own puts a breakpoint every 25 ps through a window around each reference
cycle. After each breakpoint ngspice restarts at a tenth of the smaller of the spacing and
its last step, and at most doubles its step from then on, so the steps inside a window stay
short (13.33 ps at most in every run at the three corners). A window runs from the first source edge of the cycle to 2.3 ns after the
later edge as the PFD sees it. The reference edge is counted at its start plus the
receiver's delay over the divider buffer, which the skew run measures. The aligned case,
which gives the supply power, also has a window on each falling reference edge. The two
held cycles of the offset sweep, in which nothing is judged, have no window.

Every run checks its own steps. It fails when a step inside a window is longer than 25 ps,
or when an up or dn pulse ends less than 0.2 ns before the end of its window. The skew run
reads only the input edges, so its pulses are not checked.

The pump testbench runs the filter preset with a 10 ns step limit instead of 2 ns. The bias
testbench runs its fast-ramp and zero-current cases for 10 us after the start instead of
20 us, twice the 5 us limit of bias_startup. The bias settles within 0.3 us at every corner,
and the means of its outputs over the last 1 us at 5, 10 and 20 us agree to every printed
digit at tt.

## 2. Run time

The CPU time of each bench is given below in seconds, from `/usr/bin/time` around
`signoff sim signoff/ludlaneclock.toml BENCH --corner CORNER -j 1`. Every run shared the
machine with other simulations (load average 6 to 9 on eight cores), and the same deck can
take twice as long from that alone. The unchanged pfd testbench therefore also ran at
ff_cold, right before the changed one, with the same header and netlist. The pump's DC deck,
which is unchanged, takes most of the pump testbench's time, because ngspice falls back to
dynamic gmin stepping at 33 of its 171 points at tt and at every point at ss_hot and
ff_cold.

| Bench | tt before | tt after | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|
| pfd | 710.6 | 193.0 | 176.5 | 356.6 | 159.2 |
| pump | 25.0 | 12.5 | 15.6 | | 31.2 |
| bias | 10.8 | 6.6 | 4.5 | | 4.6 |
| sum | 746.4 | 212.1 | 196.6 | | 195.0 |

The time steps of the pfd testbench are a steadier measure. The table below lists them for
each run at tt. They fall from 97,400 to 43,171, and the two runs at ff_cold give nearly
the same ratio in CPU time (2.24).

| Run | Steps before | Steps after |
|---|---|---|
| pfd_calibration (skew) | 5,470 | 1,405 |
| pfd_early | 13,584 | 5,465 |
| pfd_late | 13,584 | 5,994 |
| pfd_aligned | 13,584 | 8,327 |
| pfd_lead | 13,584 | 4,591 |
| pfd_lag | 13,584 | 4,850 |
| pfd_sweep_code15 | 12,005 | 6,280 |
| pfd_sweep_code30 | 12,005 | 6,259 |

## 3. Figures

The figures that the three benches print are given below. The figures before the change
come from the unchanged benches in the same working tree at tt and ff_cold, and at ss_hot
from the CI run of commit 4613af7 (the datasheet), which lists only the rows' figures.

| Figure | Limit | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|---|
| late_flags | at least 5 | 5 | 5 | 5 | 5 | 5 | 5 |
| early_flags | at least 5 | 5 | 5 | 5 | 5 | 5 | 5 |
| locked_flags | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| held_pulses | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| min_pulse_ps | at least 300 | 448.5 | 448.0 | 610.1 | 610.5 | 355.9 | 356.6 |
| gain_error_pct | -5 to 5 | -0.8088 | -0.8258 | -0.9835 | -0.9788 | -0.8262 | -0.81 |
| pair_skew_ps | at most 50 | 23.24 | 23.23 | 39.13 | 39.24 | 19.48 | 19.17 |
| static_offset_ps | -50 to 50 | 7.757 | 7.026 | 17.98 | 21.11 | -9.02 | -2.989 |
| offset_code15_ps | | 1.974 | 3.158 | | 6.701 | -1.551 | -2.56 |
| offset_code30_ps | | 7.757 | 7.026 | | 21.11 | -9.02 | -2.989 |
| charge_gain_code15_ua | | 20.75 | 20.97 | | 15.2 | 25.73 | 26.52 |
| charge_gain_code30_ua | | 34.54 | 34.77 | | 25.27 | 42.38 | 43.65 |
| pfd_power_mw | | 0.06676 | 0.06677 | | 0.06514 | 0.07273 | 0.07276 |
| refbuf_power_mw | | 0.009776 | 0.009775 | | 0.00845 | 0.01176 | 0.01176 |
| mismatch_pct | at most 10 | 1.776 | 1.776 | 1.931 | 1.931 | 3.007 | 3.007 |
| leak_na | at most 10 | 0.0013 | 0.0013 | 0.028 | 0.0280 | 0.0021 | 0.0021 |
| preset_settle_us | at most 1 | 0.4567 | 0.4566 | 0.5786 | 0.5785 | 0.3657 | 0.3658 |
| start_us (bias_startup) | at most 5 | 0.213 | 0.213 | 0.268 | 0.268 | 0.162 | 0.162 |

The bias testbench's other figures are unchanged at tt (vcal_lo 0.6748, vcal_mid 0.8970,
vcal_hi 1.1177 V, ibias_cp 9.976 uA, pump unit 1.4964 uA, ibias_vco 10.304 uA, 384.2 uW),
and so is the pump's iup_ua_code29 (43.537 uA). With the start-up device removed as in the
fault bias_no_startup, start_us reads 60.000 at tt, 10.000 at ss_hot and 60.000 at ff_cold.

## 4. Breakpoint spacing

A first cut with breakpoints every 50 ps gave 26.4 ps steps inside the windows of the skew
run at tt. Breakpoints every 40 ps gave at most 21.3 ps, but at ff_cold they read the
narrowest pulse 362.4 ps wide against 355.9 ps with the earlier bench's uniform 10 ps step,
and with 25 ps they read 356.4 ps. The net charge of a sweep cycle is the small difference
of switch kicks of several femtocoulombs, so its zero crossing moves with the step pattern
during the pulses as well. The sweep was therefore also run alone with the earlier bench's
deck at a uniform 10 ps step limit, at code 15 at tt and at code 30 at ff_cold. The table
below lists the offset and charge gain of those sweeps for each step pattern.

| Steps in the sweep | tt, code 15 offset (ps) | tt, code 15 gain (uA) | ff_cold, code 30 offset (ps) | ff_cold, code 30 gain (uA) |
|---|---|---|---|---|
| uniform 20 ps limit (bench before) | 1.974 | 20.75 | -9.020 | 42.38 |
| uniform 10 ps limit | 5.195 | 20.79 | -1.572 | 43.21 |
| breakpoints every 40 ps, windows 3 ns after the later source edge | 10.57 | 20.84 | | |
| breakpoints every 20 ps, windows 3 ns after the later source edge | 4.456 | 20.77 | | |
| breakpoints every 20 ps, windows of section 1 | | | -3.359 | 43.56 |
| breakpoints every 25 ps, windows of section 1 | 3.158 | 20.97 | -2.989 | 43.65 |

The earlier bench's 20 ps limit was itself 3.2 ps (tt) and 7.4 ps (ff_cold) away from the
10 ps runs. Every run of the bench now places its breakpoints every 25 ps, which keeps the
offset within 2.1 ps and the charge gain within 1.1% of the 10 ps runs. The offset at
ff_cold therefore moved by 6.0 ps from the earlier bench, towards the finer run.

Without the windows on the falling reference edges, the receiver's power at tt read
0.008957 mW against 0.009776 mW before, because the receiver also switches on the 1 ns
falling input ramp, and the 1 ns step sampled its supply current there too coarsely. With
those windows in the aligned case it reads 0.009775 mW.

## 5. Window length and breakpoint rounding

With windows 2.0 ns long, the up and dn pulses at ss_hot ended only 0.39 ns before the end
of their windows, against 0.84 ns at tt, so the windows were made 2.3 ns long to leave room
for slower crossings. The pulses at ss_hot now end at least 0.69 ns before the end. The first run at ff_cold stopped on a 367.9 ps step inside a window of
the early case (`signoff sim signoff/ludlaneclock.toml pfd --corner ff_cold`). The
breakpoints were written with six digits, which put the first breakpoint of the window at
119.726 ns, 0.13 ps after the window's start at 119.72587 ns, so the coarse step that ended
there was counted inside the window. The breakpoints are now written with twelve digits.
