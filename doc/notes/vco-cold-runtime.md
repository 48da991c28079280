# Ring bench run time at ff_cold

## 1. Failure

The ring bench takes 2.5 minutes at tt and 2.2 minutes at ss_hot, inside its 3 minute
budget, and 9.6 minutes at ff_cold.

## 2. Cause

At ff_cold every time step needs about 11 Newton iterations and one step in six is
rejected, against about 5 iterations and one step in eleven at tt. A 60 ns run of band 0
was repeated three ways to find the source. With the ff models at 27 C it took 4.9
iterations a step. At -40 C with the eight sampler loads replaced by 40 fF capacitors it
took 4.1. The slow convergence therefore comes from the lane sampler load (subcircuit
sampler_load) at -40 C, not from the vco.

## 3. Status

Not fixed. The bench keeps the sampler load unchanged, since it is the lanes' own load, and
no solver option that was run (gmin 1e-10, rshunt 1e10) helped. The ff_cold run stays over
budget until the sampler load converges faster at -40 C.

## Later change

On the drawn vco the ring bench takes 5.5 to 8.5 CPU minutes a corner, with the step limit
set from each band's own top (`doc/notes/ring-cpu-time.md`).
