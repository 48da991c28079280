# CI run time on the drawn vco

## 1. Failure

CI must finish within 30 minutes on eight cores, and its benches, corners and faults must
use less than 150 CPU minutes, so that a two-core machine stays inside CI's 120 minutes.
Once every bench simulated the extracted vco, neither held. The runs are listed below, each
on a clean clone with an empty HOME (`bash .ci/run`, wall time from `time`, CPU from the
`times` line that `.ci/run` prints for its children).

| Commit | Change | Wall (min) | CPU (min) |
|---|---|---|---|
| 923b930 | vco drawn, fingers of at most 13.2 um | 49.8 | 295.1 |
| 7e6be57 | parallel fingers merged, mirrored slices, floor bypass | 71.3 | 353.9 |
| 4613af7 | flow and bringup benches added, a drift case on fitted tables | 58.3 | 329.5 |

## 2. Cause

The benches that hold the vco use most of the time. In the run of 4613af7 the loop bench
printed 88 CPU minutes over its three corners, the divider 56, the model bench 51 and the 20
phases samples 23, against 8.8 for the flow bench. In the run of 7e6be57 they printed
105 CPU minutes for the loop bench (fit 10 to 13, settling run 6 to 10 and transistor cycles
15 to 19 a corner), 59 for the divider, 55 for the model bench and 25 for the 20 phases
samples. The faults' 14 minutes of wall time are mostly the model bench rerun at three
corners under the loop filter fault. The drawn ring nodes carry 50 to 56 fF of wire, so the
ring was made four times stronger than its schematic, and every step of every simulation
that holds it evaluates its 230 merged devices and about 1200 wiring capacitors.

Merging the parallel fingers (386 as 230 devices) did not bring the run down. The bench CPU
of the same benches rose between the two runs (divider 19.1 against 15.8 CPU minutes at tt),
and the mirrored slices' three added tracks and the load of the machine are possible causes
that were not separated. The KLU solver gave no gain on a ring deck (20 s of
CPU for 40 ns with either solver). signoff starts the benches in the order of the rows that
use them, not in the order of the `[[bench]]` entries, so listing the loop bench first did
not start it sooner, and the three loop corners started 15 to 20 minutes into the run.

## 3. Fix

Not made. A compact floorplan that cuts the wire on the ring nodes would let the stages
shrink back toward their schematic sizes and shorten every bench that holds the vco. The
item stays in `signoff/pending` as `cpu_budget`.

## 4. Second revision

Each bench was then cut toward the budget table of the architecture's second revision, and
the cuts and their figures are recorded in the notes of the benches
(`doc/notes/divider-cpu-time.md`, `ring-cpu-time.md`, `phases-cpu-time.md`,
`pfd-pump-bias-cpu-time.md`, `model-cpu-time.md`, `loop-cpu-time.md`,
`logic-flow-cpu-time.md`). The main ones are listed below.

| Bench | Change |
|---|---|
| divider | prescaler clocked from a copy of the vco's divider buffer, driven by the ring node's measured edge |
| ring | step limit from each band's own top, KLU |
| phases | shorter runs at 100 steps a period with cubic crossings, KLU |
| pfd | fine steps only through windows around the edges, KLU |
| model | PFD fit at a 10 ns period, KLU in every transient, run-time library built without optimization |
| loop | settling run with breakpoints at the edges and 0.5 ns between them, 70 ns free run, six-cycle sign run |
| flow | one thread, a tenth of met1 left free in global routing |
| logic | one process a case, so the bench's build shrinks |
| extracted vco | coupling capacitors under 0.1 fF lumped to vss |

Two runs of CI on a clean clone followed, listed below. The first ran on the working tree
before the pump's dummy nodes were split, with other simulations sharing the machine, and
failed lock_corners and model_agreement at ss_hot, where the settling run, no longer held
by its step, showed the loop hunting (`doc/notes/loop-settling-step.md`). The second ran on
commit a2e975d with the pump of `doc/notes/pump-dummy-nodes.md` and nothing else on the
machine.

| Run | Wall (min) | CPU (min) | Rows |
|---|---|---|---|
| working tree, shared dummy node | 41.1 | 163.4 | lock_corners and model_agreement missed at ss_hot |
| a2e975d | 33.5 | 158.3 | every row met but jitter, which is listed |
| 5ea9e1c, the code of a2e975d | 33.9 | 168.1 | as a2e975d |

The run of a2e975d is 8.3 CPU minutes over 150, and the same code read 168.1 in the next run, and 3.5 minutes over the 30-minute aim. The
ring bench takes twice its budget, and the model bench runs six times in all (three corners
and the loop filter fault's three), so it costs about 39 CPU minutes. The item stays in
`signoff/pending` as `cpu_budget`. The compact floorplan, which lets the ring's stages
shrink back toward their schematic sizes, would shorten every bench that holds the vco.

## 5. Third round and the machine's share

The loop bench then fitted only the bands that its calibration visits, the model binary was
built once by `make build`, the transistor runs started the divider's counter at its terminal
count, the divider bench stepped its band 0 run from breakpoints at the clkdiv edges, and the
model bench built its binary as one file and ran its pfd sweep at an 8 ns period
(`loop-cpu-time.md` sections 6 and 7, `model-cpu-time.md` sections 6 and 7,
`divider-cpu-time.md` section 6). Run alone beside the unchanged benches, each of these took
less CPU than before, and the loop bench's rows kept their figures. CI was then run once more
on a clean clone.

| Run | Wall (min) | CPU (min) | Rows |
|---|---|---|---|
| 647855c | 36.3 | 186.1 | every row met but jitter, which is listed |
| f7ecccc, the benches of 647855c | 33.3 | 171.3 | as 647855c |

The sum rose, although the changed parts took less time than before and the benches that
were not changed rose with them (flow 4.7 to 6.8, bringup 1.0 to 1.7, phases 6.2 to 7.4 and
ring 20.6 to 28.2 CPU minutes). The cause is the machine's share of work among its cores.
After the run, on the idle machine, the first 0.2 us of the tt settling deck was run alone and
then as four, six and eight copies at once.

| Copies at once | CPU seconds of each copy |
|---|---|
| 1 | 26.3 |
| 4 | 32.2 to 40.5 |
| 6 | 38.6 to 49.2 |
| 8 | 35.6 to 48.5 |

A CPU second of this machine therefore holds 1.35 to 1.85 times fewer steps of a deck when
eight simulations share it, as they do through most of CI's spec check, and the factor moves
from run to run with the load of the host. The same code read 158.3 and 168.1 CPU minutes in
two runs, and the smaller solver work of 647855c read 186.1 and, at f7ecccc, 171.3. Against the 150-minute budget
the benches' work must then fall to about 80 to 110 CPU minutes of runs made alone, against
about 100 to 115 now. The wall time also rose, because the ring benches hold three slots for
10 to 15 minutes at the start and the ff_cold loop bench had to wait 8.3 minutes for a slot.
The item stays in `signoff/pending` as `cpu_budget`.

## 6. Run of c0b02a0

The CI run of commit c0b02a0 on a clean clone, with the cascoded pump, the model's pump fitted
to the charge per cycle and the pfd bench's finer counted cycles, took 16.3 minutes on eight
cores and 83.7 CPU minutes, with every row met but jitter (listed). The benches' own CPU
figures are given in the README, section 5. The benches that did not change since the run of
f7ecccc took fewer CPU minutes by the factors below, and the benches that changed do more
work than they did there.

| Bench, all corners | f7ecccc | c0b02a0 | Ratio |
|---|---|---|---|
| ring | 25.5 | 9.5 | 2.7 |
| divider | 10.8 | 4.1 | 2.6 |
| phases | 8.2 | 3.6 | 2.3 |
| flow | 5.7 | 3.1 | 1.8 |

The sum therefore fell because the machine that ran it gives more work to a CPU second, not
because of a cut in the benches. The run meets the 150 CPU minutes and the 30-minute aim, and
`cpu_budget` left `signoff/pending` with it. On a machine of the earlier runs' speed the same
benches would be expected near 170 CPU minutes again, which is an estimate from the ratios
above and not a run. The first 0.2 us of the settling deck of section 5 was not timed again
here, because the deck has changed since (breakpoints on every edge). A second run on a clean clone of
commit df9ea7b, whose benches share code without changing their figures, printed the same
rows in 16.7 minutes and 77.1 CPU minutes.

## The CI run of 781157b

The CI run of commit 781157b on a clean clone, the first on the second revision of the
ring's current, took 46.5 minutes on eight cores and 242.0 CPU minutes (239.3 user and 2.6
system) against 150. Its benches printed: loop 22.0 to 25.9 CPU minutes a corner, model 11.6
to 15.4 and 8.8 to 10.1 again under the loop filter fault, ring 12.6 to 16.4, divider 2.9 to
3.1, phases 11.8 over its 20 samples, flow 7.6 and bring-up 1.9. The extracted netlist holds
306 devices and 472 lumped wiring capacitors against 230 before, the slower bands lengthen
the holds of the ring and model benches, the ring bench adds its temperature and supply runs
(2.5 to 3.0 CPU minutes a corner), and the phases bench waits 12 cycles at 800 MHz. No bench
was cut for this ring yet, and `cpu_budget` is back in `signoff/pending`.
