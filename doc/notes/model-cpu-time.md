# Model bench CPU time

## 1. Design

The model bench fits the real-number model to block simulations at the corner, runs the
model around the RTL and estimates the jitter of the N = 16 channel. The fit holds a bias and
preset ramp, the filter's AC response, the pump's DC sweeps, the pfd skew run and window
sweep, and one tuning run of the extracted vco for each of the eight bands. The model is
built once in Verilator and run eleven times (nine channels, a forced retry and a
calibration that cannot succeed). The noise budget runs a kick-free and a kicked ring
transient, .noise at 20 bias points of the cycle and the pump's .noise. The loop bench runs
the same fit and one calibration, and the fault loopfilter_short_r1 reruns the whole bench
at every corner. CI's budget gives the bench 6 CPU minutes a corner.

## 2. Where the time goes

The unchanged bench was run at tt with
`signoff sim signoff/ludlaneclock.toml model --corner tt --out build/work/model/before_tt -j 1`
on a loaded machine, before the extracted vco was written again with its small wiring
capacitors lumped. It used 15.66 CPU minutes. Its own split is given below. Note that the
printed model_cpu_minutes holds the noise budget as well as the model runs.

| Part | CPU minutes |
|---|---|
| fit (fit_cpu_minutes) | 9.98 |
| model build and eleven runs | 1.33 |
| noise budget (noise_cpu_minutes) | 4.10 |

The parts were then timed on their own through the bench's functions at tt with the same
corner files, one run at a time. The Verilator build took 58 s and each calibration 0.3 to
1.4 s. The band 7 run took 46.5 s, and ngspice's `rusage all` gave 2,936 time points,
12,201 Newton iterations and 34 of its 48 s in loading the devices. The window sweep of the
pfd took 115 s, mostly at its 20 ps step limit between the edges. The two ring transients of
the noise budget took about 85 s each and the 20 .noise points 23 s.

## 3. Changes

Every transient of the fit and the two ring transients of the noise budget use ngspice's
KLU solver. The band 7 run then took 36.8 s and the pfd sweep 75 s, and at tt both gave the
same waves within 1e-11. KLU breaks .noise, so the .noise decks keep the default solver,
which a test checks.

The pfd skew run and window sweep run the reference and divider at a 10 ns period in place
of 20 ns. The receiver and pfd are static and settle within 3 ns of an edge, and every source
edge is a breakpoint that restarts the step, so each edge sees the same steps. The sweep then
took 44.7 s. At tt it read the reset pulse 452.99 ps (452.99 before), window_late 849.81 ps
(849.78) and window_early 750.19 ps (750.13).

The Verilator build compiles the run-time library without optimization. The build then
took 35 s against 44 to 58 s, and the eleven runs printed the same lines in about 0.3 s more
each.

The band runs go two at a time instead of four, which costs no CPU and keeps the fit on two
cores. The loop algebra, filter impedance, deck lines for the bias and band pins and the loop
constants moved to `benches/loop_math.py`, which imports no bench, so the model bench and the
noise budget no longer import each other. Every name that the loop bench and the plots take
from `benches/model.py` is still there.

## 4. Results

The changed bench was run at each corner with
`signoff sim signoff/ludlaneclock.toml model --corner CORNER --out build/work/model/final2_CORNER -j 1`.
The unchanged bench was run once more at each corner on the present extracted vco, from a
copy of commit 0d000be with its band runs one at a time. The CPU minutes of the whole runs
and the bench's own split are listed below. Other runs shared the machine, and the same deck
took up to about 20% more or less CPU time from one run to the next.

| Corner | Unchanged bench | Changed bench | Fit | Model runs | Noise budget |
|---|---|---|---|---|---|
| tt | 7.35 | 6.20 | 4.34 to 3.57 | 0.73 to 0.77 | 2.14 to 1.72 |
| ss_hot | 7.66 | 5.13 | 4.52 to 2.63 | 0.81 to 0.66 | 2.18 to 1.70 |
| ff_cold | 8.30 | 7.26 | 5.33 to 4.36 | 0.69 to 0.72 | 2.14 to 2.04 |

The rows and the fitted pfd figures of the unchanged and the changed bench are given below,
in that order at each corner. The bands and codes of every channel came out the same. At tt
and ss_hot every table point was the same. At ff_cold KLU moved the top points of bands 0 to 2
by up to 0.03%, which moved the bandwidth at N = 11 from 2.308 to 2.311 MHz.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| bw_min_mhz | at least 1.5 | 2.102, 2.102 | 1.918, 1.918 | 2.030, 2.030 |
| bw_max_mhz | at most 3 | 2.373, 2.373 | 2.363, 2.363 | 2.308, 2.311 |
| pm_min_deg | at least 55 | 59.31, 59.31 | 56.69, 56.69 | 61.13, 61.12 |
| lock_us | at most 25 | 23.96, 23.96 | 24.26, 24.26 | 24.20, 24.20 |
| assert_failures | at most 0 | 0, 0 | 0, 0 | 0, 0 |
| jitter_ps | at most 12 | 14.29, 14.29 | 11.29, 11.29 | 14.67, 14.67 |
| reset_pulse_ps | | 453.0, 453.0 | 612.0, 612.1 | 359.6, 359.5 |
| window_late_ps | | 849.8, 849.8 | 750.3, 749.7 | 649.4, 649.3 |
| window_early_ps | | 750.1, 750.2 | 649.7, 649.8 | 550.1, 550.2 |

With the filter fault applied to a copy, the changed bench at tt gave bw_min_mhz = 1.188, so
bandwidth_low fails as it must.

## 5. Options not used

The band runs were also sized from the band below, whose measured frequency at each level
is a floor for the band above, with holds of 1.5 ns and three cycles and a step limit from
the measured top times 1.16. The fit took 3.44 CPU minutes at tt against 3.79 with the band
runs kept, but the table points moved by up to 0.57%, and by up to 0.55% with the first
cycle after the settle left out. The code at N = 16 at ss_hot then went from 14 to 13, its
bandwidth from 2.363 to 2.204 MHz and jitter_ps from 11.29 to 12.39, over the 12 ps row. The
codes come from counts of a whole number of divider cycles, so a change of a few 0.01% in a
table point can move a code, and the band runs therefore keep their holds and step limits.

The options below were tried at tt and left out.

| Option | Effect |
|---|---|
| noise transients at 50 steps a cycle | the 4 ps kicks are not resolved and the bench stops |
| Verilator build at -O1 or with unrolling off | build within 2 s of the default 44 s, runs up to twice as long |
| eight band runs in two ngspice runs with altered sources | 3 s of model reading saved a band, table points moved by up to 5e-5 |

The noise budget's transients are at the floor of its method, with 20 kicks four cycles
apart at 80 steps a cycle, and take about 1.5 CPU minutes of its 2. The bench therefore
stays above 6 CPU minutes at tt and ff_cold.

The pfd bench's breakpoint windows were also tried in the model's PFD fit at its 10 ns
period (hand runs of `fit_pfd` on the corner files of a CI run at tt, ss_hot and ff_cold). They
saved no CPU, because the windows cover most of a 10 ns cycle, and at tt window_early moved
from 750.2 to 850.1 ps, one step of the sweep's 100 ps grid, so the fit keeps its 20 ps step
limit.

## 6. Second round

CI runs the model bench six times (three corners, and again under the fault
loopfilter_short_r1) and its fit three more times inside the loop bench, so a CPU second of
the fit is paid nine times and one of the noise budget six times. Three changes were kept,
and none of them changes what a figure means.

The preset's switch resistance is found by bisection, and each try stepped the model's filter
up to 10,000 times with the matrix exponential taken afresh at every step. The exponential is
now taken once a try. The resistance comes out the same to the last digit, and the search
takes 0.1 s of Python in place of 2 s.

The Verilator build emits the model as one C++ file and compiles it in one pass
(`--output-split 0`, `--output-split-cfuncs 0` and VM_PARALLEL_BUILDS=0). Two builds started
together on the same two cores took 27.3 CPU seconds against 32.8, and the eleven model runs
of the tt fit printed the same lines with either binary, apart from Verilator's own timing
line.

The pfd's window sweep runs at an 8 ns period in place of 10 ns. Its second reference edge
then comes 0.9 ns after the enable has risen, whereas a 7 ns period would put it on the
enable's rise. The sweep's deck took 21.3 CPU seconds against 25.9 when both were run together
at tt. The fitted pfd figures of the two periods are listed below in ps. The tt and ss_hot pairs
come from hand runs of `fit_pfd` (`build/work/model2/exp5`, `build/work/model2/exp9_ss_hot`)
and the ff_cold pair from the bench runs below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| reset_pulse | 452.99, 452.99 | 612.05, 612.07 | 359.51, 359.60 |
| window_late | 849.81, 849.79 | 749.70, 749.77 | 649.33, 649.31 |
| window_early | 750.19, 750.22 | 649.79, 649.82 | 550.16, 550.17 |

The unchanged bench, from a copy of commit d28be82, and the changed one were then run at the
same time at tt and ff_cold, all four runs sharing the same two cores, with
`signoff sim signoff/ludlaneclock.toml model --corner CORNER --out build/work/model2/new2_CORNER -j 1`
and the unchanged runs in `build/work/model2/base3_CORNER`. Their CPU minutes are given below.
The savings, about 12 s a run, are smaller than the spread between runs of the same deck, so
noise_cpu_minutes read 1.678 and 1.778 for the same noise budget at tt.

| Corner | Whole run | fit_cpu_minutes | Model build and runs | noise_cpu_minutes |
|---|---|---|---|---|
| tt | 6.12 to 6.11 | 3.55 to 3.55 | 0.75 to 0.67 | 1.68 to 1.78 |
| ff_cold | 7.14 to 7.04 | 4.44 to 4.42 | 0.75 to 0.66 | 1.82 to 1.84 |

At tt every printed figure other than the CPU lines came out the same. At ff_cold only
reset_pulse_ps moved, from 359.5 to 359.6, and every table point, code, band, bandwidth,
margin, lock time and jitter figure was the same.

The tries below were measured and not kept, because they moved the tables by more than 0.1%,
the jitter estimate by more than 2% or a printed lock time, or because they saved nothing.

| Try | Saving | Effect | Runs |
|---|---|---|---|
| each level's hold shortened by the ring bench's level speedup | 20 to 24% of each band run's time points | table points by up to 0.21% (band 5 at 0.7861 V, tt) | `exp3`, `exp6` |
| step limit from a top 1.33 times lower | 24% of band 7's time points | band 7 points by -0.06 to -0.22% (tt) | `exp3/s133_b7` |
| four bands in each ngspice run, the band pins driven by sources altered between transients | one circuit setup a band | points by up to 0.048% (ff_cold), lock_us 24.20 to 24.04 us at ff_cold | `new1_tt`, `new1_ff_cold`, `attrib/ff_cold` |
| kicked run alone, its edges before the first kick extended by their period as the reference | the kick-free run | kick delays -4.7 to -12.4 ps against -2.2 to +1.6 ps, isf_rms 9.2e-3 against 9.6e-4 rad/fC | waves of `base_tt` |
| kicks two cycles apart, read from one cycle after each kick | noise_cpu_minutes 2.78 to 1.91 (tt), 2.67 to 1.97 (ff_cold) | jitter_ps 14.29 to 14.09 (tt) and 14.68 to 14.14 (ff_cold), ring_node_ff 226.4 to 214.9 (ff_cold) | `new1_tt`, `new1_ff_cold` |
| kicks three cycles apart, read from two cycles after each kick | about a fifth of each transient | jitter_ps 14.29 to 13.49 (tt) | `exp8/s3r2` |
| Verilator at -O0 throughout | hand builds of 27.7 s against 38.3 s | the eleven runs took 346 s against 11 s | `vl/e` |
| `save v(ph0)` in a band run | none, 33.5 s against 33.9 s | nothing | `exp1` |

The per-level holds fail on the first cycle after a vctrl step, which runs up to 2.1% slow at
tt (band 3 at vcal_lo). The present windows hold three to eight cycles and dilute it, and a
shorter window weighs it more. The kick-free run cannot be dropped because the ring is still
drifting, from 1246.2 ps in its fifth cycle to 1243.4 ps in its ninetieth at tt, and only the
edge-for-edge comparison with a run of the same drift cancels it. Delays read one cycle after
a kick agree within 35 fs with those read three cycles after it at the present spacing, so
the moves in the kick tries come from the spacing, which changes where the kicks fall in the
cycle and how far the ring has drifted by each kick. Every run named above is under
`build/work/model2/`. The bench therefore stays above the 4.5 CPU minutes aimed at, and at tt
and ff_cold above its budget of 6 a corner on a loaded machine.

## 7. Binary from the build

The model binary is now built once by `make build` into build/model, with a SHA-256 of its
sources (the model's files and the RTL) and build flags beside it. The model and loop benches
run that binary and fail if the digest does not match the present sources, so neither spends
about 30 CPU seconds on a build of its own. A planted fault that patches the RTL and reruns a
model row must name `make model-binary` as its build. The fault loopfilter_short_r1 patches
the loop filter's netlist only, so the binary built from the unpatched sources serves it.

A parameter file may now leave bands without a table. The line `tune_mask` then gives the
bands that have one as a bit mask, and the model stops with `MISSING BAND n` at the first use
of another. The model bench always fits all eight bands. The loop bench starts with none and
adds each band that its N = 16 calibration asks for (`loop-cpu-time.md`, section 7).
