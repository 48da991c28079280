# CPU time of the flow, logic, bring-up and osc benches

## 1. Design

The flow bench synthesizes, places and routes the control logic in the stock OpenROAD flow and
times the routed design with OpenSTA at the slow and fast Liberty views. The logic bench lints
the logic, runs the Icarus reset test and builds the logic with the real-number model in
Verilator once, then runs 21 cases from that build. The bring-up bench builds its C++ harness
around the model once and runs 14 cases. The osc bench runs band 7 of the drawn vco at
vctrl 1.30 V with its loads, once a corner. The fault logic_search_recount reruns the logic
bench once. CI's budget gives these four benches and the faults other than the loop filter's
12 CPU minutes in all.

The CPU minutes of a bench are the user and system time of the whole `signoff sim` command
from `/usr/bin/time`, with the other benches of the checkout running on the same machine. The
load varied, and the unchanged bring-up bench read 1.66 and 1.06 CPU minutes an hour apart, so
each comparison below names the runs it takes.

## 2. Flow

### 2.1 Where the time goes

The unchanged bench was run with
`signoff sim signoff/ludlaneclock.toml flow --out build/work/flow/flow_before -j 1`. It used
11.28 CPU minutes, and the stage logs give the split below.

| Stage | CPU s |
|---|---|
| synthesis | 18.6 |
| floorplan | 12.8 |
| placement | 34.6 |
| clock tree | 12.1 |
| global routing (86 s of pin access) | 119.8 |
| detailed routing | 415.6 |
| fill and final report | 17.4 |

The detailed router's passes took 126, 119, 106 and 40 s and left 563, 199, 189 and 18
violations, and a last pass of under a second left none. Global routing had put 36% of met1 and 40% of met2 to use and under 5% of
met3 and met4, and 271 of the 563 violations of the first pass were met1 shorts. Every pin of
the kit's cells is reached on met1, which also carries the rails.

### 2.2 Changes

Global and detailed routing were rerun alone on the placed design of that run, one run at a
time. Their CPU time and the violations left after each pass are given below.

| Run | Global routing (s) | Detailed routing (s) | Violations after each pass |
|---|---|---|---|
| two threads (the unchanged bench) | 119.8 | 415.6 | 563, 199, 189, 18, 0 |
| one thread | 81.8 | 259.9 | 563, 199, 189, 18, 0 |
| one thread, met1 adjustment 0.7 | 65.9 | 131.6 | 331, 54, 38, 0 |
| one thread, met1 adjustment 0.9 (kept) | 67.7 | 122.9 | 332, 19, 14, 0 |
| one thread, met1 0.9 and met2 0.4 | 68.3 | 125.0 | 331, 28, 13, 0 |

One thread gave the same routes for about two thirds of the CPU time, so `flow/flow.py` runs
the flow on one thread. `flow/global_route.tcl` leaves global routing a tenth of met1 before it
runs, and the horizontal runs move to met3. The padding of two free sites and the cells kept out
for pin access are unchanged, because pin access still takes 47 s of the bench.

### 2.3 Result

The changed bench was run with
`signoff sim signoff/ludlaneclock.toml flow --out build/work/flow/flow_after -j 1`. The figures
of both runs are given below.

| Figure | Limit | Before | After |
|---|---|---|---|
| setup_slack_slow_ns | | 0.6472 | 0.6335 |
| hold_slack_slow_ns | | 0.2716 | 0.2852 |
| setup_slack_fast_ns | | 3.9062 | 3.8997 |
| hold_slack_fast_ns | | 0.1192 | 0.1224 |
| setup_slack (ns) | at least 0 | 0.6472 | 0.6335 |
| hold_slack (ns) | at least 0 | 0.1192 | 0.1224 |
| route_violations | at most 0 | 0 | 0 |
| drc_markers, antenna_violations | | 0, 0 | 0, 0 |
| cells, cell_area_um2 | | 1961, 17042.6 | 1958, 17032.6 |
| die (um), utilisation_pct | | 230.06 by 230.06, 33.2 | 230.06 by 230.06, 33.2 |
| CPU minutes | 5 | 11.28 | 4.47 |

The changed run used 65.7 s of global routing, 120.3 s of detailed routing and 68 s for the
other stages. Its wall time was 4.6 minutes.

## 3. Logic

### 3.1 Where the time goes

The unchanged bench was run with
`signoff sim signoff/ludlaneclock.toml logic --out build/work/flow/logic_before -j 1`. It used
5.10 CPU minutes, of which the Verilator build took 234 s of wall time and the 21 cases 32 s.
Verilator inlines every task at each call, so the bench's one initial block became a
coroutine of 74,100 lines of C++, which g++ took about three minutes to compile. The task
settle with its replay of the counts was called at about 45 places, and the two-wire tasks at
about 50.

### 3.2 Changes

The bench was built alone (`verilator --binary` with the bench's flags, one job) in each form
below.

| Form | Build CPU (s) | Outcome |
|---|---|---|
| unchanged | about 230 | |
| every function kept apart (`-fno-inline-funcs`, `-Wno-IMPURE`) | 32 | wrong, see below |
| each case in a process of its own | 146 | |
| settle in one process | 152 | |
| both | 88 | |
| both, and register access in one process (kept) | 42 | |

Verilator reports a non-inlined task that touches signals outside it as unsupported
(IMPURE). With the warning silenced, the whole bench built in 32 s, but four cases failed 8
checks (gain_equal, gain_range, retry and retry_failed) and the channel codes moved, so that
form was dropped. The kept form runs each case, settle and the register access tasks in
processes of their own and hands over with named events. It needs no unsupported feature.
`benches/logic.py` checks before the build that every case is in the bench's dispatch and has
its process, because a listed case without one would wait forever.

### 3.3 Result

The changed bench was run with
`signoff sim signoff/ludlaneclock.toml logic --out build/work/flow/logic_final -j 1`. Every
case log and every printed figure was the same as in the unchanged run, with 21 cases,
0 failures, 0 reset unknowns, 0 lint warnings and the listed miss drift_fitted kept out of the
count. The unchanged bench was run once more from a copy of the checkout, on the same load
as the changed runs. The CPU minutes of the runs are given below.

| Run | CPU minutes |
|---|---|
| unchanged, first run | 5.10 |
| unchanged, second run | 3.42 |
| changed, final run | 1.25 |
| changed, two earlier runs of the same code | 1.23, 1.45 |

The fault logic_search_recount was applied to a copy of the checkout and the changed bench was
run there with `python3 benches/logic.py`. It gave 175 failures in 19 cases.

## 4. Bring-up

The bench was not changed. It used 1.66 CPU minutes at tt
(`signoff sim signoff/ludlaneclock.toml bringup --out build/work/flow/bringup_before -j 1`)
and 1.06 an hour later on a lighter load, with the same 14 cases, 0 failures and figures. On
the lighter load its compile took about 34 s, of which the model took 15 s, Verilator's
runtime library and precompiled headers 24 s and the harness 2.4 s, and its cases took 17 s.
The harness is already built once, and none of its own files holds a significant part of
the time.

## 5. Osc

The deck takes 9.5 s to read the extracted netlist and find its operating point, and then
1.13 s for each nanosecond of transient at the 12 ps step limit. The ring settles within
0.05% by 3 ns and then creeps up about 0.1% in 20 ns. The transient was therefore cut from
30 to 17 ns and the count moved from the last 20 ns to 5 to 17 ns, which reads 0.04 to 0.11%
lower, on the safe side of the minimum. The step limit keeps 50 points a cycle at ff_cold.
The runs used `signoff sim signoff/vco.toml osc --corner CORNER --out build/work/flow/osc_CORNER_after -j 1`,
and `osc_CORNER_before` for the unchanged bench. They are given below.

| Corner | fmax_drawn before (MHz) | After (MHz) | Limit | CPU s before | CPU s after |
|---|---|---|---|---|---|
| tt | 1175.9 | 1175.2 | at least 800 | 43.9 | 27.5 |
| ss_hot | 996.2 | 995.1 | at least 800 | 43.4 | 27.8 |
| ff_cold | 1421.9 | 1421.4 | at least 800 | 52.9 | 29.0 |

## 6. Sum

The four benches and the logic fault's rerun come to about 4.5 + 2 x 1.3 + 1.1 to 1.7 + 1.4,
or 9.6 to 10.2 CPU minutes, which leaves about 2 minutes of the 12 for the bias fault's
three corners.
