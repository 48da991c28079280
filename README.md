# ludlaneclock

Ludlaneclock is the clock IP of a four-lane serial receiver on SKY130 at 1.8 V. It is an
integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 2P + S (N = 8 to 16)
and gives eight phases 45 degrees apart, 400 to 800 MHz in 50 MHz channels, to the lanes'
samplers. Its divider is a TSPC pulse-swallow counter around a dual-modulus 2/3 prescaler.
The control logic calibrates the loop itself: it searches the vco band, sets the pump code
that holds the loop bandwidth, and reports lock and errors over a two-wire port. Every
analog block is a hand-written SPICE subcircuit of kit devices under `analog/`, and the logic
is SystemVerilog under `rtl/`.

```
 refin -- 50 ohm --> refbuf --> pfd -- up/dn --> chargepump --> loopfilter -- vctrl --> vco --> ph[7:0] --> lanes
                       |         ^   '-- lockwin -> control      ^ code[5:0]  ^ preset, sel    |  ^ band[2:0]
                       |         '---- divclk <-- swallow <-- prescaler <-- clkdiv buffer ------'
                       '-- refclk --> control: two-wire target, registers, sequencer, band search,
 scl, sda, rstn -----------------> pump setting, lock detector --> band, code, preset, sel, pfd_en, P, S
 bias --> ibias_cp (from the window taps), ibias_vco, vcal_lo, vcal_mid, vcal_hi (3/8, 4/8, 5/8 of vdd)
```

## 1. Results

Every figure below was printed by the sign-off run of CI (`signoff run` on each
configuration in `signoff/`, in `.ci/run`) on a clean clone of commit 923b930, with a copy of
the shared limits beside it and an empty HOME. The vco is the extracted netlist of its drawn
layout (capacitance only) in every bench that holds it. signoff labels every row of the
loop's configuration "on the schematic", because that configuration is of kind models, but
its vco is taken through the layout key: the run's netlists hold the extracted vco with its
1215 wiring capacitors, read in `build/signoff/ludlaneclock/spec/ring/tt/cells.spice`. The
other blocks are schematics with junction areas and estimated wire loads. The model rows come
from the real-number model around the unchanged logic, fitted by the model bench to block
simulations at the same corner, and the jitter is a model estimate from .noise and the
ring's impulse sensitivity. The loop rows name their run: the settling run (transistor bias,
receiver, PFD, pump and filter around a fitted behavioural vco and divider) or the
transistor cycles (every block as transistors). A row marked open is listed with its reason
in `signoff/pending`, and the run ended in SIGNOFF OPEN.

The table below gives the rows of the specification.

| Row | Limit | tt | ss_hot | ff_cold | Source, bench | Status |
|---|---|---|---|---|---|---|
| range_low (MHz) | at most 400 | 240.1 | 226.1 | 282.0 | extracted vco, ring | met |
| range_high (MHz) | at least 800 | 1193.0 | 1011.2 | 1442.6 | extracted vco, ring | met |
| band_overlap (%) | at least 10 | 87.8 | 81.6 | 90.4 | extracted vco, ring | met |
| spacing_400 (deg) | at most 3 | 3.810 |  |  | extracted vco, phases (20 samples) | open, listed |
| spacing_800 (deg) | at most 3 | 5.671 |  |  | extracted vco, phases (20 samples) | open, listed |
| divider_count | 0 | 0 | 0 | 0 | extracted vco and schematic divider, divider | met |
| bias_startup (us) | at most 5 | 0.213 | 0.268 | 0.162 | schematic, bias | met |
| bandwidth_low (MHz) | at least 1.5 | 2.077 | 1.973 | 1.987 | model, model | met |
| bandwidth_high (MHz) | at most 3 | 2.347 | 2.277 | 2.234 | model, model | met |
| phase_margin (deg) | at least 55 | 59.51 | 57.50 | 61.50 | model, model | met |
| lock_time (us) | at most 25 | 23.94 | 23.40 | 24.08 | model, model | met |
| model_assertions | 0 | 0 | 0 | 0 | model, model | met |
| jitter (ps) | at most 12 (stretch 9) | 15.76 | 13.54 | 14.53 | model estimate, model | open, listed |
| lock_typical (ps) | at most 20, tt | 0.4974 |  |  | extracted vco, loop settling run | met |
| lock_corners (ps) | at most 20 | 0.4974 | 2.831 | 5.702 | extracted vco, loop settling run | met |
| settle (ps) | at most 5 | 0.2788 | 0.5253 | 1.329 | extracted vco, loop settling run | met |
| transistor_cycles | 0 | 0 | 0 | 0 | extracted vco, loop transistor cycles | met |
| phase_step (ps) | at least 1000 | 1925 | 1844 | 1970 | extracted vco, loop settling run | met |
| lock_window | 0 | 0 | 0 | 0 | extracted vco, loop settling run | met |
| spur (dBc) | at most -35 (stretch -45) | -53.81 | -52.99 | -55.04 | extracted vco, loop transistor cycles | met |
| power (mW) | at most 14, tt | 10.52 |  |  | extracted vco, loop transistor cycles | met |
| model_agreement (%) | at most 20 | 15.65 | 19.22 | 15.33 | model against settling run, loop | met |
| logic_failures | 0 | 0 |  |  | model, logic | met |
| logic_cases | at least 10 | 18 |  |  | model, logic | met |
| logic_reset | 0 | 0 |  |  | Icarus, logic | met |
| bringup | 0 |  |  |  | not built | open, listed |
| setup_slack (ns) | at least 0 |  |  |  | not built | open, listed |
| hold_slack (ns) | at least 0 |  |  |  | not built | open, listed |
| route_violations | 0 |  |  |  | not built | open, listed |

The spacing rows hold at the typical corner over 20 mismatch samples with the kit's fixed
seeds. At 400 MHz 2 of 20 samples miss 3 degrees, and at 800 MHz 15 of 20
(`doc/notes/vco-phase-spacing.md`). The jitter is an estimate, with the ring's part from its
device noise and impulse sensitivity, the pump's and filter's from .noise, and the
reference's floor assumed at -145 dBc/Hz. At tt the ring gives 15.25 ps, the filter 3.19, the
pump 2.36 and the reference 0.50, and the free ring reads -84.6 dBc/Hz at 1 MHz
(`doc/notes/noise-ring-bias.md`, plot in `doc/plots/phase_noise.png`).

The project's own block rows are listed in the next table.

| Row | Limit | tt | ss_hot | ff_cold | Source, bench | Status |
|---|---|---|---|---|---|---|
| band_span_cal | at least 1.31 | 1.578 | 1.361 | 1.767 | extracted vco, ring | met |
| band_slope_cal | at most 1.25 | 1.174 | 1.220 | 1.185 | extracted vco, ring | met |
| band_top_cal (MHz) | at least 842 | 1076.4 | 920.7 | 1323.4 | extracted vco, ring | met |
| band_bottom_cal (MHz) | at most 380 | 286.4 | 264.9 | 342.1 | extracted vco, ring | met |
| pfd_late | at least 5 | 5 | 5 | 5 | schematic, pfd | met |
| pfd_early | at least 5 | 5 | 5 | 5 | schematic, pfd | met |
| pfd_locked | 0 | 0 | 0 | 0 | schematic, pfd | met |
| pfd_disabled | 0 | 0 | 0 | 0 | schematic, pfd | met |
| pfd_dead_zone (ps) | at least 300 | 448.5 | 610.1 | 355.9 | schematic, pfd | met |
| pfd_pair_skew (ps) | at most 50 | 23.24 | 39.13 | 19.48 | schematic, pfd | met |
| pfd_gain (%) | -5 to 5 | -0.8088 | -0.9835 | -0.8262 | schematic, pfd | met |
| pfd_offset (ps) | -50 to 50 | 7.757 | 17.98 | -9.02 | schematic, pfd | met |
| pump_mismatch (%) | at most 10 | 1.776 | 1.931 | 3.007 | schematic, pump | met |
| pump_leakage (nA) | at most 10 | 0.0013 | 0.028 | 0.0021 | schematic, pump | met |
| preset_settling (us) | at most 1 | 0.4567 | 0.5786 | 0.3657 | schematic, pump | met |

The drawn vco's own configuration, `signoff/vco.toml`, gave the results below in the same CI
run.

| Check | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|
| drc (KLayout deck and Magic full rules) | 0 errors |  |  | passed |
| lvs | matched |  |  | passed |
| pex (capacitance only) | 2084 fF of wiring |  |  | passed |
| fmax_drawn (MHz, at least 800) | 1194.5 | 1011.2 | 1445.2 | met |
| layout fault vco_layout_swapped_buffer | caught by lvs |  |  | passed |

That run ended in SIGNOFF PASS for the drawn vco (area 31,201 um2 by signoff's count).

The band and pump code that the logic chose in the model at N = 16, and the lock voltage and
local gain of the loop bench's fit, are given below.

| Corner | Band | Pump code | Lock vctrl (V) | Kvco (MHz/V) |
|---|---|---|---|---|
| tt | 6 | 8 | 0.8950 | 854 |
| ss_hot | 7 | 11 | 0.8417 | 615 |
| ff_cold | 4 | 7 | 0.9549 | 993 |

The loop bench uses the specification's two runs. The settling run keeps the bias, receiver,
PFD, pump and filter as transistors and replaces the vco and divider by a phase integrator
driven by the band's tuning curve, fitted at the corner, which puts out divclk edges. It
starts in the band and at the pump code that the logic chose in the model, at the fitted
lock voltage with the divider 2 ns late, and runs 150 reference cycles. The transistor
cycles then run every block as transistors, started from the settling run's filter voltages
corrected by the transistor divider's own period with the PFD held off: ten cycles in lock
give the count, spur and power, and a run started 500 ps off gives the sign of every
correction. The whole transistor loop, every block as transistors from the same start for
the whole settling time, is kept as `make loop-full CORNER=...`. At tt on the drawn vco of
commit df3e495 it locked in band 6 at pump code 8 with lock_ps 0.855, drift_ps 2.021,
start_error_ps 1919, no window error, a spur of -53.26 dBc and 10.53 mW, in 29.0 CPU
minutes. That run prints no cycle_errors or model_error_pct, which belong to the two runs,
so signoff reports those rows as not measured and the target ends with an error status. It
was not run at ss_hot or ff_cold.

The lock transient of the settling run at tt is plotted in `doc/plots/lock.png`, the tuning
curves of the eight bands at tt in `doc/plots/tuning.png` and the phase noise by source at tt
in `doc/plots/phase_noise.png`, all from the bench runs of that CI run. The bring-up code and
the logic's flow are not built yet, and are listed in `signoff/pending`.

### 1.1 The drawn vco

The vco is drawn by `layout/vco.py`, a klayout.db script that `make build` runs into
`build/gds/vco.gds`, and signed off in its own configuration, `signoff/vco.toml`: zero DRC
errors in the kit's KLayout deck and Magic's full rules, an LVS match, and extraction with
capacitance only. The cell is 118.2 by 264.0 um and its extracted netlist holds 385
transistors. Through the vco's layout key in `signoff/ludlaneclock.toml`, every bench of the
loop (ring, phases, divider, model and loop) simulates that extracted netlist, and the
vco's wire estimates are gone from `analog/vco.sp`. The layout is plotted in
`doc/plots/layout.png`.

The first drawing at the schematic's sizes ran at 0.37 of its schematic, because each ring
node carried 36 to 45 fF of wire, mostly coupling to its neighbours, against 5 fF estimated
and about 30 fF of devices (`doc/notes/vco-layout-wire-load.md`). The stages, band
capacitors, switches and replica branch were therefore made four times stronger, and the
devices were then drawn in fingers of at most 13.2 um to keep the simulation time down
(`doc/notes/vco-layout-fingers.md`). The ratio of the drawn vco's frequency to that of its
own schematic, band 7 at vctrl 1.30 V with the eight sampler loads and the prescaler on
clkdiv (osc bench, `signoff sim signoff/vco.toml osc` with and without `--schematic` on the
committed design), is given below.

| Corner | Schematic (MHz) | Extracted (MHz) | Ratio |
|---|---|---|---|
| tt | 1898.6 | 1194.5 | 0.629 |
| ss_hot | 1561.8 | 1011.2 | 0.647 |
| ff_cold | 2356.0 | 1445.2 | 0.613 |

## 2. Control logic

The logic runs on refclk. A second domain, divclk, holds only the frequency counter, whose
end is passed back by a toggle and a two-flop synchroniser. The two-wire target answers at
address 0x52, up to 400 kHz, with a pointer byte first that advances after each byte.
Its registers are listed below.

| Address | Name | Contents | Reset |
|---|---|---|---|
| 0x00 | CTRL | bit 0 start, bit 1 auto-recalibrate, bit 2 force band, bit 3 soft reset (start and soft reset read 0) | 0x00 |
| 0x01 | DIVP | P, 4 to 8, applied at start | 0x08 |
| 0x02 | DIVS | S, 0 to P - 1, applied at start | 0x00 |
| 0x03 | BAND | written: band for force band; read: band applied | 0x04 |
| 0x04 | PUMP | written: code for force band; read: code applied | written 0x0B, reads 0x01 |
| 0x05 | STATUS | bit 0 lock, bit 1 calibration done, bit 2 error, bit 3 loss of lock (sticky, write 1 to clear), bits 6:4 error code, bit 7 busy | 0x00 |
| 0x06, 0x07 | COUNT | last frequency count, low and high byte | 0x0000 |
| 0x0F | ID | 0xC1 | 0xC1 |

The error codes are given below. The loop is never released on a band after an error.

| Code | Meaning |
|---|---|
| 1 | Illegal P, S or N (P 4 to 8, S below P, 2P + S at most 16) |
| 2 | Search outside every band: the end test fails and no neighbour lies on that side |
| 3 | Gain out of range: the code rounds to 0 or above 63 |
| 4 | No divclk: a count's end does not return within twice its window |
| 5 | Retry failed: the neighbour's end test fails too |

After reset release or start, the sequencer holds N = 8, waits 96 reference cycles, searches
the band in three counts at vcal_mid (64, 64 and 128 cycles), counts the other of b and b + 1
(128 cycles), presets the filter to the end of the window on the target's side and counts
there (128 cycles), sets code = round(30 N / |count_end - count_mid|), applies P and S, and
enables the PFD. Lock is asserted after 32 clean reference cycles and dropped after 4 bad
ones. In the logic bench (model at tt, typical parameters, N = 16) the PFD is enabled 708.5
reference cycles and lock asserted 824.5 cycles (16.5 us) after reset release, and every
channel from N = 8 to 16 locks 16.3 to 16.8 us after its start. A forced neighbour retry
locked at 21.5 us.

## 3. Set-up

The project needs the sign-off command `signoff`, ngspice, Verilator, Icarus Verilog and the
SKY130 PDK under `$PDK_ROOT`, which this machine has. `signoff` is the project's sign-off: its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`. Python packages (numpy, pytest,
matplotlib) are installed by the Makefile from `requirements.txt`.

On a fresh machine two commands do all the set-up. The first runs the main job, the loop
bench at the typical corner (model calibration, settling run and transistor cycles), prints
its figures and draws the lock transient (`doc/plots/lock.png`). The second passes the tests
of the project's own measurements.

```
make loop
make test
```

`make signoff` runs `signoff run` on every configuration in `signoff/`, as CI does
(`.ci/run`). `make gds` draws the vco. Single benches run at one corner with
`make ring CORNER=ss_hot` (also `phases`, `divider`, `bias`, `pfd`, `pump`, `model`, and
`osc` for the drawn vco alone), the logic bench with `make logic`, and the whole
transistor loop with `make loop-full CORNER=tt`. `make params` writes the typical model
parameters that the logic bench uses (`tests/cases/params_tt.txt`) from the model bench's fit.

The crossings of the specification's ranges are run outside CI from `crossings/`, whose two
configurations add four corners to the sign-off's own. `make crossings` runs the ring, osc,
pfd, pump, bias and divider benches at each crossing, four simulations at a time, and
`make crossing-params` writes the model's tables at tt and 1.80 V at -40 C and 125 C
(`tests/cases/params_tt_cold.txt` and `params_tt_hot.txt`) for the logic bench's drift case.
The figures are kept in `doc/notes/corner-crossings.md`.

## 4. Contents

The table below lists where each part is kept.

| Folder | Contents |
|---|---|
| `analog/` | One subcircuit a block: bias, refbuf, pfd, chargepump, loopfilter, vco, prescaler, swallow, and the top pll.sp |
| `layout/` | The klayout.db script that draws the vco |
| `rtl/` | Control logic: two-wire target, registers, sequencer and frequency counter |
| `model/` | Real-number block models around the unchanged logic, and the model bench's testbench |
| `benches/` | Command benches run by `signoff`, the logic bench, the lane sampler load and the behavioural stand-ins |
| `signoff/` | The loop's and the drawn vco's configurations, the locked limits and the list of open items |
| `tests/` | Tests of the benches' measurements, test inputs and the planted faults |
| `doc/` | Design review table, design notes and plots |

## 5. Run time

The CI run of commit 923b930 on a clean clone took 49.8 minutes on eight cores: 39.7 for the
spec check of the loop's configuration, 9.1 for its three faults and about a minute for the
drawn vco's configuration. Its children used 295.1 CPU minutes (291.0 user and 4.1 system,
from the `times` line that `.ci/run` prints after the sign-off), about twice the 150 minutes
that keep a two-core machine inside CI's 120, and the run missed the 30-minute aim. This is
listed in `signoff/pending` (item `cpu_budget`). The cause is the drawn vco: its ring nodes
carry 50 to 56 fF of wire, so the ring was made four times stronger, and its extracted
netlist holds 385 transistors and 1215 wiring capacitors where the schematic held 12 wire
estimates. The benches that time themselves printed the CPU minutes
below in that run, with up to eight benches sharing the cores.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| phases (20 samples, tt only) | 54.3 |  |  |
| divider | 15.8 | 14.1 | 17.4 |
| model (fit, then model runs and noise budget) | 11.3 | 10.3 | 12.6 |
| loop (model fit and lean fit, settling run, transistor cycles) | 23.7 | 22.0 | 29.1 |

These add up to 210.6 CPU minutes. The rest went to the ring bench (12 to 18 CPU minutes a
corner in the runs made while the vco was redrawn, not timed by the bench itself), the bias,
pfd, pump and logic benches, the reruns of the three faults and the drawn vco's
configuration. The time-outs of the benches that hold the vco were raised for its extracted
netlist (ring and divider 60 minutes, model 45, loop 90, phases 15 a sample). The whole
transistor loop, kept out of CI, took 29.6 CPU minutes at tt on the schematic vco and was not
run on the drawn one.

After that run the Makefile's bench targets (`make loop` among them) were made to draw the
vco first, so that a fresh clone can run them without `make build`, and the README, the
design notes, the review table, the plots and the reasons in `signoff/pending` were
brought up to its figures. CI itself runs `make build`, which draws the vco, so the run above
is unchanged by this.
