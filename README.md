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

Every figure below was printed by the sign-off run of CI (`signoff run
signoff/ludlaneclock.toml` in `.ci/run`) on a clean clone of commit 0d9b326, with a copy of
the shared limits beside it and an empty HOME. Circuit figures come from the schematic
netlists with junction areas and estimated wire loads; no layout is drawn yet. The model
rows come from the real-number model around the unchanged logic, fitted by the model bench
to block simulations at the same corner. The loop rows name their run: the settling run
(transistor bias, receiver, PFD, pump and filter around a fitted behavioural vco and
divider) or the transistor cycles (every block as transistors). A row marked open is listed
with its reason in `signoff/pending`, and that run ended in SIGNOFF OPEN.

The table below gives the rows of the specification.

| Row | Limit | tt | ss_hot | ff_cold | Source, bench | Status |
|---|---|---|---|---|---|---|
| range_low (MHz) | at most 400 | 201.8 | 196.7 | 229.2 | schematic, ring | met |
| range_high (MHz) | at least 800 | 1450.8 | 1249.9 | 1735.9 | schematic, ring | met |
| band_overlap (%) | at least 10 | 86.1 | 73.3 | 91.2 | schematic, ring | met |
| spacing_400 (deg) | at most 3 |  |  |  | phases (not built) | open, listed |
| spacing_800 (deg) | at most 3 |  |  |  | phases (not built) | open, listed |
| divider_count | 0 | 0 | 0 | 0 | schematic, divider | met |
| bias_startup (us) | at most 5 | 0.213 | 0.268 | 0.162 | schematic, bias | met |
| bandwidth_low (MHz) | at least 1.5 | 2.123 | 2.002 | 1.948 | model, model | met |
| bandwidth_high (MHz) | at most 3 | 2.335 | 2.328 | 2.325 | model, model | met |
| phase_margin (deg) | at least 55 | 59.62 | 56.43 | 61.4 | model, model | met |
| lock_time (us) | at most 25 | 22.48 | 22.78 | 24.22 | model, model | met |
| model_assertions | 0 | 0 | 0 | 0 | model, model | met |
| jitter (ps) | at most 12 (stretch 9) |  |  |  | model estimate (not built) | open, listed |
| lock_typical (ps) | at most 20, tt | 0.08277 |  |  | schematic, loop settling run | met |
| lock_corners (ps) | at most 20 | 0.08277 | 2.339 | 4.307 | schematic, loop settling run | met |
| settle (ps) | at most 5 | 0.1008 | 0.5501 | 0.2829 | schematic, loop settling run | met |
| transistor_cycles | 0 | 0 | 0 | 0 | schematic, loop transistor cycles | met |
| phase_step (ps) | at least 1000 | 1923 | 1845 | 1972 | schematic, loop settling run | met |
| lock_window | 0 | 0 | 0 | 0 | schematic, loop settling run | met |
| spur (dBc) | at most -35 (stretch -45) | -52.75 | -52.71 | -54.15 | schematic, loop transistor cycles | met |
| power (mW) | at most 14, tt | 3.931 |  |  | schematic, loop transistor cycles | met |
| model_agreement (%) | at most 20 | 17.24 | 22.13 | 15.72 | model against settling run, loop | open, listed |
| logic_failures | 0 | 0 |  |  | model, logic | met |
| logic_cases | at least 10 | 18 |  |  | model, logic | met |
| logic_reset | 0 | 0 |  |  | Icarus, logic | met |
| bringup | 0 |  |  |  | not built | open, listed |
| setup_slack (ns) | at least 0 |  |  |  | not built | open, listed |
| hold_slack (ns) | at least 0 |  |  |  | not built | open, listed |
| route_violations | 0 |  |  |  | not built | open, listed |

The project's own block rows are listed in the next table.

| Row | Limit | tt | ss_hot | ff_cold | Source, bench | Status |
|---|---|---|---|---|---|---|
| band_span_cal | at least 1.31 | 1.657 | 1.385 | 1.954 | schematic, ring | met |
| band_slope_cal | at most 1.25 | 1.159 | 1.183 | 1.175 | schematic, ring | met |
| band_top_cal (MHz) | at least 1053 | 1295 | 1130.5 | 1576.2 | schematic, ring | met |
| band_bottom_cal (MHz) | at most 380 | 251.2 | 236.4 | 295.5 | schematic, ring | met |
| pfd_late | at least 5 | 5 | 5 | 5 | schematic, pfd | met |
| pfd_early | at least 5 | 5 | 5 | 5 | schematic, pfd | met |
| pfd_locked | 0 | 0 | 0 | 0 | schematic, pfd | met |
| pfd_disabled | 0 | 0 | 0 | 0 | schematic, pfd | met |
| pfd_dead_zone (ps) | at least 300 | 448.5 | 610.1 | 355.9 | schematic, pfd | met |
| pfd_pair_skew (ps) | at most 50 | 23.24 | 39.13 | 19.48 | schematic, pfd | met |
| pfd_gain (%) | -5 to 5 | -0.8088 | -0.9835 | -0.8262 | schematic, pfd | met |
| pfd_offset (ps) | -50 to 50 | 7.853 | 18.07 | -8.815 | schematic, pfd | met |
| pump_mismatch (%) | at most 10 | 1.776 | 1.931 | 3.007 | schematic, pump | met |
| pump_leakage (nA) | at most 10 | 0.0013 | 0.028 | 0.0021 | schematic, pump | met |
| preset_settling (us) | at most 1 | 0.4584 | 0.5805 | 0.3671 | schematic, pump | met |

The band and pump code that the logic chose in the model at N = 16, and the lock voltage of
the loop bench's fit, are given below.

| Corner | Band | Pump code | Lock vctrl (V) | Kvco (MHz/V) |
|---|---|---|---|---|
| tt | 5 | 8 | 0.9354 | 899 |
| ss_hot | 6 | 10 | 0.8287 | 676 |
| ff_cold | 4 | 5 | 0.9322 | 1191 |

The loop bench uses the specification's two runs. The settling run keeps the bias, receiver,
PFD, pump and filter as transistors and replaces the vco and divider by a phase integrator
driven by the band's tuning curve, fitted at the corner, which puts out divclk edges. It
starts in the band and at the pump code that the logic chose in the model, at the fitted
lock voltage with the divider 2 ns late, and runs 150 reference cycles. The transistor
cycles then run every block as transistors, started from the settling run's filter voltages
corrected by the transistor divider's own period with the PFD held off: ten cycles in lock
give the count, spur and power, and a run started 500 ps off gives the sign of every
correction. The whole transistor loop is kept as `make loop-full CORNER=...`; at tt it took
29.6 CPU minutes with the first PFD and pump (lock_ps 6.07, drift_ps 4.20, spur -55.8 dBc,
3.44 mW, schematic) and was not run again after the PFD and pump changed.

The settling run at tt undershoots to about -380 ps and then recovers slowly over about
1.5 us. The slow side is the one where the divider leads, on which the PFD and pump deliver
less charge per picosecond of error than on the other (doc/notes/loop-model-agreement.md).

The lock transient of the settling run at tt is plotted in `doc/plots/lock.png`, and the
tuning curves of the eight bands at tt in `doc/plots/tuning.png`, both from the bench runs of
that CI run. Random jitter, the spacing of the phases over mismatch, the extracted ring, the
bring-up code and the logic's flow are not built yet, and are listed in `signoff/pending`.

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
(`.ci/run`). Single benches run at one corner with `make ring CORNER=ss_hot` (also
`divider`, `bias`, `pfd`, `pump`, `model`), the logic bench with `make logic`, and the whole
transistor loop with `make loop-full CORNER=tt`. `make params` writes the typical model
parameters that the logic bench uses (`tests/cases/params_tt.txt`) from the model bench's fit.

## 4. Contents

The table below lists where each part is kept.

| Folder | Contents |
|---|---|
| `analog/` | One subcircuit a block: bias, refbuf, pfd, chargepump, loopfilter, vco, prescaler, swallow, and the top pll.sp |
| `rtl/` | Control logic: two-wire target, registers, sequencer and frequency counter |
| `model/` | Real-number block models around the unchanged logic, and the model bench's testbench |
| `benches/` | Command benches run by `signoff`, the logic bench, the lane sampler load and the behavioural stand-ins |
| `signoff/` | The configuration, the locked limits and the list of open items |
| `tests/` | Tests of the benches' measurements, test inputs and the planted faults |
| `doc/` | Design review table, design notes and plots |

## 5. Run time

The CI run of commit 0d9b326 on a clean clone took 26.1 minutes on eight cores: 20.4 for
the spec check and 5.6 for the three faults. Its children used 140.2 CPU minutes (138.3
user and 1.9 system, from the `times` line that `.ci/run` prints after the sign-off), under
the 150 minutes that keep a two-core machine inside CI's 120. The benches that time
themselves printed the CPU minutes below in that run, with up to eight benches sharing the
cores.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| divider | 8.2 | 6.7 | 14.0 |
| model (fit and model runs) | 4.2 | 3.7 | 6.3 |
| loop (model fit and lean fit, settling run, transistor cycles) | 14.6 | 12.7 | 21.3 |

These add up to 91.6 CPU minutes. The other 48.6 went to the ring, bias, pfd, pump and logic
benches and to the reruns of the three faults. The divider bench stays above the 10 minutes
planned for it at ff_cold, where band 0 at 0.40 V runs at 229 MHz and takes most of its
time. The whole transistor loop, kept out of CI, took 29.6 CPU minutes at tt.
