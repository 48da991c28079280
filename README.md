# ludlaneclock

Ludlaneclock is the clock IP of a four-lane serial receiver on SKY130 at 1.8 V. It is an
integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 2P + S (N = 8 to 16)
and gives eight phases 45 degrees apart, 400 to 800 MHz in 50 MHz channels, to the lanes'
samplers. Its divider is a TSPC pulse-swallow counter around a dual-modulus 2/3 prescaler.
Every analog block is a hand-written SPICE subcircuit of kit devices under `analog/`.

```
 refin -- 50 ohm --> refbuf --> pfd -- up/dn --> chargepump --> loopfilter -- vctrl --> vco --> ph[7:0] --> lanes
                       |         ^   '-- lockwin                ^ code[5:0]    ^ preset, sel    |  ^ band[2:0]
                       |         '---- divclk <-- swallow <-- prescaler <-- clkdiv buffer ------'
                       '-- refclk --> control logic (not built yet)
 bias --> ibias_cp, ibias_vco, vcal_lo, vcal_mid, vcal_hi
```

## 1. Results

Every figure below was printed by the sign-off run of CI (`signoff run
signoff/ludlaneclock.toml` in `.ci/run`) on the schematic netlists, with junction areas and
estimated wire loads. No layout is drawn yet, and no figure comes from the model, which is
not built yet. A row marked open is listed with its reason in `signoff/pending`.

The table below gives the rows of the specification that the built benches measure.

| Row | Limit | tt | ss_hot | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|
| range_low (MHz) | at most 400 | 267.7 | 236.5 | 311.0 | ring | met |
| range_high (MHz) | at least 800 | 1147.1 | 991.9 | 1350.5 | ring | met |
| band_overlap (%) | at least 10 | 65.8 | 38.8 | 77.8 | ring | met |
| divider_count | 0 | 0 | 0 | 0 | divider | met |
| bias_startup (us) | at most 5 | 0.170 | 0.160 | 0.176 | bias | met |
| lock_typical (ps) | at most 20, tt | 14.12 | | | loop | met |
| lock_corners (ps) | at most 20 | 14.12 | 41.62 | 6.25 | loop | open at ss_hot |
| phase_step (ps) | at least 1000 | 1915 | 1854 | 1970 | loop | met |
| lock_window | 0 | 0 | 0 | 0 | loop | met |
| spur (dBc) | at most -35 (stretch -45) | -52.1 | -49.7 | -56.7 | loop | met, stretch met |
| power (mW) | at most 14, tt | 3.44 | 3.15 | 3.67 | loop | met |

The project's own block rows are listed in the next table.

| Row | Limit | tt | ss_hot | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|
| band_span_cal | at least 1.28 | 1.339 | 1.259 | 1.430 | ring | open at ss_hot |
| pfd_late, pfd_early (flags in 5 cycles) | at least 5 | 5, 5 | 5, 5 | 5, 5 | pfd | met |
| pfd_locked | 0 | 0 | 0 | 0 | pfd | met |
| pfd_disabled | 0 | 0 | 0 | 0 | pfd | met |
| pfd_dead_zone (ps) | at least 300 | 466.8 | 657.0 | 356.1 | pfd | met |
| pfd_pair_skew (ps) | at most 50 | 19.3 | 30.3 | 12.7 | pfd | met |
| pfd_gain (%) | -5 to 5 | -1.79 | -1.77 | -1.35 | pfd | met |
| pump_mismatch (%) | at most 10 | 1.81 | 2.99 | 2.99 | pump | met |
| pump_leakage (nA) | at most 10 | 0.001 | 0.011 | 0.001 | pump | met |
| preset_settling (us) | at most 1 | 0.727 | 0.864 | 0.621 | pump | met |

The loop run's lean fit chose band 6 at 0.914 V and pump code 11 at tt (Kvco 587 MHz/V),
band 7 at 0.635 V and code 30 at ss_hot (220 MHz/V), and band 6 at 0.814 V and code 9 at
ff_cold (721 MHz/V). The ring's Kvco near 800 MHz lies above the plan's 150 to 350 MHz/V,
and the pump code absorbs it.

The transistor loop run starts at N = 16 in the band and at the control voltage that its
lean fit finds at the corner, and runs 2.2 us with a 25 ps step limit. The reference comes
through 50 ohm with 1 ns edges. Band, pump code, P, S, preset and select are tied to the
rails, and the PFD enable steps high 5 ns before the first reference edge, as the
sequencer releases it, with that edge about 2 ns ahead of the divider's. Before the
transistor loop, the loop was closed with behavioural stand-ins of every block
(`benches/standin.sp`, selected by `benches/pll.py --standin`), which are not run in CI. Its lock transient at tt is plotted in `doc/plots/lock.png`, and the tuning
curves of the eight bands at tt in `doc/plots/tuning.png`. Random jitter, the spacing of
the phases over mismatch, the loop's bandwidth and phase margin over N, the lock time and
every logic, bring-up and flow row are not measured yet.

## 2. Set-up

The project needs the sign-off command `signoff`, ngspice, and the SKY130 PDK under
`$PDK_ROOT`, which this machine has. `signoff` is the project's sign-off: its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`. Python packages (numpy, pytest, matplotlib) are
installed by the Makefile from `requirements.txt`.

On a fresh machine two commands do all the set-up. The first runs the main job, the
transistor loop at the typical corner, and prints its figures and writes the lock
transient plot (`doc/plots/lock.png`). The second passes the tests of the project's own
measurements.

```
make loop
make test
```

`make signoff` runs `signoff run` on every configuration in `signoff/`, as CI does
(`.ci/run`). Single benches run at one corner with `make ring CORNER=ss_hot` (also
`divider`, `bias`, `pfd`, `pump`).

## 3. Contents

The table below lists where each part is kept.

| Folder | Contents |
|---|---|
| `analog/` | One subcircuit a block: bias, refbuf, pfd, chargepump, loopfilter, vco, prescaler, swallow |
| `benches/` | Command benches run by `signoff`, the lane sampler load and the behavioural stand-ins |
| `signoff/` | The configuration, the locked limits and the list of open items |
| `tests/` | Tests of the benches' measurements, and the planted faults |
| `doc/` | Design review table, design notes and plots |

## 4. Loop run time

The transistor loop holds about 850 devices with its sampler loads. The CPU time of its
ngspice run in the CI run, with the other benches sharing the machine's eight cores, is
given below.

| Corner | CPU minutes | Projected from the timed start |
|---|---|---|
| tt | 33.0 | 38.0 |
| ss_hot | 30.1 | 29.7 |
| ff_cold | 41.0 | 37.5 |

The divider bench takes about 35 CPU minutes a corner and is the longest bench after the
loop. The whole CI run took 53 minutes on eight cores, against the 30 minutes that CI
aims at.

The specification moves to its two-run method where one run would take over 30 minutes a
corner, and the plan does so at a projection of 25 minutes. Every corner projects past 25
minutes, and tt and ff_cold took over 30. The two-run method is not built yet, so the
single transistor run is kept at every corner, and the item stays in `signoff/pending`.
