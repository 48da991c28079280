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

## 3. A final run

A final run is made on the pump that lands next, at tt first, with the command below. The
starting error is the rest error that the offset budget gives for that pump, which is its
zero-charge error at code 7 and 0.81 V less about 50 ps of creep (+13 ps for the present
pump). The run is quiet when quiet_move_ps is below 1 and edge_step_ps stays near 5 ps.

```
make loop-full CORNER=tt START=lock CYCLES=120 START_ERROR=<rest error in ps>
```

The trial's first 60 cycles were spent following a creep whose charge fell from 1.26 to
0.51 fC a cycle, and the 3.6 us run on 0d000be still crept by 0.05 to 0.15 ps a cycle between
its steps. With the steps gone, 120 cycles are expected to leave 40 or more quiet cycles at
the end. From the trial's 30.5 CPU minutes for its free run and 70 cycles, with an unmeasured
rise for the breakpoints, the run needs about 60 to 75 CPU minutes with its fit, so it is made
once the pump has changed. Once the vco holds its switched-out band plates the creep goes,
the starting error is the pump's zero-charge error, and about 60 cycles should be enough. The
other corners need their own fit, and their creep was not measured.
