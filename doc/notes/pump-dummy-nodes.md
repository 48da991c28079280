# Dummy nodes of the charge pump

## 1. Design

Each steering pair of the pump steers its current either to out or to a dummy node of its
own, dummyp for the up pair and dummyn for the dn pair. Each dummy node is held at out by a
follower of its own, built from the same two complementary five-transistor halves as the
replica buffer. The replica buffer now drives only the node replica, which carries the gates
of the two followers, so out is loaded by no more than the replica's two small input pairs.

An idle pair passes its whole current through its dummy node, into dummyp and out of
dummyn. At code 63 that is 94.5 uA at tt and about 116 uA at ff_cold, and near either end
of the window only one half of a follower has headroom, so each half must take the whole
current alone. The follower devices are sized as listed below.

| Device | Size (um) | Current | Reason |
|---|---|---|---|
| XNtailu, XNtaild | 80/4, 80 fingers | 120 uA | 1.27 times the code 63 current, copied from units at l = 4 like the pump's, so the ratio holds at every corner |
| XPtailu, XPtaild | 240/4, 240 fingers | 120 uA | as above |
| XNinu, XNfbu, XNind, XNfbd | 80/0.5 | 60 uA | 0.75 uA/um, the density of the replica's nfet half, so Vgs at 1.3 V in is unchanged |
| XPldu, XPoutu, XPldd, XPoutd | 100/0.5 | 60 uA | 0.6 uA/um, Vsg under 1 V |
| XPinu, XPfbu, XPind, XPfbd | 120/0.5 | 60 uA | 0.5 uA/um, Vsg at 0.4 V in is unchanged |
| XNldu, XNoutu, XNldd, XNoutd | 30/0.5 | 60 uA | 2 uA/um, takes the whole tail at 0.4 V |
| XPnbuf, XNnbuf, XNpbuf, XPpbuf | 24/4 and 8/4 | 12 uA | tail diodes of their own, so the followers' gate load and drain kicks stay off ibias and nref |

The steering switches are 8 um pfets (two fingers of 4 um) and 2 um nfets. As a switch turns
off it dumps part of its channel charge into out, and with the dummy nodes held firmly that
charge sets the zero-charge error. With 32 um pfets and 4 um nfets it read -152 ps at ss_hot,
code 14, and with 8 um pfets and 4 um nfets +77 ps at tt, code 9, and +90 ps at ff_cold,
code 7.

The table below gives the follower error at code 63 with both pairs idle, from a DC sweep of
out over 0.4 to 1.3 V in steps of 0.3 V. Both followers carry the current at every corner,
with an error that stays under 0.15 V.

| Corner | dummyp - out | dummyn - out |
|---|---|---|
| tt | +78 to +136 mV | -82 to -128 mV |
| ss_hot | +75 to +133 mV | -78 to -145 mV |
| ff_cold | +74 to +128 mV | -84 to -116 mV |

## 2. Failure

With one dummy node shared by both pairs, the charge gain depended on the sign of the phase
error. The 32 um pfet dummy switch kicked the shared node 45 to 90 mV as it turned off, the
node needed more than 4 ns to recover, and the dn pair, still on its dummy switch, passed that
charge to the sink. The loop bench at ss_hot hunted (bursts of about 25 ps every 10 to 30
cycles near zero error) and read lock_ps 21.25 against its limit of 20 ps.

## 3. Cause and fix

The kick of one pair's dummy switch reached the other pair through the shared node. A
capacitor of a few pF on that node cuts the kick only 15 to 30 times, against the 57 times
needed at 20 ps and code 9, so each pair was given its own node and follower, and the
switches were narrowed to bring the zero-charge error back inside the pfd_offset limit.

## 4. Figures

### 4.1 Charge gain and zero-charge error

The charge per cycle was measured with hand decks built like the pfd bench's offset sweep
(`set ngbehavior=hsa`, breakpoints 25 ps apart around the edges, the second of two cycles at
each error), at errors of -200, -100, -50, -20, 0, +20, +50, +100 and +200 ps. The gain on
each side is the charge at an error less the charge at zero error, over the error. It is
given below as its worst deviation from the pump current, which is the pump bench's
iup_ua_code29 scaled to the code (1.50 uA a code at tt, 1.23 at ss_hot, 1.85 at ff_cold).

| Corner, code | Shared node: worst gain | Shared node: zero-charge error | Own nodes: worst gain | Own nodes: zero-charge error |
|---|---|---|---|---|
| tt, 9 | +85% (+100 ps) | -3.6 ps | -9.5% (+200 ps) | +39.6 ps |
| tt, 30 | -40% (-200 ps) | +10.1 ps | -11% (+20 and +200 ps) | +20.3 ps |
| ss_hot, 14 | -58% (-200 ps) | +8.0 ps | -8.8% (-200 ps) | -30.7 ps |
| ff_cold, 7 | +141% (+100 ps) | -10.7 ps | -16.5% (+200 ps) | +61.6 ps |

The gain meets the 10% target at tt and ss_hot at the loop's codes. At ff_cold it is 10 to 16%
low at +-200 ps and reads -13% and +11% at +-20 ps, where a 0.03 fC error in the charge of a
cycle is 10% of the gain. At code 30 it is 11% low at +20 and +200 ps. The zero-charge error
misses its 20 ps target at every corner. The corners spread it over about 90 ps at the
loop's codes, and the switch widths move all three corners together, so they can only centre
it.

The spread over the corners did not come from the switches. The followers sat several mV
off out, by the idle current they carried and by their own gain error, and each main switch
turn-on passed that step of srcp or srcn through out. Cancel banks on the dummy nodes and a
trim of the replica buffer brought the error within 13 ps at every corner
(`pump-zero-charge-error.md`).

### 4.2 Benches

The figures below come from `signoff sim signoff/ludlaneclock.toml BENCH --corner C
--out build/work/pump/BENCH_C -j 1`, before and after the change. CPU figures are user plus
system seconds of the run, on a machine shared with other runs.

| Figure (limit) | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| pfd static_offset_ps (-50 to 50) | 7.026 | 31.1 | 21.11 | -31.96 | -2.989 | 44.7 |
| pfd offset_code15_ps | 3.158 | 31.1 | 6.701 | -31.96 | -2.56 | 44.7 |
| pfd offset_code30_ps | 7.026 | 19.69 | 21.11 | -31.65 | -2.989 | 32.08 |
| pfd charge_gain_code15_ua | 20.97 | 21.01 | 15.2 | 17.29 | 26.52 | 24.45 |
| pfd charge_gain_code30_ua | 34.77 | 42.22 | 25.27 | 34.9 | 43.65 | 49.15 |
| pump mismatch_pct (10) | 1.776 | 1.858 | 1.931 | 1.854 | 3.007 | 3.045 |
| pump iup_ua_code29 | 43.537 | 43.501 | 35.602 | 35.579 | 53.575 | 53.534 |
| pump leak_na (10) | 0.0013 | 0.0011 | 0.028 | 0.0202 | 0.0021 | 0.0013 |
| pump preset_settle_us (1) | 0.4566 | 0.4565 | 0.5785 | 0.5784 | 0.3658 | 0.3657 |
| pfd CPU minutes | 2.19 | 3.31 | 3.00 | 3.74 | 2.98 | 2.90 |
| pump CPU minutes | 0.19 | 0.54 | 0.26 | 0.31 | 0.48 | 0.72 |

The other pfd figures do not depend on the pump and are the same before and after.

### 4.3 Step between the edge windows

The code 30 deck at tt was run with a step limit of 0.2 ns between the edge windows. With the
pfd bench's 1 ns limit there, the falling edges of refclk and divin, which meet within a few
ps at +50 ps of error, were crossed in steps of about 40 ps with ringing currents, and the
PFD gave a spurious up pulse 9.7 ns long (404 fC). The pfd bench's own sweep steps 100 ps, so
its divider falling edge never meets the reference's, but a finer sweep must limit the step
there too.

### 4.4 Loop

The loop bench at ss_hot was run with `signoff sim signoff/ludlaneclock.toml loop --corner
ss_hot --out build/work/pump/loop_ss_hot_after -j 1`. The figures before are those of the
settling run stepped at 25 ps or finer around every edge, with the shared dummy node. Code 14
was chosen in both.

| Figure (limit) | Shared node | Own nodes |
|---|---|---|
| lock_ps (20) | 21.25 | 5.521 |
| drift_ps (5) | 4.33 | 0.1034 |
| model_error_pct (20) | 22.48 | 6.153 |
| settled_error_ps | not recorded | -27.78 |
| spur_dbc (-35, stretch -45) | not recorded | -53.8 |
| power_mw (14) | not recorded | 9.935 |
| window_errors, cycle_errors (0) | not recorded | 0, 0 |
| CPU minutes | about 17 | 17.75 |

The loop no longer hunts. Over its last 20 cycles the error repeats -26, -27 and -31 ps.
With own dummy nodes but the 32 um pfet and 4 um nfet switches, the same run settled at
-162.7 ps and still wandered (lock_ps 23.4, drift_ps 12.47), so the narrow switches are
needed as well.

At tt the same bench (`--corner tt`, band 6, code 9) met every row with the own dummy nodes,
as listed below. The supply power at tt rose from 10.59 to 11.08 mW with the followers'
current. The loop bench was not run at ff_cold.

| Figure (limit) | tt, own nodes |
|---|---|
| lock_ps (20) | 0.1972 |
| drift_ps (5) | 0.2734 |
| model_error_pct (20) | 6.321 |
| settled_error_ps | 18.23 |
| spur_dbc (-35, stretch -45) | -55.16 |
| power_mw (14) | 11.08 |
| window_errors, cycle_errors (0) | 0, 0 |
| CPU minutes | 17.44 |
