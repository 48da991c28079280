# Ring bench CPU time

## 1. Design

The ring testbench measures the tuning table of the extracted vco with its bias, the eight
lane sampler loads on the phases and the prescaler's clock load. A bias deck first gives
vcal_lo, vcal_mid and vcal_hi. Each band then runs one transient deck that steps vctrl
through 11 levels (0.40 V, five points in each half of the calibration window, 1.30 V).
Each level is held for a 2 ns settle and at least four cycles of the band's slowest
estimate, and its frequency is the mean over the rising crossings of ph0 after the settle.
A last deck at the band and vctrl nearest 800 MHz gives the supply power and the vctrl input
capacitance.

CI's budget of 150 CPU minutes over every bench, corner and fault leaves the bench 3 CPU
minutes a corner. Its decks took 7.4, 5.9 and 6.2 CPU minutes at tt, ss_hot and ff_cold and
now take 5.8, 3.7 and 5.1 on the same load of the machine, so the budget is not met.

## 2. Where the time goes

The decks of the unchanged bench at tt were run again with ngspice's solver statistics
(`rusage all`), each followed by its changed counterpart so that both saw the same load of
the machine. Their counts are listed in section 5. Every band deck takes 26,000 to 29,000
Newton iterations, about 4.4 a time point, and three quarters of the analysis time goes to
loading the 248 transistors of the bias and vco and the 24 of the sampler loads. The step
limit sets almost every time point, since the count of points is close to the simulated time
over the limit.

The limit gave 50 steps a cycle at 1.1 times a typical top of each band, scaled from
1400 MHz at band 7 by 1.16 a band. At tt band 7 tops out at 1175 MHz, so its top ran 65 steps
a cycle and its 0.40 V level 135. At ff_cold band 0 tops out at 682 MHz against the 545 MHz
assumed, so its top ran only 40 steps a cycle.

The first four levels of the band 6 deck at tt (netlist before its sub-femtofarad wiring
capacitors were lumped) were run on their own with the solver options and step limits below.
The frequencies of the four levels were 508.16 to 695.24 MHz with the present limit.

| Run | Step limit (ps) | Points | Iterations | CPU (s) | Frequency change |
|---|---|---|---|---|---|
| present deck, default solver | 15.1 | 3,080 | 12,317 | 44.6 | reference |
| KLU | 15.1 | 3,080 | 12,317 | 33.9 | none |
| KLU, 50 steps a cycle at the band's own top | 18.8 | 2,475 | 10,220 | 27.7 | -0.02 to -0.04% |
| KLU, 35 steps a cycle | 26.9 | 1,742 | 7,814 | 22.9 | -0.08 to -0.16% |
| KLU, 25 steps a cycle | 37.6 | 1,440 | 6,776 | 22.3 | -0.20 to -0.35% |
| KLU, device bypass | 15.1 | 3,080 | 12,260 | 37.0 | +0.6 to +1.0% |
| KLU, reltol 2e-3 | 15.1 | 3,080 | 11,959 | 32.3 | under 0.005% |

Larger steps take more iterations a point, so the CPU time falls much less than the count
of points. Device bypass moves the frequency and saves nothing, and a looser reltol saves
3%.

## 3. Changes

The bench keeps its levels, holds and measurement windows, and changes the decks as follows.

- Every transient deck uses the KLU solver (`option klu`), which gives the same points,
  iterations and frequencies for 15 to 25% less CPU.
- The step limit keeps 50 steps a cycle at each band's own top instead of a shared margin
  over a typical estimate. A short deck of band 0 held at 1.30 V (ring_top0) gives band 0's
  top, and its limit is set at 1.02 times that. Each band above is taken to top out at 1.16
  times the measured top of the band below, and a band that runs faster than its limit
  allows is run again at its measured top. Adjacent tops differ by 1.105 to 1.137 times at
  tt, and no band was run again at any corner.
- The power is averaged over 10 cycles at 800 MHz instead of 20, and the power and
  capacitance deck takes its step limit from the measured top of its band.
- The bench prints ring_cpu_minutes, the CPU time of its ngspice runs.

At ff_cold the decks of bands 0 to 6 now run a finer step than before, because the shared
margin had left them under 50 steps a cycle at their tops.

## 4. Settling of a level

A run that measured exactly three cycles a level, with each hold sized from the band below,
took 18% fewer iterations in bands 1 to 7 but moved slope_ratio_max from 1.173 to 1.193 and
kvco_800_mhz_per_v from 810.6 to 820.4 MHz/V at tt (`--out build/work/ring/after1_tt`). It
was not kept.

The cause is the 2 ns settle, which is about 1.2 cycles at band 6. The first cycle after a
step runs up to 5% slow and the second up to 0.5% slow, after the 0.275 V step from 0.40 V
to vcal_lo above all. Which cycles fall after the settle depends on the ring's phase when
vctrl steps, so a level's frequency moves by up to 0.5% when any earlier hold changes. The
window of four to six cycles dilutes this in the present bench. kvco_800_mhz_per_v and
slope_ratio_max take the difference of neighbouring levels 56 mV apart, about 7% apart in
frequency, so 0.1% at one level moves them by about 1.5%. From the present run's own waves,
a settle 1 ns longer moves single levels by up to 0.3%. The holds were therefore left as
they were, and any later change to the settle or the windows must be judged on these two
figures.

## 5. Results

The changed bench was run at each corner with `signoff sim signoff/ludlaneclock.toml ring
--corner CORNER --out build/work/ring/afterA_CORNER -j 1`. The unchanged bench was run on the
same header and extracted netlist (`build/work/ring/before_CORNER`, and `before_new_tt` at
tt), with signoff's environment set by hand. The decks of both were then rerun one after
the other as described in section 2, leaving out the bias deck of about a second. The counts
of those reruns at tt are given below.

| Deck | Step limit before, after (ps) | Points before, after | Iterations before, after | CPU before, after (s) |
|---|---|---|---|---|
| band 0 top | none, 36.7 | none, 542 | none, 2,714 | none, 7.2 |
| band 0 | 36.7, 37.1 | 5,859, 5,828 | 26,682, 26,831 | 53.4, 43.9 |
| band 1 | 31.6, 32.7 | 5,925, 5,749 | 26,304, 25,710 | 50.2, 38.7 |
| band 2 | 27.3, 28.8 | 6,061, 5,763 | 26,521, 25,523 | 45.8, 47.9 |
| band 3 | 23.5, 25.4 | 6,262, 5,770 | 26,835, 25,281 | 55.1, 43.3 |
| band 4 | 20.3, 22.6 | 6,434, 5,787 | 26,967, 25,010 | 49.7, 34.0 |
| band 5 | 17.5, 20.1 | 6,654, 5,792 | 27,382, 24,514 | 56.9, 42.5 |
| band 6 | 15.1, 18.0 | 6,924, 5,799 | 28,025, 24,223 | 57.0, 37.0 |
| band 7 | 13.0, 16.2 | 7,226, 5,802 | 28,857, 23,853 | 49.9, 39.2 |
| power and capacitance | 15.1, 18.8 | 3,487, 2,131 | 14,225, 9,049 | 26.8, 14.9 |
| total | | | 231,798, 212,708 | 444.8, 348.6 |

The reruns at ss_hot and ff_cold gave the counts below, as iterations and CPU seconds
before and after.

| Deck | ss_hot iterations | ss_hot CPU (s) | ff_cold iterations | ff_cold CPU (s) |
|---|---|---|---|---|
| band 0 top | none, 2,274 | none, 4.7 | none, 4,225 | none, 6.1 |
| band 0 | 24,763, 20,765 | 46.1, 26.7 | 37,722, 37,308 | 56.8, 43.4 |
| band 1 | 25,069, 20,420 | 50.4, 25.2 | 34,815, 34,375 | 49.8, 37.6 |
| band 2 | 25,398, 20,348 | 34.7, 20.3 | 31,759, 33,498 | 47.7, 41.6 |
| band 3 | 25,737, 20,424 | 39.2, 23.1 | 29,558, 32,236 | 44.6, 33.4 |
| band 4 | 26,260, 20,483 | 37.1, 31.7 | 29,083, 31,539 | 39.1, 38.5 |
| band 5 | 26,666, 20,322 | 38.5, 26.6 | 28,857, 30,483 | 45.6, 37.0 |
| band 6 | 27,243, 20,181 | 43.1, 26.8 | 28,916, 29,655 | 37.4, 29.5 |
| band 7 | 27,947, 20,257 | 37.6, 25.4 | 29,253, 28,786 | 36.1, 29.0 |
| power and capacitance | 15,475, 8,213 | 25.7, 10.4 | 12,172, 9,830 | 15.2, 12.2 |
| total | 224,558, 173,687 | 352.4, 220.9 | 262,135, 271,935 | 372.3, 308.3 |

The ngspice CPU time of the bench in these reruns is summed below for each corner.

| Corner | Before (min) | After (min) | Iterations before | Iterations after |
|---|---|---|---|---|
| tt | 7.41 | 5.81 | 231,798 | 212,708 |
| ss_hot | 5.87 | 3.68 | 224,558 | 173,687 |
| ff_cold | 6.20 | 5.14 | 262,135 | 271,935 |
| all three | 19.5 | 14.6 | | |

At ff_cold the finer steps of bands 0 to 6 take 4% more iterations, and KLU alone brings
the time down there.

The CPU time of one deck varied by up to a factor of two with the load of the shared
machine. The unchanged bench took 921.8 CPU seconds at tt in one run and 488.1 in another,
so only the reruns side by side and the counts of iterations compare the two benches.

The figures of the unchanged and changed benches are given below, with the limits of their
rows. Every level's frequency stayed within 0.09% at tt, 0.15% at ss_hot and 0.11% at
ff_cold.

| Figure | Limit | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|---|
| fmin_mhz (range_low) | at most 400 | 238.2 | 238.2 | 224.6 | 224.5 | 279.5 | 279.5 |
| fmax_mhz (range_high) | at least 800 | 1175.4 | 1174.4 | 996.9 | 995.7 | 1420.1 | 1420.0 |
| overlap_pct (band_overlap) | at least 10 | 88.0 | 88.0 | 81.9 | 81.8 | 90.5 | 90.6 |
| cal_span_min (band_span_cal) | at least 1.31 | 1.579 | 1.578 | 1.368 | 1.366 | 1.769 | 1.769 |
| slope_ratio_max (band_slope_cal) | at most 1.25 | 1.173 | 1.173 | 1.200 | 1.204 | 1.180 | 1.181 |
| cal_top_mhz (band_top_cal) | at least 842 | 1059.9 | 1059.1 | 907.5 | 906.2 | 1302.3 | 1302.2 |
| cal_bottom_mhz (band_bottom_cal) | at most 380 | 284.2 | 284.2 | 263.1 | 263.0 | 339.1 | 339.2 |
| vcal_lo (V) |  | 0.6750 | 0.6750 | 0.6420 | 0.6420 | 0.7084 | 0.7084 |
| vcal_mid (V) |  | 0.8972 | 0.8972 | 0.8529 | 0.8529 | 0.9419 | 0.9419 |
| vcal_hi (V) |  | 1.1179 | 1.1179 | 1.0628 | 1.0628 | 1.1734 | 1.1734 |
| kvco_800_mhz_per_v |  | 810.6 | 809.1 | 575.5 | 573.0 | 946.9 | 948.3 |
| band_800 |  | 6 | 6 | 7 | 7 | 4 | 4 |
| vctrl_800_v |  | 0.909 | 0.910 | 0.859 | 0.860 | 0.968 | 0.967 |
| vctrl_cap_ff |  | 169.7 | 169.7 | 168.5 | 168.4 | 170.7 | 170.7 |
| power_800_mw |  | 9.80 | 9.80 | 8.68 | 8.68 | 11.76 | 11.75 |
| f_power_mhz |  | 801.1 | 800.8 | 799.9 | 799.3 | 802.0 | 801.9 |

## 6. Step limit of each level

A step limit taken from each level's own frequency was tried next and not kept. The ngspice
program holds one step limit for a whole run, so each band deck was run in the ngspice
library (libngspice, the same ngspice-45 build with KLU) in a child process. A callback
before every step lowered the step to 50 steps a cycle at 1.16 times the same level of the
band below, from the moment vctrl started to move to the level. Band 0 kept the limit of its
probed top. Given one constant limit, the library run of the band 7 deck at tt gave the same
time points and waves as the program, value for value (`build/work/ring2/proto`).

The changed and unchanged benches were run side by side with `signoff sim` at tt and ff_cold
(`build/work/ring2/after_tt` beside `before_tt`, `after_ff_cold` beside `before_ff_cold`).
Their Newton iterations and rejected time points are listed below for each band deck.

| Band | tt iterations before, after | tt rejected points after | ff_cold iterations before, after | ff_cold rejected points after |
|---|---|---|---|---|
| 0 | 26,831, 26,809 | 213 | 37,308, 37,337 | 560 |
| 1 | 25,710, 24,517 | 901 | 34,375, 34,797 | 1,173 |
| 2 | 25,523, 22,653 | 619 | 33,498, 32,227 | 953 |
| 3 | 25,281, 21,411 | 440 | 32,236, 29,620 | 709 |
| 4 | 25,010, 20,123 | 224 | 31,539, 27,371 | 458 |
| 5 | 24,514, 19,415 | 115 | 30,483, 25,733 | 305 |
| 6 | 24,223, 18,825 | 52 | 29,655, 24,128 | 157 |
| 7 | 23,853, 18,408 | 8 | 28,786, 23,073 | 103 |
| all bands | 200,945, 172,161 | | 257,880, 234,286 | |

The band decks took 14% fewer iterations at tt and 9% fewer at ff_cold, but the bench's
ring_cpu_minutes fell only from 6.66 to 6.38 at tt and from 9.11 to 8.69 at ff_cold. Two
causes were found.

- At steps of about 45 ps and more the truncation error, not the limit, sets the step. In
  band 1 at tt only 46% of the steps reached their limit, and 901 points were rejected and
  solved again, so the low bands gained little or nothing. In bands 5 to 7, whose steps
  mostly reach their limits, the iterations fell by 20 to 23% at tt.
- The library executes more instructions than the program for the same run. Under
  callgrind, an 8 ns run of the band 0 probe deck counted 9.30 G instructions in the program
  and 10.37 G in the library (Python's start-up included), with 15% more in each of the two
  heaviest functions (`build/work/ring2/proto`).

Stepping every level at exactly 50 steps a cycle also moves the lowest levels. The present
decks run them at about 100 steps a cycle, where the error of the trapezoidal steps is about
a fifth of that at 50. The frequency of band 7 held at 0.40 V (tt, steady cycles after
20 ns, `build/work/ring2/proto`) is given below for four step limits.

| Steps a cycle | Frequency (MHz) | Change from 200 steps |
|---|---|---|
| 35 | 567.14 | -0.36% |
| 50 | 567.80 | -0.25% |
| 100 | 568.90 | -0.05% |
| 200 | 569.20 | reference |

In the tried bench the levels of the tuning table moved by up to -0.19% at tt and -0.15% at
ff_cold, at 0.40 V in bands 6 and 7. The printed figures are listed below. kvco_800_mhz_per_v
and power_800_mw moved by 0.2% and f_power_mhz by 0.1%, and the others by at most 0.06% or
0.003.

| Figure | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| fmin_mhz | 238.2 | 238.2 | 279.5 | 279.5 |
| fmax_mhz | 1174.4 | 1174.5 | 1420.0 | 1420.0 |
| overlap_pct | 88.0 | 88.0 | 90.6 | 90.6 |
| cal_span_min | 1.578 | 1.580 | 1.769 | 1.770 |
| slope_ratio_max | 1.173 | 1.173 | 1.181 | 1.178 |
| cal_top_mhz | 1059.1 | 1058.5 | 1302.2 | 1301.7 |
| cal_bottom_mhz | 284.2 | 284.2 | 339.2 | 339.2 |
| kvco_800_mhz_per_v | 809.1 | 811.0 | 948.3 | 950.3 |
| vctrl_800_v | 0.910 | 0.911 | 0.967 | 0.968 |
| vctrl_cap_ff | 169.7 | 169.6 | 170.7 | 170.6 |
| power_800_mw | 9.80 | 9.82 | 11.75 | 11.77 |
| f_power_mhz | 800.8 | 801.7 | 801.9 | 802.7 |
| ring_cpu_minutes | 6.66 | 6.38 | 9.11 | 8.69 |

The other ways to a limit for each level were costed from the program's own runs
(`build/work/ring2/proto`). Every deck costs about 2.3 CPU seconds before its analysis
(reading the kit's models and the first operating point), and each further analysis in the
same run about 0.85 s. Splitting each band deck into three decks of neighbouring levels would
save at most the 14% above less two start-ups of 2.3 s (about 11% of a band deck), and the
levels after each split would start from a new operating point, so it was not run. Saving
only the measured vectors in place of every node cut the instructions of a 14 ns run by
0.26%.

The bench was left as in section 3. Every deck it runs feeds a figure or the band 0 step
limit, and the probe for that limit takes 1.3% of the iterations. A limit for each level
can save at most about 14% of the iterations at tt, so the bench cannot reach 4 CPU minutes
a corner, nor its budget of 3, by its step limits. The remaining ways are those of section 7.

## 7. Open

The bench stays over its 3 minute budget at every corner. Each band deck still takes about
25,000 iterations at tt, because every level needs its settle and four cycles and the step
limit is fixed for the whole deck by the band's top. At 1.6 to 2.9 ms an iteration, 3 minutes
allow 6,000 to 11,000 iterations a deck. Even with a step limit fitted to each level, 50 steps
a cycle over the settle and four cycles of the 11 levels would need about 2,700 points
(11,000 iterations) for band 0 and 3,300 points (14,000 iterations) for band 7 at tt. The budget can be met only with fewer
levels, fewer steps a cycle or a cheaper vco netlist, and each of those changes what a
figure means or the circuit.
