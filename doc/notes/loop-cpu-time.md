# CPU time of the loop bench

## 1. Design

The loop bench runs in three parts and prints the CPU minutes of each. Its budget is
20 CPU minutes a corner, split as given below.

| Part | Runs | Budget (CPU min) |
|---|---|---|
| fit | model.fit and model.calibrate at N = 16, three 14 ns ring runs of the chosen band, one vctrl load run | 2 |
| settling run | transistor bias, receiver, PFD, pump and filter around the behavioural vco and divider, 150 reference cycles | 6 |
| transistor cycles | a free run with the PFD held off, then the lock run and the sign run side by side | 12 |

## 2. Failure

In the CI run of 4613af7 the bench took 28.0, 24.8 and 35.3 CPU minutes at tt, ss_hot and
ff_cold, with the fit at 10 to 13, the settling run at 6 to 10 and the transistor cycles at
15 to 19 a corner. The same bench at tt on the present sources, before the changes below,
printed a fit of 12.85, a settling run of 6.83 and transistor cycles of 14.86 CPU minutes.

## 3. Cause

The settling run stepped at a 100 ps limit over its whole 3 us, 34,049 time points at tt,
although the PFD and pump switch only near the clock edges. The transistor cycles cost
about 44 ms a time point at 25 ps, and they simulated 568 ns: a free run of 90 ns and two
runs of 239 ns, each of which needs 38 ns before the divider's first edge. The sign run kept
ten cycles, although the error from its 500 ps start falls inside the 50 ps threshold
within six.

## 4. Fix

The settling run steps at 25 ps or finer only in windows around the clock edges and at
0.5 ns between them (`loop-settling-step.md`).

The free run ends at 70 ns. At tt the divider's first two edges came at 38.25 and 58.24 ns,
and the frequency needs only the edges after 15 ns.

The sign run holds six reference cycles. The errors of its cycles at each corner are given
below, and every cycle above the 50 ps threshold on the way in is judged. The overshoot
that follows (-53 to -107 ps over cycles 6 to 9 at tt in the run before the change) is no
longer judged.

| Corner | Cycle 0 (ps) | Cycle 1 | Cycle 2 | Cycle 3 | Cycle 4 | Cycle 5 |
|---|---|---|---|---|---|---|
| tt | 482 | 409 | 295 | 177 | 68 | -13 |
| ss_hot | 481 | 417 | 306 | 178 | 54 | -45 |
| ff_cold | 475 | 396 | 295 | 188 | 83 | 7 |

The fit's own ring runs are unchanged. A 25 ps step in place of 20 ps saved about 10 s at
tt but read the band 0.08% slower, which moved the lock voltage by 0.8 mV and
model_error_pct at tt to 17.46%, against 14.56% with the 20 ps step. The rest of the fit is
model.fit and model.calibrate, with the Verilator build of the model.

## 5. Figures

The printed parts after the changes are given below, each from
`signoff sim signoff/ludlaneclock.toml loop --corner CORNER`, with the bench's whole CPU
time from `/usr/bin/time` around it and, in the last column, the whole bench in the CI run
of 4613af7. The fit includes model.fit as the model bench's sources stood during these
runs.

| Corner | fit | settling | cycles | whole bench | before (CI run) |
|---|---|---|---|---|---|
| tt | 4.94 | 3.55 | 7.28 | 15.9 | 28.0 |
| ss_hot | 4.79 | 4.93 | 7.56 | 17.4 | 24.8 |
| ff_cold | 7.37 | 5.30 | 9.89 | 22.7 | 35.3 |

The settling run and the transistor cycles are inside their shares at every corner. The
fit is not, and its excess is model.fit and the model's build, which are shared with the
model bench.

The rows' figures of the same runs are given below, with those of the CI run in brackets.

| Figure | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| lock_ps | at most 20 | 0.4357 (0.03018) | 21.25 (5.231) | 0.03996 (4.363) |
| drift_ps | at most 5 | 0.3219 (0.04037) | 4.33 (0.02109) | 0.4508 (0.01606) |
| cycle_errors | 0 | 0 (0) | 0 (0) | 0 (0) |
| start_error_ps | at least 1000 | 1918 (1924) | 1855 (1844) | 1967 (1969) |
| window_errors | 0 | 0 (0) | 0 (0) | 0 (0) |
| spur_dbc | at most -35 | -53.21 (-53.95) | -51.8 (-52.47) | -54.14 (-54.06) |
| power_mw | at most 14 at tt | 10.59 (10.59) | 9.448 | 12.6 |
| model_error_pct | at most 20 | 14.56 (15.1) | 22.48 (19.74) | 15.23 (16.4) |

Two rows fail at ss_hot. lock_corners fails because the step-independent settling run
hunts there (`loop-settling-step.md`, section 5). model_agreement fails with the logic's
choice of pump code 14 at ss_hot, against 13 in the CI run. The settling deck of the same
fit at the old 100 ps step reads 22.11%, so the step change is not its cause.

## 6. Wall time

In CI the three loop corners are the last benches of the spec check to end, so their wall
time sets the spec check's. Three changes shorten it without changing any run's deck or step.

- The fit's ring runs of the chosen band go two at a time, each in a folder of its own.
- The model's Verilator build ran beside model.fit, since it needs no simulation. Section 7
  moved the build to `make build`.
- The transistor free run starts from the fitted lock voltage instead of the settled state
  and runs beside the settling run. The lock and sign runs then start from the settled state
  moved to the transistor loop's lock voltage, vlock plus the free run's frequency error over
  the fitted slope, which is the settled state plus start_correction_mv as before. The bench
  now prints settling_free_cpu_minutes for the two runs together.

The bench at tt took 17.3 minutes of wall time and 22.7 CPU minutes before the changes
(`build/work/prof/loop`) and 13.0 and 20.6 after (`build/work/free_tt`, from a copy of the
sources with the model bench of d28be82), both with other simulations sharing the machine.
Every figure printed the same but the three that depend on the start of the transistor runs,
given below.

| Figure | before | after |
|---|---|---|
| start_correction_mv | -0.2814 | -0.2513 |
| cycles_start_ps | 19.03 | 19.26 |
| spur_dbc | -55.16 | -54.90 |
| offset_start_ps | 518.5 | 518.7 |

## 7. Fit and lead-in

Three changes then cut the bench's CPU time without moving a row's figure.

The model starts the fit with no tuning table. Each band is measured when the model's
calibration first asks for it, and the calibration then runs again from reset
(model.calibrate_measuring). The band search at N = 16 visits three bands at every CI corner
(4, 6 and 7 at tt and ss_hot, 4, 6 and 5 at ff_cold), so five of the eight band runs are left
out, about 25 s of CPU each. The chosen band, code and lock voltage are those of the full
table, since the calibration never reads a band it did not visit (the N = 16 calibration of
the tt fit printed the same lines with all eight tables and with the three that it asked for).

The model binary is built once by `make build` (build/model) beside a SHA-256 of its sources
and build flags, and the model and loop benches refuse a binary whose digest does not match
the sources. Each bench run no longer spends about 30 CPU seconds on its own build.

The transistor runs start the program counter at its terminal count with divclk low, as the
divider bench does, so divclk rises on the first prescaler edge and its first whole period
ends near 21 ns. From its power-up state the counter fell through for about 30 input cycles
and its first edge came near 38 ns, so every run carried about 17 ns more lead-in. The free
run now ends at 48 ns and the lock and sign runs take their anchor from the first divider
edge after 15 ns. At tt the free run's divider edges came at 0.63, 20.75, 40.75 and 60.75 ns.

The bench at ss_hot and ff_cold (`build/work/loop/final_CORNER`) and at tt
(`build/work/loop/counter_tt`, with the model build still inside the bench) printed the
figures below. In brackets are the same bench's figures before the counter start, from
`build/work/loop/lazy_CORNER` (ss_hot, ff_cold) and `build/work/loop/par_tt` (tt). Every other
row figure was the same. The CPU minutes of these runs were taken with up to nine
simulations sharing the machine, so the CI run of the changes gives the comparable figures
(README, section 5).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| model bands measured | 3 (8 in par_tt) | 3 (3) | 3 (3) |
| cycles_start_ps | 18.86 (19.03) | -30.52 (-37.56) | 34.13 (35.91) |
| spur_dbc | -54.08 (-55.16) | -49.72 (-51.43) | -65.43 (-64.5) |
| power_mw | 11.09 (11.08) | 9.939 (9.936) | 13.2 (13.2) |
| lock_ps, settled_error_ps, model_error_pct | 0.1972, 18.23, 6.321 (same) | 5.521, -27.78, 6.153 (same) | 2.119, 33.67, 10.79 (same) |

Three tries on the settling run were measured at tt with the fit of `build/work/prof/loop`
(hand runs of settling_run with signoff's .spiceinit) and not kept.

| Try | Effect |
|---|---|
| device bypass (`bypass=1`) | 25% less CPU over the first 0.4 us, but lock_ps 5.43 ps against 0.197 and settled_error_ps 17.02 against 18.23 over the whole run |
| 1 ns step limit between the edge windows | 40,752 time points against 42,600, lock_ps 0.1937 and settled_error_ps 18.24 |
| breakpoints every 60 ps in the rising windows | the run stopped on a 31.9 ps step at a rising edge, above 25 ps |

Inside a rising window ngspice restarts the step at about a tenth of the last one after each
breakpoint and doubles it, so the 45 ps corners give steps of 2 to 23 ps, 9.6 ps on average.
A wider spacing lets the doubled step pass 25 ps.
