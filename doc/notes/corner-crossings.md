# Corner crossings run outside CI

## 0. Run on the second revision of the ring's current

`make crossings` ran again at commit 783e825 (the circuits of the CI run of 781157b), four
simulations at a time. Sections 1 to 4 below are the earlier runs on the first drawn ring
and were not repeated. The ring bench read the figures below on the extracted vco.

| Figure | ss_cold | ff_hot | ss_lowrc | ff_highrc |
|---|---|---|---|---|
| cal_span_min (at least 1.31) | 1.340 | 1.288 (missed) | 1.219 (missed) | 1.425 |
| slope_ratio_max (at most 1.25) | 1.245 | 1.277 (missed) | 1.429 (missed) | 1.205 |
| cal_top_mhz (at least 842) | 842.4 | 1174.9 | 962.7 | 1178.8 |
| cal_bottom_mhz (at most 380) | 174.2 | 318.2 | 278.0 | 223.0 |
| fmin_mhz, fmax_mhz | 119.4, 928.8 | 224.2, 1265.4 | 197.3, 1016.6 | 137.8, 1257.2 |
| temp_drift_pct | -5.83 | -6.67 | -3.06 | -4.69 |
| supply_mhz_per_v | 514.3 | 97.2 | 374.9 | 65.3 |
| ring CPU minutes | 11.46 | 11.02 | 9.64 | 15.45 |

The ss_cold ring rows are met; band 7 at vcal_hi reads 842.4 MHz against 842, where the first
drawn ring read 717.0 MHz, and its slope ratio 1.245, where it read 1.570. At ff_hot and
ss_lowrc (125 C, low R and C) band 7's span and slope ratio miss: its heads leave saturation
at the window's top, as at ss_hot in CI (`doc/notes/vco-tuning-current.md`). At ff_hot band 7
moves 6.67% between 27 and 125 C at vcal_mid, beyond the +-6% target.

The osc bench read fmax_drawn at 924.9 (ss_cold), 1279.3 (ff_hot), 1028.6 (ss_lowrc) and
1258.1 MHz (ff_highrc) against 800. The pump bench read mismatch 0.57 to 3.89% and preset
settling 0.42 to 1.17 us (1.1663 us at ss_cold against the row's 1 us), and the bias bench
started in 0.18 to 0.31 us. The pfd bench ran at no crossing: it takes the loop's pump code
from `LOOP_CODES` in `benches/pfd.py`, which holds only the sign-off corners, and exited
with an error at each crossing, so pfd_offset and the pump's charge gain were not measured
at the crossings in this run. The divider bench counted without error at ss_cold, ss_lowrc and
ff_highrc (input from 119.4 to 1258.9 MHz), and failed at ff_hot: its low probe, band 0 at the
window's bottom, read periods from 4.188 to 4.490 ns, more than the bench's 10% spread, also
when run three times longer; the cause was not traced. The crossings took 63.0 CPU minutes in
all (ring 48.2, divider 9.2, osc 3.4, pump 1.8, bias 0.4, pfd none), from the `cpu_minutes` lines that
`make crossings` prints.

## 0a. The preset bench at the crossings

The preset and pump benches were run at the four crossings on commit ccf9fbc, whose loop
filter presets C1 through a driver with an nfet_01v8 and a pfet_01v8_lvt input pair
(`doc/notes/preset-driver-lvt.md`), with the vco of section 0. The ring and the other benches
were not run again for this change.

| Figure | ss_cold | ff_hot | ss_lowrc | ff_highrc |
|---|---|---|---|---|
| hi_settle_us (at most 0.64) | 0.124 | 0.067 | 0.074 | 0.096 |
| lo_settle_us (at most 0.64) | 0.117 | 0.073 | 0.071 | 0.094 |
| hi_vctrl_short_mv | 1.09 | 2.30 | 1.73 | 1.20 |
| lo_vctrl_short_mv | 0.50 | 1.15 | 1.03 | 0.38 |
| band7_end_count (at least 272.7) | 270.27 (missed) | 377.58 | 310.01 | 377.62 |
| pump preset_settle_us (at most 1) | 0.179 | 0.123 | 0.125 | 0.136 |

At ss_cold band 7 at vcal_hi clears the 270 that N = 16 needs by 0.10% only
(`doc/notes/preset-vcal-hi-cold.md`). The pump bench's figures were read on commit 0d0b08e,
whose loop filter differs from ccf9fbc's in a comment only.

## 1. Crossings

The crossings of the specification's ranges are run outside CI by `make crossings`. Its two
configurations, `crossings/ludlaneclock.toml` and `crossings/vco.toml`, include the sign-off
configuration of the loop and of the drawn vco, so the library, benches, rows and locked
limits are those of CI, and add the four corners below. signoff writes each corner's header
from the kit's own corner files. In every bench that holds the vco, the vco is the extracted
netlist of its drawn layout (capacitance only). signoff labels the loop configuration's rows
"on the schematic" because that configuration is of kind models, but its run netlists hold
the extracted vco. The other blocks are schematics.

The crossings are listed in the table below.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high |
| ff_hot | ff | 1.71 | 125 | low |
| ss_lowrc | ss | 1.71 | 125 | low |
| ff_highrc | ff | 1.89 | -40 | high |

The specification gives no range of its own for the resistors and capacitors, so ss_cold
keeps the high resistors and capacitors of ss_hot and ff_hot the low ones of ff_cold.
ss_lowrc and ff_highrc keep the supply and temperature of ss_hot and ff_cold with the
passives of the other end.

## 2. Results

Every figure in this section was printed by `make crossings` at commit 4f931f3, whose
circuits, layout and benches are those of commit 2cb10bb, unless its subsection names
another run. A figure that misses its row is marked "missed".

### 2.1 Oscillator

The ring bench swept every band of the extracted vco with the bias block's window, as
follows.

| Row or figure | ss_cold | ff_hot | ss_lowrc | ff_highrc |
|---|---|---|---|---|
| range_low (MHz, at most 400) | 138.0 | 401.6 missed | 345.1 | 173.5 |
| range_high (MHz, at least 800) | 839.8 | 1380.9 | 1093.9 | 1198.2 |
| band_overlap (%, at least 10) | 89.3 | 82.1 | 79.2 | 90.8 |
| band_span_cal (at least 1.31) | 1.852 | 1.307 missed | 1.279 missed | 1.891 |
| band_slope_cal (at most 1.25) | 1.570 missed | 1.238 | 1.288 missed | 1.133 |
| band_top_cal (MHz, at least 842) | 717.0 missed | 1276.7 | 1023.7 | 1085.0 |
| band_bottom_cal (MHz, at most 380) | 147.4 | 469.3 missed | 391.1 missed | 217.6 |
| vcal_lo, vcal_mid, vcal_hi (V) | 0.640, 0.851, 1.059 | 0.642, 0.853, 1.062 | 0.642, 0.852, 1.062 | 0.709, 0.942, 1.174 |
| Band and vctrl at 800 MHz (V) | 7, 1.222 | 3, 0.877 | 5, 0.887 | 7, 0.904 |
| Kvco near 800 MHz (MHz/V) | 509.9 | 531.9 | 470.0 | 1140.9 |
| Power at 800 MHz (mW) | 8.71 | 11.30 | 9.93 | 9.69 |

The osc bench of the drawn vco's configuration (band 7 at 1.30 V, eight sampler loads and
the prescaler) read fmax_drawn at 839.8, 1381.6, 1093.1 and 1200.6 MHz at ss_cold, ff_hot,
ss_lowrc and ff_highrc, against at least 800.

### 2.2 Divider

The divider bench counted every (P, S) pair through the prescaler and swallow counters
driven by the extracted vco with its sampler loads, as follows. At ss_cold the first run
stopped at its 30 ns input probe, before counting (`divider-probe-cold.md`). The figure
there comes from the rerun with the mended bench of commit 5d483d7, made by
`signoff sim crossings/ludlaneclock.toml divider --corner ss_cold`, and the other three
from `make crossings`. The row divider_low_input was added while these runs went on, so
it was judged at ss_cold and ff_highrc only, and the bench's own input figure stands for it
at ff_hot and ss_lowrc.

| Row or figure | ss_cold | ff_hot | ss_lowrc | ff_highrc |
|---|---|---|---|---|
| divider_count (0) | 0 | 0 | 0 | 0 |
| Input at band 0, 0.40 V (MHz, divider_low_input at least 120) | 137.9 | 401.7 | 345.1 | 173.2 |
| Input at band 7, 1.30 V (MHz) | 840.0 | 1380.9 | 1092.9 | 1200.4 |

### 2.3 PFD and reference receiver

The pfd bench ran the refbuf and PFD, and the PFD into the pump and filter for the offset
sweep. At ff_hot the bench stopped at the sweep (section 3.3), so no row was printed there.

| Row | ss_cold | ff_hot | ss_lowrc | ff_highrc |
|---|---|---|---|---|
| pfd_late (at least 5) | 5 | not printed | 5 | 5 |
| pfd_early (at least 5) | 5 | not printed | 5 | 5 |
| pfd_locked (0) | 0 | not printed | 0 | 0 |
| pfd_disabled (0) | 0 | not printed | 0 | 0 |
| pfd_dead_zone (ps, at least 300) | 659 | not printed | 610.1 | 355.9 |
| pfd_pair_skew (ps, at most 50) | 32.33 | not printed | 39.13 | 19.48 |
| pfd_gain (%, -5 to 5) | -1.644 | not printed | -0.9835 | -0.8262 |
| pfd_offset (ps, -50 to 50) | 44.97 | missed, no zero crossing within 200 ps | -20.25 | -3.483 |

### 2.4 Charge pump and loop filter

The pump bench gave the figures below.

| Row or figure | ss_cold | ff_hot | ss_lowrc | ff_highrc |
|---|---|---|---|---|
| pump_mismatch (%, at most 10) | 1.773 | 3.874 | 1.667 | 3.085 |
| pump_leakage (nA, at most 10) | 0.001 | 0.0289 | 0.028 | 0.0021 |
| preset_settling (us, at most 1) | 0.9113 | 0.3362 | 0.3856 | 0.6097 |
| Iup at code 29 (uA) | 36.00 | 45.78 | 47.05 | 40.31 |

### 2.5 Bias

The bias bench gave the figures below. The last three columns come from the same bench at
the CI corners, run once through `signoff sim signoff/ludlaneclock.toml bias` on the same
circuits.

| Row or figure | ss_cold | ff_hot | ss_lowrc | ff_highrc | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| bias_startup (us, at most 5) | 0.305 | 0.190 | 0.234 | 0.196 | 0.213 | 0.268 | 0.162 |
| ibias_vco (uA) | 7.14 | 15.07 | 15.46 | 7.37 | 10.30 | 11.10 | 10.25 |
| ibias_cp (uA) | 8.27 | 10.53 | 10.77 | 9.24 | 9.98 | 8.15 | 12.28 |
| Pump unit (uA) | 1.240 | 1.580 | 1.616 | 1.386 | 1.496 | 1.223 | 1.843 |
| Power (uW) | 249.3 | 506.6 | 512.3 | 305.0 | 384.2 | 375.5 | 418.8 |

### 2.6 Model at tt, -40 C and 125 C

The model bench was run at tt and 1.80 V at both ends of the temperature range (corners
tt_cold and tt_hot of `crossings/ludlaneclock.toml`) by `make crossing-params` at commit
5d483d7, whose fit gives the logic bench's drift tables. Its rows read as follows, on the
model fitted to the schematic blocks and the extracted vco.

| Row or figure | tt_cold | tt_hot |
|---|---|---|
| bandwidth_low (MHz, at least 1.5) | 2.007 | 2.089 |
| bandwidth_high (MHz, at most 3) | 2.350 | 2.404 |
| phase_margin (deg, at least 55) | 59.65 | 58.73 |
| lock_time (us, at most 25) | not measured | 22.12 |
| model_assertions (0) | 0 | 0 |
| jitter (ps, at most 12, model estimate) | 17.13 missed | 12.01 missed |
| Band, pump code and lock vctrl at N = 16 (V) | 7, 7, 0.948 | 5, 11, 0.872 |

## 3. Misses

None of the misses below was mended. Sections 3.1 to 3.4 are listed under the key
`crossings` in `signoff/pending`, and section 3.5 under `crossing_drift`.

### 3.1 Ring with low resistance and heat

At ff_hot and ss_lowrc band 0 at vcal_lo runs 469.3 and 391.1 MHz against at most 380, and
band 0's lowest point at ff_hot is 401.6 MHz, so the specification's row range_low is
missed there. The least calibration span falls to 1.307 and 1.279. The floor current of
every stage is a copy of ibias_vco, the beta multiplier's current, which rises with low
resistance and with heat. It reads 15.1 and 15.5 uA at these crossings against 10.2 to
11.1 uA at the CI corners, which pair low resistance with cold and high resistance with
heat, so the two effects cancel there. A floor that does not follow the beta multiplier
would touch the bias and the vco at every corner, and every loop bench would move, so
neither was changed.

### 3.2 Ring at ss and -40 C

At ss_cold band 7 at vcal_hi runs 717.0 MHz against at least 842, and reaches 800 MHz only
at 1.222 V, above vcal_hi (1.059 V). The worst slope ratio inside a half window is 1.570.
The channel N = 16 is therefore not accepted by the band search at this crossing, and the
loop cannot lock there at 800 MHz. ibias_vco reads 7.14 uA, so the floor adds less than at
any CI corner, and every band of the bench needed its longer second run to show enough
edges at the lower levels. The schematic vco read 865.4 MHz and a slope ratio of 1.50 at
the same crossing before it was drawn (`vco-calibration-window.md`).

### 3.3 PFD and pump offset at ff_hot

At ff_hot the pfd bench's offset sweep at code 15 gave the net charges below, which are
positive over the whole sweep, so the bench stopped with no zero crossing. By the two
earliest steps the zero lies near -220 ps, against -50 to 50 ps.

| Phase error (ps) | -200.1 | -100.1 | 0.3 | 100.3 | 200.3 |
|---|---|---|---|---|---|
| Net charge (fC) | 0.124 | 0.776 | 1.661 | 4.969 | 7.106 |

The charge rises by about 0.7 fC for each 100 ps with the divider early and by 2.1 to 3.3
fC with it late, so the dn switch's extra time adds much less charge than the up switch's.
At zero error the cycle holds -5.9 fC in the first nanosecond after the reference edge and
+8.2 fC in the next. In the same cycle the replica buffer held dummy 39 mV below out
before the pulse (0.857 against 0.896 V) and lifted it to 0.977 V during the pulse. Every
other pfd row at the three other crossings and the pump's rows at ff_hot hold. The cause
within the switch drive was not found, and the circuit was not changed.

### 3.4 Model's forced retry at tt and -40 C

At tt_cold the model bench's forced neighbour retry at N = 12 ended with error code 5
(status 0x54): the neighbour band failed its end test too, so the bench printed no lock_us
and lock_time was not measured. Every channel from N = 8 to 16 locked, in 13.8 to 17.1 us.
The bench scales the vco so that the kept band's end lies 10% short of the target
(`model-retry-trigger.md`), and at -40 C that scale also takes the neighbour out. It was not
looked into further.

### 3.5 Drift from -40 C to 125 C

The logic bench's drift case on the tables of section 2.6 (`drift_fitted`) failed and ran
as a listed miss of the logic bench, for the cause given in `logic-drift-tables.md`. Since
the shorter start-up sequence and the filter of the second revision it passes on the same
tables (`logic-drift-tables.md`, section 4).

## 4. Earlier runs

The first crossings were run on the schematic before the vco was drawn, with model headers
written by hand. Their figures are replaced by those above, since the bias window, the
pump's switches, the PFD's switch drive and the vco have changed since. The down current
that those runs doubled at ss and -40 C came from the hand-written header, not the pump
(`pump-down-gate-cold.md`). What they showed still holds in two places: the pump's
transmission gates keep the up current at ss and -40 C (`pump-gate-pass-cold.md`), and the
vco's calibration window does not follow both the slow cold and the fast hot crossing
(`vco-calibration-window.md`). The preset now settles in 0.911 us at ss_cold, inside the
1 us of preset_settling, where the schematic runs took 1.06 us.
