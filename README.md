# ludlaneclock

Ludlaneclock is the clock IP of a four-lane serial receiver on SKY130 at 1.8 V. It is an
integer-N charge-pump PLL that multiplies a 50 MHz reference by N = 2P + S (N = 8 to 16)
and gives eight phases 45 degrees apart, 400 to 800 MHz in 50 MHz channels, to the lanes'
samplers. Its divider is a TSPC pulse-swallow counter around a dual-modulus 2/3 prescaler.
The control logic calibrates the loop itself: it searches the vco band, sets the pump code
that holds the loop's open-loop unity-gain bandwidth, and reports lock and errors over a two-wire port. Every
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

Every figure in this section was printed by the sign-off run of CI (`signoff run` on each
configuration in `signoff/`, in `.ci/run`) on a clean clone of commit 0d0b08e, with a copy of the
shared limits beside it and an empty HOME. The datasheet, `doc/datasheet.rst`, lists every
row of that run with its limit, its figure at each corner, its source and its status, in a
table written by `doc/rows.py` from the run's report. The run ended in SIGNOFF OPEN for the
loop's configuration and in SIGNOFF PASS for the drawn vco's.

The vco is the extracted netlist of its drawn layout (capacitance only) in every bench that
holds it. signoff labels every row of the loop's configuration "on the schematic", because
that configuration is of kind models, but its vco is taken through the layout key: the
run's netlists hold the extracted vco with its wiring capacitors, read in
`build/signoff/ludlaneclock/spec/ring/tt/cells.spice`. The other blocks are schematics with
junction areas and estimated wire loads. The model rows come from the real-number model
around the unchanged logic, fitted by the model bench to block simulations at the same
corner, and the jitter is a model estimate from .noise and the ring's impulse sensitivity.
The loop rows name their run: the settling run (transistor bias, receiver, PFD, pump and
filter around a fitted behavioural vco and divider) or the transistor cycles (every block as
transistors).

The rows of the specification read as follows in that run, worst corner first.

| Row | Limit | Worst | Source | Status |
|---|---|---|---|---|
| range_low, range_high | 400 to 800 MHz covered | 223.1 (ff_cold), 933.3 MHz (ss_hot) | extracted vco, ring | met |
| band_overlap | at least 10% | 76.4% (ss_hot) | extracted vco, ring | met |
| spacing_400, spacing_800 | at most 3 deg | 2.038 (tt, sample 2), 3.026 deg (tt, sample 19 of 20) | extracted vco, phases | spacing_800 open, listed |
| bandwidth (open-loop unity gain) | 1.5 to 3 MHz | 2.009 (ff_cold, N = 16) to 2.519 MHz (ss_hot, N = 11) | model | met |
| phase_margin | at least 55 deg | 58.06 deg (ss_hot) | model | met |
| lock_time | at most 25 us | 17.48 us (ff_cold, forced retry) | model | met |
| jitter | at most 12 ps (stretch 9) | 7.507 ps (tt), 7.08 (ff_cold), 6.013 (ss_hot) | model estimate | met, stretch met |
| spur | at most -35 dBc (stretch -45) | -36.09 dBc (ss_hot) | transistor cycles | met, stretch missed |
| power | at most 14 mW at tt | 13.62 mW | transistor cycles | met |
| lock_typical, lock_corners | at most 20 ps | 0.075 (tt), 7.168 ps (ss_hot) | settling run | met |
| model_agreement | at most 20% | 5.32% (ss_hot) | model against settling run | met |
| logic, bringup | no failure | 0 in 24 cases (band_too_fast and gain_range listed misses), 0 in 14 cases | model | met |
| setup_slack, hold_slack | at least 0 ns | 0.7941, 0.1388 ns | routed logic | met |
| route_violations | 0 | 0 | routed logic | met |

spacing_800 misses by 0.026 degree in one sample of 20, and the project's row band_span_cal
(band 7's span at ss_hot, 1.303 against 1.31) misses too; both are in `signoff/pending` with
their attempts (`doc/notes/vco-tuning-current.md`). spacing_400 and spacing_800 are measured
at tt only; at ss_hot a sample at 800 MHz also exceeds 3 degrees. On another set of 20 draws
(CI run of 8d2e143) spacing_400 read 3.069 degrees and spacing_800 4.275. At ss_hot the
accepted ranges of bands 6 and 7 do not meet (band_span_cal), but no channel falls between
them. The jitter is an estimate, with the ring's
part from its device noise and impulse sensitivity, the pump's and filter's from .noise, and
the reference's floor assumed at -145 dBc/Hz. At tt the ring gives 7.146 ps, the filter
1.862, the pump 1.245 and the reference 0.518, and the free ring reads -89.88 dBc/Hz at 1 MHz
at N = 16's lock point (-91.92 at ss_hot and -90.39 at ff_cold; plot in
`doc/plots/phase_noise.png`). The stretch figure of 9 ps is met at every corner. Section 1.2
gives the ring's current that made this.

The pump steers each of its two current cells between out and a dummy node of its own, held
at out by a follower of its own, so that the kick of one pair's dummy switch cannot reach the
other pair (`doc/notes/pump-dummy-nodes.md`). Cancel banks and a trimmed replica buffer keep
the zero-charge error small (`doc/notes/pump-zero-charge-error.md`), and cascodes beside the
switches hold the cells' drains, so that the switch nodes carry no long wire and do not
follow out through the switch that is on (`doc/notes/pump-charge-gain.md`). The pfd bench
sweeps the transistor PFD and pump at the loop's code at each corner (19, 30 and 17, which
the model's row loop_code_match holds to the logic's choice at N = 16) and at code 30,
from -200 to +200 ps, with breakpoints 12.5 ps apart through each counted cycle. In the CI
run, on the schematic PFD and pump, the charge gain on each side stays within 3.98% (divider leading) and 7.75% (lagging,
ff_cold) of the pump current from 20 to 200 ps against the rows pump_gain_lead and
pump_gain_lag (10%), and the zero-charge error reads +4.12, +12.69 and -5.72 ps at tt,
ss_hot and ff_cold against pfd_offset's 20 ps. With one shared dummy node the gain had been
13 uA leading and 29 uA within 100 ps of lagging at 13.6 uA (tt, code 9). The model's pump
delivers the charge per cycle measured on the transistor PFD and pump at codes 8 and 24
(`doc/notes/model-pump-charge.md`), so model_agreement (the model against the settling run)
reads 1.51 to 5.32% in the CI run.

The loop filter presets C1's node through a follower of its own, a symmetrical OTA in unity
gain that is on only while preset is high and takes the chosen calibration voltage at its
input (`analog/loopfilter.sp`). Its input stage holds an nfet_01v8 pair for the upper half
of the window and a pfet_01v8_lvt pair for the lower half, because neither spans the window
alone on 1.71 V at -40 C (`doc/notes/preset-driver-lvt.md`). The preset bench moves the
preset from vcal_mid to each end of the window at the sequencer's timing: in the CI run C1
and vctrl came within 5 mV of vcal_hi in 0.056 to 0.115 us and of vcal_lo in 0.058 to 0.117
us, inside the 32-cycle wait of 0.64 us, and band 7's end count at N = 16 read 346.60,
278.09 and 443.59 at tt, ss_hot and ff_cold against the row's 272.7 (1% over the 270 that N
= 16 needs). At the crossing ss_cold, run outside CI on commit ccf9fbc, band 7 of the
extracted vco reads 844.6 MHz there, a count of 270.27: N = 16 is accepted, with under the row's margin
(`doc/notes/preset-vcal-hi-cold.md`).

The band and pump code that the logic chose in the model at N = 16, and the lock voltage and
local gain of the loop bench's fit, are given below.

| Corner | Band | Pump code | Lock vctrl (V) | Kvco (MHz/V) |
|---|---|---|---|---|
| tt | 6 | 19 | 0.8632 | 539.5 |
| ss_hot | 7 | 30 | 0.8845 | 477.4 |
| ff_cold | 4 | 17 | 0.9345 | 547.1 |

The loop bench uses the specification's two runs. The settling run keeps the bias, receiver,
PFD, pump and filter as transistors and replaces the vco and divider by a phase integrator
driven by the band's tuning curve, fitted at the corner, which puts out divclk edges. It
starts in the band and at the pump code that the logic chose in the model, at the fitted
lock voltage with the divider 2 ns late, and runs 150 reference cycles. It steps at 0.5 ns
between the clock edges, and breakpoints hold its step at 25 ps or less through a window
around every rising edge of refclk and divclk (125 ps around the falling ones), so that its
phase reading and the pump's charge a cycle do not follow the step. The bench fails where a
step near an edge is longer, and prints the longest as edge_step_ps (23.5 to 23.99 ps). The
settled error reads -14.45 (tt), -20.86 (ss_hot) and -22.64 ps (ff_cold). The transistor cycles
then run every block as transistors, started from the settling run's filter voltages
corrected by the transistor divider's own period measured over 70 ns with the PFD held off:
ten cycles in lock give the count, spur and power, and six cycles started 500 ps off give
the sign of every correction. The whole transistor loop, every block as transistors for the whole settling time, is kept
as `make loop-full CORNER=...`, from the same step or from a start near lock
(`doc/notes/loop-full-run.md`). A run of 120 reference cycles near lock at tt (`make
loop-full CORNER=tt START=lock CYCLES=120`, on the circuits of commit 6597da7, before the
pump's cascodes) locked in band 7 at pump code 11 with lock_ps 8.799, drift_ps 3.417, a spur
of -48.11 dBc and 10.44 mW, in 34.8 CPU minutes for the run and 1.45 for its fit. It was not
quiet: over its last 20 cycles the error moved by up to 4.23 ps a cycle around -22.5 ps
(quiet_move_ps and quiet_mean_ps), because the ring's frequency creeps up at a fixed vctrl
while its switched-out band plates floated, and the loop rests where the pump gives the
charge that the creep takes, -0.26 fC a cycle at its end. The plates are now held (section
1.2); the long run was not repeated on the held plates.
The cause of the static offset is traced in `doc/notes/loop-static-phase-offset.md`. That
run prints no cycle_errors, model_error_pct, start_error_ps or window_errors, so signoff
reports those rows as not measured and the target ends with an error status. It was not run
at ss_hot or ff_cold, on the cascoded pump, or on the second revision of the ring's current.

The plots under `doc/plots/` come from the bench runs of that CI run at tt: the lock
transient of the settling run (`lock.png`), the tuning curves of the eight bands
(`tuning.png`), the model's open-loop gain at N = 8 and 16 (`loop_gain.png`) and the phase
noise by source (`phase_noise.png`). The layout plot (`layout.png`) is drawn from the vco's
GDS.

### 1.1 The drawn vco

The vco is drawn by `layout/vco.py`, a klayout.db script that `make build` runs into
`build/gds/vco.gds`, and signed off in its own configuration, `signoff/vco.toml`. In the CI
run above it gave zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS
match, fmax_drawn of 1165.3, 946.5 and 1462.9 MHz at tt, ss_hot and ff_cold against 800 (from
the drawn vco's configuration of the same run), and the layout fault
`vco_layout_swapped_buffer` caught by lvs. The cell is 216.2 by 295.6 um (63,905 um2 by
signoff's count): the bias block grew with the heads' pass device, the seven 16 um tuning
resistors and the larger amplifier, and the band capacitors with their larger plates. Magic's
netlist holds 653 transistor fingers, which `layout/merge_fingers.py` merges into 306 devices
with their mismatch scaled as one device. The same script lumps the 472 wiring capacitors of
under 0.1 fF between two nets to vss on both of their nets. On the first drawn ring this moved
the frequency by 0.07% and each phase spacing by at most 0.034 degree; on the present one
the test in `tests/test_merge_fingers.py` reads one spacing 0.063 to 0.070 degree apart against
its 0.05, and is a listed miss (`merge_fingers_spacing` in `signoff/pending`). That netlist is
what every bench of the loop (ring, phases, divider, model and loop) simulates through the
vco's layout key in `signoff/ludlaneclock.toml`. The layout is plotted in
`doc/plots/layout.png`.

The first drawing at the schematic's sizes ran at 0.37 of its schematic, because each ring
node carried 36 to 45 fF of wire, mostly coupling to its neighbours, against 5 fF estimated
and about 30 fF of devices (`doc/notes/vco-layout-wire-load.md`). The stages, band
capacitors, switches and replica branch were therefore made four times stronger, and the
devices were drawn in fingers of at most 13.2 um (`doc/notes/vco-layout-fingers.md`). Each
slice draws the buffers of its b half as the mirror of its a half, so that ph4 to ph7 do not
lag ph0 to ph3 (`doc/notes/vco-layout-buffer-symmetry.md`), and a switch shorts the floor
bias filter while the loop filter is preset (`doc/notes/vco-floor-startup.md`). The ratio of
the drawn vco's frequency to that of its own schematic, band 7 at vctrl 1.30 V with the eight
sampler loads and the prescaler on clkdiv, is given below from the CI run of 4613af7, whose
osc bench counted from 10 to 30 ns. The schematic figures come from `signoff sim
signoff/vco.toml osc --schematic` at each corner on the same vco sources. The osc bench now
counts from 5 to 17 ns and reads 0.04 to 0.11% lower, and its schematic runs were not
repeated.

| Corner | Schematic (MHz) | Extracted (MHz) | Ratio |
|---|---|---|---|
| tt | 1898.6 | 1175.9 | 0.619 |
| ss_hot | 1561.8 | 996.2 | 0.638 |
| ff_cold | 2356.0 | 1421.9 | 0.604 |

These ratios are of the first drawn ring and were not measured again on the present one. At
ss_hot, band 7 and vctrl 1.062 V the present extracted ring ran 617 MHz against its
schematic's 1093 MHz (scratch runs of the model bench's vco deck on the sizes before the band
capacitors were last enlarged, `doc/notes/vco-tuning-current.md`).

### 1.2 The ring's current

Each stage's head copies a pfet pass device 2:1 whose gate is vbp, and an amplifier holds the
pass device's drain at vctrl over seven res_high_po in parallel (1.23 kOhm), so a head carries
2 vctrl / 1.23 kOhm with no threshold in it. A floor of 15 uA at tt (a 12/4 copy of the pump's
unit current, a supply-divider voltage over a res_high_po, behind a 600 kOhm and 5.6 pF
filter near 47 kHz that the preset switch shorts through calibration) keeps the ring running
with vctrl near 0. The tail diode carries a third of a head and the tails copy it 3:1. Every
switched-out band plate is held to vdd by a 0.42/4 pfet while its switch is off. The ring
and model benches of the CI run read the figures below on the extracted vco.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Largest change of any band at vcal_mid, -40 or 125 C against 27 C (ring bench, temp_drift_pct) | +2.20% | -3.35% | -4.87% |
| Supply sensitivity at the 800 MHz band and vctrl, from runs 50 mV either side of vdd (supply_mhz_per_v) | 182.3 MHz/V | 261.5 MHz/V | 139.3 MHz/V |
| Band and vctrl nearest 800 MHz (ring bench) | 6, 0.857 V | 7, 0.903 V | 4, 0.927 V |
| Ring's power there (ring bench, vco and bias alone) | 12.25 mW | 10.30 mW | 15.75 mW |
| N = 16: band, pump code, lock vctrl (model bench) | 6, 19, 0.8608 V | 7, 30, 0.9060 V | 4, 17, 0.9299 V |
| N = 8: band, pump code, lock vctrl (model bench) | 2, 15, 0.8111 V | 3, 23, 0.9367 V | 0, 15, 0.8428 V |
| Tuning pole at N = 16's lock point (vco_pole_mhz) | 73.4 MHz | 53.3 MHz | 101.4 MHz |
| Free ring at 1 MHz, 800 MHz, at N = 16's lock point (model estimate) | -89.88 dBc/Hz | -91.92 dBc/Hz | -90.39 dBc/Hz |
| Ring noise from the replica devices, amplifier, floor, stages | 78.5, 14.2, 0.3, 7.0% | 72.1, 20.0, 0.4, 7.5% | 81.6, 11.1, 0.3, 6.9% |
| Band 7 at vcal_hi, band 0 at vcal_lo (cal_top_mhz, cal_bottom_mhz) | 1079.6, 246.1 MHz | 862.4, 178.5 MHz | 1387.1, 352.1 MHz |
| Least band span, worst slope ratio in a half window | 1.327, 1.238 | 1.303, 1.249 | 1.348, 1.186 |

Every band stays within +-6% of its 27 C frequency at a fixed vctrl at each corner's process
and supply. The tables that `make crossing-params` fitted at tt and 1.80 V at -40 and 125 C
on commit ccf9fbc let the logic bench's case `drift_fitted` pass at N = 16 and N = 8 (section
2). The supply sensitivity is that of a fixed vctrl, which the loop tracks only below its
bandwidth; 182.3 MHz/V at tt is about 23% a volt at 800 MHz. The tuning pole lies at 53 to 101 MHz,
below the plan's 150 MHz: more amplifier current raised it but made the amplifier's loop
peak, because the input pairs' gates hold vsense's pole near its crossover, so the pole is
measured and counted in the model's loop phase instead (`doc/notes/vco-tuning-current.md`).
At the window's top the heads leave saturation (head node 1.70 to 1.71 V on 1.80 V at tt in
band 7 from 0.897 to 1.118 V), which compresses band 7's upper half and leaves its span at
ss_hot 1.303 against 1.31.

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
| 0x03 | BAND | written: starting band of the search, or band for force band; read: band applied | 0x04 |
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

After reset release, the sequencer holds N = 8 and waits 64 reference cycles for the bias and
the preset (32 after a start, a soft reset or an auto-recalibration, when the bias is
already running). It then searches the band in three counts at vcal_mid (32, 32 and 128
cycles, targets 4 N, 4 N and 16 N), counts the other of b and b + 1 (128 cycles), presets
the filter to the end of the window on the target's side and counts there (32 cycles of
wait and 128 of count), sets code = round(48 N / |count_end - count_mid|) while the preset
returns towards vcal_mid, applies P and S, and enables the PFD. Lock is asserted after 32
clean reference cycles and dropped after 4 bad ones. In the logic bench of the CI run
(model at tt, typical parameters, N = 16) the PFD is enabled 589.5 reference cycles and lock
asserted 633.5 cycles (12.67 us) after reset release, and a forced neighbour retry
(`retry_target`) locked at 16.32 us (`doc/notes/logic-lock-time.md`).

A band other than 4 written to BAND is the starting band of the next calibrations. It is
counted at vcal_mid and at the end of its window towards the target, and kept without the
search when it passes the 5% test of step 5. A band that fails the test is dropped without an
error, and the search runs after the preset has returned to vcal_mid. BAND at 4, its reset
value, runs the search alone, so the sequence after reset release is unchanged. In the logic
bench of the CI run a kept starting band locked 7.80 us after its start, against 11.98 us
with the search. Band 0 as a wrong starting band locked 24.16 us after its start in the CI run of
f7ecccc, on the earlier sequence, and that figure was not read again. The bring-up code, its cases and its figures are
described in `doc/notes/bringup.md`. The logic bench holds two cases for the starting band
(`start_band` and `start_wrong`) and runs 24 cases. The case `band_too_fast` fails on model
assertions after its 16% step and is a listed miss of the bench
(`doc/notes/logic-band-too-fast.md`). The case `gain_range` pushes the vco six times faster
at vcal_hi, which no longer gives a count difference under 2 G N at N = 8 on the wider bands
of the second revision of the ring's current, so it is a listed miss too; `gain_range_target`
pushes the vco to ten times the target and is in the count. The cases `retry` and
`retry_failed` push by fixed factors (15% at the first end count) and pass on the typical
tables read after the tuning amplifier's slew (`doc/notes/model-tuning-slew.md`), as do
`retry_target` and `retry_target_failed`, which put each counted end 10% short of the
target. The drift case on the tables fitted at
-40 C and 125 C (`drift_fitted`) calibrates at each end at N = 16 and N = 8 and holds lock
while the tables drift to the other end. On the tables of the second revision it passes every
check, with vctrl moving between 0.871 and 0.881 V at N = 16 and between 0.821 and 0.830 V at
N = 8 and the tuning slope within 1.116:1 of the calibrated one (`doc/notes/logic-drift-tables.md`).

### 2.1 Routed logic

The logic goes through the kit's stock OpenROAD flow (sky130hd platform) by one script,
`flow/flow.py`, with its settings in `flow/config.mk` and its constraints in
`flow/control.sdc`. The flow reads every file under `rtl/`, repairs timing at the slow and
fast corners together with a 5% derate, and routes. The script then times the routed design
with OpenSTA once for each corner, one Liberty at a time, on the parasitics that OpenRCX
extracted from the routed design, with the same SDC and derate. The kit's Liberty has no
view at 1.71 V or 125 C, so the slow view (ss, 100 C, 1.60 V) and the fast view (ff, -40 C,
1.95 V) are used, which lie outside the supply range on either side.

The constraints are listed below. The port budgets count from the mean clock arrival at
the registers.

| Constraint | Value | Reason |
|---|---|---|
| refclk | 20 ns | 50 MHz reference |
| divclk | 5.55 ns | up to 180 MHz during calibration |
| uncertainty | 0.25 ns setup, 0.05 ns hold | both clocks |
| derate | 0.95 early, 1.05 late | cells and nets |
| inputs rstn, scl, sda_in, lockwin | 6 ns max, 0 min, on refclk | asynchronous, each into a two-flop synchroniser (rstn on release) |
| outputs | 6 ns max, 0 min, on refclk, 20 fF | band, code, p, s, preset, sel, pfd_en, lock, sda_low |
| asynchronous inputs | max delay 20 ns, no hold check | one refclk period, so the first stage keeps its settling time |
| divclk to refclk | max delay 20 ns, datapath only, no hold check | the count is read two refclk cycles after its toggle has crossed |
| refclk to divclk | max delay 5.55 ns, datapath only, no hold check | count gate and the domain's reset, each into a two-flop synchroniser |

The flow bench in the CI run of section 1 gave the figures below, on the extracted routed
design.

| Corner | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| slow | 0.7941 | 0.3141 |
| fast | 3.9226 | 0.1388 |

The router ended with no DRC marker and no antenna violation. The routed logic holds 2032
cells (fill and well taps aside) of 17,612 um2 on a die of 233.34 by 233.34 um, 33.4% of the
core, and the bench used 4.61 CPU minutes on one thread. In the flow bench run on commit f9bdd86, before the
starting band was added to the logic, the worst setup path ended on bit 15 of the divclk count
at the slow corner, and the worst hold check was the removal of the divclk count at its reset
synchroniser at the fast corner. The flow's core utilisation is set to 30% with two free
sites either side of every cell, and the kit's slowest cells for pin access are kept out,
because routing dominates the bench's CPU time (`doc/notes/flow-cpu-time.md`). Global
routing leaves a tenth of met1 free, which halves the detailed router's first-pass
violations and its time (`doc/notes/logic-flow-cpu-time.md`). Yosys maps
the logic to more cells in the flow than the 1474 of the logic's own count, because the
kit's adder cells and set flip-flops are not used (`doc/notes/flow-counter-setup.md`).

## 3. Set-up

The project needs the sign-off command `signoff`, ngspice, Verilator, Icarus Verilog, the
SKY130 PDK under `$PDK_ROOT` and the OpenROAD flow scripts under `$FLOW_HOME` (with Yosys,
OpenROAD and OpenSTA), which this machine has. `signoff` is the project's sign-off: its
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
(`.ci/run`). `make build` draws and extracts the vco and builds the model around the RTL
(`build/model`), which the model and loop benches run and refuse once its sources have
changed. `make gds` draws the vco. Single benches run at one corner with
`make ring CORNER=ss_hot` (also `phases`, `divider`, `bias`, `pfd`, `pump`, `model`, and
`osc` for the drawn vco alone), the logic bench with `make logic`, the bring-up code against
the model with `make bringup`, the logic's flow with `make flow` (into `build/flow`), and the
whole transistor loop with `make loop-full CORNER=tt`. `make params` writes the typical model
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
| `flow/` | The logic's OpenROAD flow script, its settings and constraints, and its OpenSTA and summary scripts |
| `rtl/` | Control logic: two-wire target, registers, sequencer and frequency counter |
| `model/` | Real-number block models around the unchanged logic, and the model bench's testbench |
| `bringup/` | C bring-up code, and the Verilator harness that runs it against the model |
| `benches/` | Command benches run by `signoff`, the logic bench, the lane sampler load and the behavioural stand-ins |
| `signoff/` | The loop's and the drawn vco's configurations, the locked limits and the list of open items |
| `crossings/` | Configurations that add the corner crossings, run outside CI by `make crossings` |
| `tests/` | Tests of the benches' measurements, test inputs and the planted faults |
| `doc/` | Datasheet and the script that writes its rows table, design review table, design notes and plots |

## 5. Run time

The CI run of commit 0d0b08e on a clean clone took 25.1 minutes on eight cores: 16.8 for the
spec check of the loop's configuration, 6.4 for its three faults, about a minute for the
drawn vco's configuration, and the rest for the packages, the build and the tests. Its
children used 126.8 CPU minutes (123.9 user and 2.9 system, from the `times` line that
`.ci/run` prints after the sign-off), inside the 150 minutes that keep a two-core machine
inside CI's 120 and the 30-minute aim. The last CI run, of commit f1f4ab8, whose pfd bench
sweeps each pump code once, printed the same figure for every row and took 26.8 minutes on
eight cores (16.3 for the spec check, 8.2 for the faults) and 125.2 CPU minutes (122.4 user
and 2.8 system); its model bench under the loop filter fault took 7.0 to 9.4 CPU minutes a
corner. The same ring and bias but the loop filter took 242.0 CPU minutes and 46.5 minutes
in the CI run of 781157b, with the ring bench alone at 12.6 to 16.4 a corner against 5.6 to
7.2 here, so the sum moves with the machine's load (review finding L4), and the ring and
model benches are still over their lines: `cpu_budget` stays in `signoff/pending`. The
benches that time themselves printed the CPU minutes below in the run of 0d0b08e, with the
CI run of 0fd8f66, before the loop filter's preset driver was changed
(`doc/notes/preset-driver-lvt.md`), in brackets.

| Bench | tt | ss_hot | ff_cold | Budget a corner |
|---|---|---|---|---|
| loop (fit, settling and free runs, transistor cycles) | 12.7 (12.3) | 12.0 (11.7) | 13.8 (15.2) | 20 |
| model (fit, then model runs and noise budget) | 7.9 (7.8) | 7.5 (7.6) | 9.4 (8.8) | 6 |
| model under the loop filter fault | 5.9 (6.5) | 5.5 (6.1) | 7.5 (7.3) | 6 |
| ring | 5.8 (5.7) | 5.6 (5.5) | 7.2 (7.2) | 3 |
| divider | 1.4 (1.5) | 1.6 (1.4) | 1.7 (1.7) | 3 |
| phases (20 samples, tt only) | 5.9 (5.4) |  |  | 12 in all |
| flow (tt only) | 4.6 (4.2) |  |  |  |
| bringup (tt only) | 1.4 (1.1) |  |  |  |

The preset bench prints no time of its own; at the crossings, run four at a time outside CI
on commit ccf9fbc, it used 0.4 to 0.6 CPU minutes a corner.

The present ring needs longer runs than the first drawn one: its extracted netlist holds 306 devices and
472 lumped wiring capacitors against 230, its bands are slower, so the ring bench's and the
model's holds are longer (band 0 near 120 MHz at 0.40 V at ss_hot), the tuning amplifier's
slew adds a wait after each large vctrl step, the ring bench now also runs each band at -40
and 125 C and at two supplies (2.5 to 3.0 CPU minutes a corner), and the phases bench waits
12 cycles at 800 MHz for the ring's bias to settle. The CI runs of the vco before it, and what
was tried against their time, are recorded in `doc/notes/ci-run-time.md`.

CPU seconds depend on the machine and on how many simulations share it. On the machine of
the earlier runs, idle after the run of f7ecccc, the first 0.2 us of the tt settling deck took 26.3 CPU seconds alone, 32 to
40 s each with four copies at once, 39 to 49 s with six and 36 to 49 s with eight. CI keeps
eight benches running through most of its spec check, so its `times` sum counts the benches'
work about 1.35 to 1.85 times, and that factor moves from run to run (158.3 and 168.1 CPU
minutes for the same code at a2e975d and 5ea9e1c, and 186.1 and 171.3 for that of 647855c). signoff starts the
benches in the order of the rows that use them, and the ring benches hold three of the eight
slots for 10 to 15 minutes, so in the run of 647855c the ff_cold loop bench started 8.3
minutes into the spec check and ended it at 26.7. The runs of CI since the vco was drawn, and what was tried against
their time, are recorded in `doc/notes/ci-run-time.md`, and each bench's own cuts in the
notes named there. The time-outs of the benches that hold the vco were raised for its
extracted netlist (ring and divider 60 minutes, model 45, loop 90, phases 15 a sample, flow
20).

On a fresh clone with an empty HOME, `make loop` ran the loop bench at tt in 18.7 minutes of
wall time and 28.9 CPU minutes (commit 0a49584, before the loop bench was shortened), and
`make test` then passed every test; this was not repeated on the present commit, whose loop
bench took 12.7 CPU minutes at tt in the CI run. The whole transistor loop, kept out of CI,
took 29.0 CPU minutes at tt on the drawn vco of commit df3e495, and 36.3 CPU minutes with
its fit for 120 cycles near lock on the circuits of 6597da7. The crossings (`make
crossings`, outside CI) ran again at commit 783e825 in 63.0 CPU minutes, without the pfd
bench, which has no loop code at a crossing; at 125 C with low R and C band 7's span and
slope ratio miss, and ss_cold now meets the ring rows (`doc/notes/corner-crossings.md`,
section 0). The preset bench ran at the four crossings on the present loop filter
(section 0a of that note).
