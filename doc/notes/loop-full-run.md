# Whole transistor loop run

## 1. Design

`make loop-full` runs the loop with every block on transistors (the drawn vco extracted with
capacitance only, the other blocks as schematics) at one corner, through `benches/full.toml`,
which is kept out of CI. It first fits the band, lock voltage, slope and pump code with the
bench's own band search, then runs the whole loop in one transient at a 25 ps step limit.
The run can start in either of two ways, chosen by the make variable START.

| START | Start of the run | Rows it can judge |
|---|---|---|
| step (default) | Every filter node at the fitted lock voltage, the counter from its power-up state, and the first judged reference edge 2 ns ahead of the divider | lock_typical, settle, phase_step, lock_window, spur, power |
| lock | A free run with the PFD held off (48 ns) gives the transistor divider's frequency and edge times. Every filter node starts at the fitted lock voltage moved by that frequency error over the fitted slope, the counter at its terminal count (`counter_start`), and the first judged reference edge START_ERROR ps ahead of the divider | lock_typical, settle, spur, power |

The start near lock is the one that the transistor cycles of the loop bench use, without the
settling run, because every filter node of a settled loop sits at the same voltage apart from
its ripple. CYCLES sets the number of reference cycles after the first judged edge (105 by
default), and START_ERROR must lie within 300 ps of zero. The start near lock places
breakpoints 10 ps apart from 0.55 ns before to 0.9 ns after every judged reference edge and
prints the longest step at a rising clock edge as edge_step_ps, because a 25 ps step misplaces
the pump's charge enough to move the phase by 8 to 17 ps (note "Static phase offset of the
loop", section 4.3). The start from a step keeps the 25 ps step limit alone.

Neither start prints cycle_errors or model_error_pct, which belong to the loop bench's two
runs, and the start near lock prints no start_error_ps or window_errors either. signoff
reports those rows as not measured, and the target ends with an error status. The time-out
of the run in `benches/full.toml` is 180 minutes.

Both starts print the figures below for the last 20 reference cycles, besides the loop rows'
figures, and write the phase error and net filter charge of every whole cycle to
`charge.csv` beside `lock.csv`. The charge comes from the run's own filter nodes, so it holds
every charge that reaches C1, C2 and C3, whether from the pump or from the vco's input.

| Figure | Meaning |
|---|---|
| quiet_move_ps | Largest change of the phase error from one cycle to the next, over the last 20 cycles (20 changes) |
| quiet_mean_ps | Mean phase error over the last 20 cycles |
| quiet_charge_fc | Net charge into the filter's capacitors a cycle (C1, C2 and C3 of the loop algebra) |

A loop is taken as quiet when quiet_move_ps is below 1 ps. The phase error is divclk minus
refclk at their 0.9 V crossings, positive with the divider late, as in every loop figure.

Example, a start near lock at tt with the first error at -10 ps and 70 cycles:

```
make loop-full CORNER=tt START=lock CYCLES=70 START_ERROR=-10
```

## 2. Trial run near lock

One run at tt was made on the present pump, before the breakpoints were added, with the
command below (the same run as `make loop-full CORNER=tt START=lock CYCLES=70
START_ERROR=-10`, into another folder).

```
signoff sim benches/full.toml loop --corner tt -D start=lock -D cycles=70 -D start_error=-10 --out build/work/full_lock_tt -j 1
```

It printed the figures below. The fit and the free run are those of section 1, and
`charge.csv` was written afterwards from the run's waveforms by the bench code of this note.

| Figure | Value |
|---|---|
| lock_band, pump_code | 7, 7 |
| lock_vctrl, kvco_mhz_per_v | 0.8121 V, 926.3 MHz/V |
| free_mhz, start_vctrl | 800.1 MHz, 0.812 V |
| first_error_ps | -9.471 |
| lock_ps | 8.853 |
| drift_ps | 25.37 |
| quiet_move_ps | 5.301 |
| quiet_mean_ps | 3.366 |
| quiet_charge_fc | -0.6819 |
| spur_dbc | -53.55 |
| output_mhz | 799.9 |
| power_mw | 10.40 |
| fit_cpu_minutes, full_cpu_minutes | 3.36, 30.5 |

The start worked. The first error was -9.5 ps, 0.5 ps from the one asked for, and no cycle
shows the 1.25 ns jump of a miscounted divider period. The error then fell to -72.2 ps at
cycle 19 while the filter lost 1.26 fC a cycle, rose to -22 ps by cycle 51 as that loss
fell, crossed to +17.1 ps by cycle 63 with its largest move of 5.3 ps (cycle 53 to 54), and stayed at +17.6 to +17.9 ps
over cycles 64 to 69, moving 0.49 ps a cycle or less while the filter lost 0.50 to 0.52 fC a
cycle. The last 20 cycles therefore hold the crossing and do not meet the 1 ps criterion,
while the last six do. Where the loop rests and why is set out in the note "Static phase
offset of the loop".

## 3. Long run near lock

The long run at tt was made on the pump with its own dummy nodes, cancel banks and trimmed
replica buffer, the filter of C1 35 pF and R1 14 kOhm, and the breakpoints of section 1
(the circuits of commit 6597da7), with the command below.

```
make loop-full CORNER=tt START=lock CYCLES=120
```

The bench's own fit chose band 7 and code 11 (16.5 uA), where the trial had code 7 with the
earlier filter. It printed the figures below.

| Figure | Value |
|---|---|
| lock_band, pump_code | 7, 11 |
| lock_vctrl, kvco_mhz_per_v | 0.8121 V, 926.3 MHz/V |
| design_bw_mhz, design_pm_deg | 2.087 MHz, 72 deg (before the PFD's sampling lag) |
| free_mhz, start_vctrl | 800.1 MHz, 0.812 V |
| first_error_ps, edge_step_ps | -9.351, 5.328 |
| lock_ps, drift_ps | 8.799, 3.417 |
| quiet_move_ps | 4.23 |
| quiet_mean_ps | -22.5 |
| quiet_charge_fc | -0.2552 |
| spur_dbc | -48.11 |
| output_mhz, power_mw | 800, 10.44 |
| fit_cpu_minutes, full_cpu_minutes | 1.45, 34.8 |

The run is not quiet. Over its last 20 cycles the error changes by 1.6 ps a cycle on
average and by 4.23 ps at most, and it still rises, from -26.9 ps at cycle 100 to -23.7 ps
at cycle 119. The table below gives the mean error and net filter charge of stretches of
the run from `charge.csv`, with the charge over the pump current of code 11.

| Cycles | Mean error (ps) | Net charge a cycle (fC) | Charge over 16.5 uA (ps) | Difference (ps) |
|---|---|---|---|---|
| 0 to 9 | -73.6 | -0.942 | -57.1 | -16.5 |
| 10 to 29 | -142.2 | -2.002 | -121.4 | -20.8 |
| 30 to 59 | -84.4 | -1.154 | -69.9 | -14.5 |
| 60 to 89 | -47.9 | -0.545 | -33.0 | -14.9 |
| 90 to 119 | -26.8 | -0.302 | -18.3 | -8.5 |

The motion comes from the vco's creep. The ring's frequency keeps rising at a fixed vctrl
while its switched-out band plates float (`vco_band_plates` in `signoff/pending`), so the
filter must lose charge every cycle to hold the frequency, and vctrl falls by about 0.8 mV a
microsecond after cycle 30. The pump gives that charge only at a phase error of the charge
over its current, so the error follows the creep. It fell to -151.8 ps at cycle 16 where the
creep took 2 fC a cycle, and rises as the creep slows, resting about 15 ps below the charge
over the current throughout. Read from these figures, and not from a sweep of its own, that
difference is the zero-charge error of the pump at code 11 and 0.81 V with the divider's
real edge, and it lies within pfd_offset's 20 ps.
A run long enough to be quiet needs the creep to end, which the held band plates of the
ring's next revision bring. The run was not repeated at ss_hot or ff_cold.
