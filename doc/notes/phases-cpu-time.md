# Phases testbench run time

## 1. Design

The phases testbench runs the extracted vco with the bias block, one sampler load on each
of ph0 to ph7 and 10 fF on clkdiv, once near 400 MHz (band 0) and once near 800 MHz
(band 6) for each mismatch sample. Each run starts from the kick on ring node 0, holds one
band and vctrl, and reads the spacings from the mid-supply crossings of ph0 to ph7. The
band and vctrl search is unchanged. It accepts the first run within 3% of the target and
otherwise moves vctrl along the tuning slope, so most samples need one run at each
frequency. Both targets and the definition of a spacing (mean delay from an edge of phk to
the next edge of phk+1, as a share of the period) are kept.

The run settings before and after the change are given below.

| Setting | Before | After |
|---|---|---|
| Periods before the measured ones | 6 | 3 at 400 MHz, 5 at 800 MHz |
| Measured periods | 4 | 2 |
| Periods after the measured ones | 2 | 1.5 |
| Step limit | 1/200 of the target period | 1/100 of the target period |
| Crossing time | straight line between the two nearest samples | cubic through two samples on either side |
| Record at 400 and 800 MHz | 30 and 15 ns | 16.25 and 10.625 ns |

## 2. Where the time goes

The 20 samples at tt took 23.15 CPU minutes, 1.16 a sample. Every time point of both runs
is set by the step limit, and none is rejected, so the CPU time follows the number of
points and the Newton iterations at each. Netlist loading and the operating point cost
about 3 s a run. The solver counts of sample 9 at tt are given below, from `rusage all`
added to the testbench's own decks of each version and run with signoff's .spiceinit.

| Run | Time points | Transient iterations | All iterations | CPU s |
|---|---|---|---|---|
| 400 MHz, before | 2,408 | 8,711 | 9,208 | 33.0 |
| 800 MHz, before | 2,407 | 7,956 | 8,466 | 20.6 |
| 400 MHz, after | 660 | 2,799 | 3,296 | 12.1 |
| 800 MHz, after | 858 | 3,419 | 3,929 | 11.2 |

A time point takes 4.0 to 4.2 iterations at 100 steps a period against 3.3 to 3.6 at 200.
The CPU time of a deck moves by up to half with the load of the machine (800 MHz decks of
2,407 points took 20.6 to 31.5 s), so the counts are the better measure.

## 3. Accuracy

The decks of this section are those of seeds 1, 2 and 9 at tt on the extraction that
preceded the lumping of the sub-femtofarad wiring capacitors, run by hand with signoff's
.spiceinit.

After the kick the ring needs a few periods to reach its spacings. At 800 MHz (band 6,
with six capacitors of each node switched out) a spacing moves by up to 0.08 degree from
the fourth period to the fifth, 0.02 degree from the fifth to the sixth and about 0.01
degree a period after that, which is the slow drift of the floating bottom plates
described in the note on vco phase spacing. At 400 MHz (band 0) every spacing has settled
within 0.02 degree by the third period (seed 2).

At 100 steps a period the straight line between two samples moves the spacing of a
single period by up to 0.04 degree, because each phase's crossings fall at another place
between the samples. A cubic through the two samples on either side of the crossing
removes most of that error. The table gives the largest difference of any adjacent
spacing from the testbench before the change (200 steps, straight line, periods 7 to 10),
over the three seeds.

| Run | 400 MHz (deg) | 800 MHz (deg) |
|---|---|---|
| 100 steps, straight line, periods 7 to 10 | 0.034 | 0.027 |
| 100 steps, cubic, periods 7 to 10 | 0.018 | 0.011 |
| 100 steps, straight line, periods after the change | 0.029 | 0.043 |
| 100 steps, cubic, periods after the change | 0.016 | 0.025 |

The measured periods are periods 4 and 5 at 400 MHz and 6 and 7 at 800 MHz. A run at
50 steps a period moved a spacing by more than 0.1 degree (seed 2, 800 MHz) and was not
used.

At 100 steps the simulated ring also runs 0.05% slower than at 200 steps (0.20 MHz at
400 MHz and 0.43 MHz at 800 MHz, seeds 1 and 9, same record). A sample whose first run
lands within that distance of the 3% edge of the search therefore takes the other branch
of the search, and reads its spacing at another band or vctrl.

## 4. Results

Both versions were run with `signoff sim signoff/ludlaneclock.toml phases --corner tt
--samples 20 -j 1` on the present extraction, one after the other. The figures of each
sample are given below in degrees, before and after the change, with the runs that the
search needed at 400 and 800 MHz.

| Sample | spacing_400 before | after | spacing_800 before | after | fall_spacing_400 before | after | fall_spacing_800 before | after | Runs before | Runs after |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.070 | 1.068 | 1.527 | 1.539 | 1.906 | 1.903 | 3.399 | 3.384 | 1, 1 | 1, 1 |
| 2 | 1.439 | 1.438 | 2.047 | 2.035 | 0.541 | 0.545 | 1.275 | 1.261 | 1, 1 | 1, 1 |
| 3 | 1.909 | 2.073 | 2.582 | 2.565 | 2.985 | 3.232 | 4.035 | 4.033 | 1, 2 | 2, 2 |
| 4 | 1.252 | 1.276 | 1.873 | 1.882 | 2.062 | 2.069 | 2.874 | 2.856 | 1, 2 | 1, 2 |
| 5 | 1.749 | 1.739 | 1.964 | 1.965 | 1.835 | 1.830 | 2.246 | 2.233 | 1, 1 | 1, 1 |
| 6 | 0.640 | 0.660 | 0.794 | 0.785 | 1.443 | 1.447 | 2.439 | 2.424 | 1, 1 | 1, 1 |
| 7 | 1.812 | 1.804 | 1.974 | 1.971 | 1.614 | 1.615 | 2.267 | 2.252 | 1, 1 | 1, 1 |
| 8 | 1.843 | 1.834 | 2.502 | 2.493 | 1.426 | 1.425 | 2.046 | 2.039 | 1, 1 | 1, 1 |
| 9 | 2.284 | 2.278 | 2.982 | 2.975 | 1.938 | 1.940 | 2.960 | 2.943 | 1, 1 | 1, 1 |
| 10 | 1.794 | 1.788 | 2.467 | 2.460 | 0.636 | 0.639 | 1.306 | 1.300 | 1, 1 | 1, 1 |
| 11 | 2.163 | 2.153 | 2.322 | 2.313 | 2.539 | 2.528 | 3.458 | 3.445 | 1, 1 | 1, 1 |
| 12 | 2.177 | 2.178 | 2.622 | 2.615 | 2.289 | 2.288 | 2.884 | 2.870 | 1, 1 | 1, 1 |
| 13 | 1.803 | 1.807 | 1.889 | 1.877 | 1.854 | 1.854 | 2.577 | 2.556 | 2, 2 | 2, 2 |
| 14 | 1.783 | 1.764 | 1.766 | 1.747 | 2.105 | 2.102 | 3.337 | 3.319 | 1, 1 | 1, 1 |
| 15 | 1.594 | 1.573 | 2.168 | 2.160 | 1.418 | 1.416 | 2.050 | 2.045 | 1, 1 | 1, 1 |
| 16 | 1.514 | 1.504 | 1.836 | 1.843 | 1.763 | 1.761 | 2.838 | 2.824 | 1, 1 | 1, 1 |
| 17 | 1.328 | 1.338 | 1.744 | 1.736 | 1.447 | 1.449 | 2.558 | 2.546 | 1, 1 | 1, 1 |
| 18 | 1.521 | 1.533 | 2.392 | 2.398 | 2.549 | 2.545 | 3.334 | 3.318 | 1, 1 | 1, 1 |
| 19 | 1.782 | 1.780 | 2.338 | 2.327 | 1.484 | 1.479 | 2.405 | 2.397 | 1, 1 | 1, 1 |
| 20 | 1.217 | 1.237 | 2.055 | 2.056 | 1.752 | 1.746 | 2.597 | 2.580 | 1, 1 | 1, 1 |

Rows spacing_400 and spacing_800 (at most 3 degrees, worst of 20 samples) read 2.284 and
2.982 degrees before and 2.278 and 2.975 degrees after, both from sample 9. Apart from
sample 3 at 400 MHz, every figure moved by 0.024 degree or less and every adjacent spacing
by 0.032 degree or less. The falling-edge figure at 800 MHz reads about 0.015 degree lower
in every sample.

Sample 3 is the exception at 400 MHz. Its first run at band 0 and 0.945 V read 388.07 MHz
before and 387.89 MHz after, against the 388.0 MHz edge of the search, so the search ran
again at band 1 and 0.8469 V (393.82 MHz), where the sample reads 2.073 degrees on rising
edges. The record of the first run, measured with the present code at band 0 and
0.945 V, reads 1.916 and 2.982 degrees on rising and falling edges, against 1.909 and
2.985 before. The spacing is therefore measured the same, and the sample moved only
because its first run lies 0.02% inside the edge of the search's window.

The testbench after the change was run twice, and both runs printed the same figures in
every sample. The CPU time of the 20 samples is given below, from `/usr/bin/time` around
the signoff command and as the sum of the phases_cpu_minutes that the testbench prints.

| Run | CPU minutes | Sum of phases_cpu_minutes | CPU minutes a sample |
|---|---|---|---|
| before | 23.15 | 22.78 | 1.16 |
| after, first run | 9.77 | 9.43 | 0.49 |
| after, second run | 8.48 | 8.13 | 0.42 |

Samples that need one run at each frequency take 0.32 to 0.48 CPU minutes, and those
with a second run 0.65 to 1.02. The regenerated extraction moved sample 9 from 2.277 and
2.958 degrees to 2.284 and 2.982 degrees in the testbench before the change, so row
spacing_800 is now met by 0.018 degree.

The rows hold the testbench at tt only. As a check of the shorter runs at another
corner, the testbench after the change was run with `signoff sim
signoff/ludlaneclock.toml phases --corner ss_hot --samples 2 -j 1`, and the testbench
before the change on the same headers and cells with signoff's .spiceinit. Both reached
400 MHz in band 1 and 800 MHz in band 7 in two runs each, and read the figures below in
degrees.

| Sample | spacing_400 before | after | spacing_800 before | after | Largest change of an adjacent spacing | phases_cpu_minutes before | after |
|---|---|---|---|---|---|---|---|
| 1 | 1.304 | 1.309 | 2.127 | 2.149 | 0.032 | 1.34 | 0.54 |
| 2 | 1.477 | 1.473 | 2.147 | 2.127 | 0.035 | 1.41 | 0.59 |

The second run's vctrl differs by 0.3 to 0.5 mV between the versions, because it follows
from the first run's frequency. The testbench was not run at ff_cold.
