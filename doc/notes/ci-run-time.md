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
