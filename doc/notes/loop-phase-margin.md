# Phase margin of the loop

## 1. Design

The loop filter keeps its third-order form and its preset switches. R1 is now 14 kOhm in
place of 22 kOhm, C1 is 35 pF in place of 28 pF, and GAIN in `rtl/control.sv` is 44 in
place of 30, so that the larger pump codes make up for the smaller R1. C2, R3 and C3 are
unchanged. The elements are listed below with their drawn sizes.

| Element | Device | Drawn size (um) | Before | Now |
|---|---|---|---|---|
| R1 | res_high_po | w 0.69, l 28.61 | 22 kOhm (l 45.60) | 14 kOhm |
| C1 | cap_mim_m3_1 | five plates of 59.01 x 59.01 | 28 pF (four plates) | 35 pF |
| C2 | cap_mim_m3_1 | 15.66 x 15.66 | 0.5 pF | 0.5 pF |
| R3 | res_high_po | w 0.69, l 15.87 | 8 kOhm | 8 kOhm |
| C3 | cap_mim_m3_1 | 6.20 x 6.20 | 0.08 pF | 0.08 pF |

The zero moves from 258 to 325 kHz at tt. The pole that R1 makes with C2 and C3 in parallel
(0.79 pF at tt with the vco's input) moves from 9.4 to 14.8 MHz, and the R3 C3 pole stays
near 72 MHz. The 14 kOhm length was found with an ngspice operating point of the kit's
res_high_po at tt (22.002, 8.000 and 14.000 kOhm at l = 45.60, 15.87 and 28.61 um), and the
model bench's AC fit reads 13.999 kOhm at tt.

The area of the filter's devices by their drawn size is given below. The preset switches and
the decoder are unchanged and not counted.

| Devices | Before (um2) | Now (um2) |
|---|---|---|
| MIM (C1, C2, C3) | 14,212 | 17,695 |
| res_high_po (R1, R3) | 42.4 | 30.7 |

## 2. Failure

Row phase_margin read 56.71 degrees at ss_hot in the CI run of f7ecccc, with the bandwidth at
1.916 to 2.370 MHz. That meets the limit of 55 degrees, but the review of the drawn loop
(findings H4 and K2) asks for 60 degrees at every corner and every N from 8 to 16, with the
bandwidth kept inside 1.5 to 3 MHz.

## 3. Cause

The model bench (`benches/model.py`, the loop algebra in `benches/loop_math.py`) takes each
channel's band, code and lock voltage from the model run through the logic. The loop gain
uses the local slope of the band's fitted tuning table over the lock voltage +-20 mV as
Kvco, the code times the mean of the fitted up and down unit currents at the lock voltage
as the pump current, and the five filter elements fitted from an AC run of the schematic
filter with the extracted vco on vctrl, so C3 holds about 0.19 pF of vco input. The
unity-gain frequency is found on a grid of 6001 points from 1 kHz to 1 GHz, and the margin
there is reduced by 180 fu / fref degrees, the lag of the PFD's sampling (half a reference
period). Row bandwidth takes the least and the greatest crossover over N = 8 to 16, and row
phase_margin the least margin.

The worst channel was N = 16 at ss_hot (band 7, code 14, 2.363 MHz, 56.69 degrees in a model
bench run of the former filter, 0.02 from the CI run). With the fitted
elements there (R1 26.1 kOhm, C1 31.4 pF, C2 0.577 pF, C3 0.281 pF) the zero lay at
194 kHz and the pole of R1 with C2 and C3 at 7.3 MHz, only three times the crossover. The
filter's own phase left 65.2 degrees and the sampling lag took 8.5. At tt the same pole lay at
9.4 MHz. The high resistance at ss_hot moves that pole down by 19%, and the code's rounding
(10 to 14 at ss_hot) spreads the crossover over 1.92 to 2.36 MHz, so the fastest channel sets
the margin.

## 4. Choice

The choices were worked out with `benches/loop_math.py` on the fitted parameters of model
bench runs of the former filter at the three corners, and the codes of each GAIN came from the
model binary built with that GAIN and run on the same parameters. The jitter estimate was
recomputed from each run's phase-noise table (`noise/phase_noise.csv`) for the new loop, and
the spur was scaled by the pump current at N = 16 times the filter's transimpedance at
50 MHz. The estimates reproduce the bench's figures of those runs to 0.01 degree and
0.01 ps.

A lower bandwidth gives margin, but the jitter estimate rises at every corner because the
loop high-passes the ring's noise. With the former filter and every code scaled by 0.9, the
margin reached 58.7 degrees at ss_hot and the jitter 16.07 ps at ff_cold against 14.67. A
smaller C2 or a larger R3 moves the ripple pole but raises the spur, and a larger C1 alone
lowers the zero but raises the jitter estimate (15.86 ps at ff_cold with 42 pF at the same
bandwidth). A smaller R1 with more pump current moves the ripple pole up, cuts the filter's
resistor noise and keeps C2. With R1 at 14 kOhm, C1 had to rise to 35 pF to keep the zero
well below the crossover at ff_cold, where R and C are low.

The first runs used GAIN = 43. At ff_cold N = 16 then took code 10 (its count difference of
66 gives 688 / 66 = 10.4), the bandwidth there fell to 1.977 MHz and the jitter estimate
read 14.73 ps against the 14.67 of the former filter. GAIN = 44 gives 704 / 66 = 10.7, so code
11, with the same least margin. That code turns to 10 if the count difference at ff_cold
reaches 68.

## 5. Figures

The figures below come from `signoff sim signoff/ludlaneclock.toml model --corner C --out
build/work/model_C -j 1` at each corner on the commit that holds this note. They are model
figures, with the filter fitted from its schematic and the vco from its extracted netlist.

| N | tt band, code | tt bw (MHz) | tt pm (deg) | ss_hot band, code | ss_hot bw (MHz) | ss_hot pm (deg) | ff_cold band, code | ff_cold bw (MHz) | ff_cold pm (deg) |
|---|---|---|---|---|---|---|---|---|---|
| 8 | 0, 13 | 2.199 | 63.50 | 2, 15 | 2.134 | 63.20 | 0, 8 | 2.108 | 63.20 |
| 9 | 1, 12 | 2.056 | 64.09 | 2, 18 | 2.166 | 63.00 | 0, 9 | 2.167 | 63.09 |
| 10 | 2, 13 | 2.245 | 63.29 | 3, 18 | 2.141 | 63.15 | 0, 10 | 2.063 | 63.28 |
| 11 | 3, 11 | 2.019 | 64.24 | 4, 15 | 1.882 | 64.70 | 1, 10 | 2.156 | 63.11 |
| 12 | 4, 11 | 2.089 | 63.96 | 5, 16 | 2.119 | 63.30 | 2, 9 | 2.049 | 63.30 |
| 13 | 4, 13 | 2.141 | 63.75 | 5, 19 | 2.168 | 62.98 | 2, 11 | 2.185 | 63.05 |
| 14 | 5, 11 | 1.959 | 64.45 | 6, 16 | 1.974 | 64.18 | 3, 10 | 2.094 | 63.23 |
| 15 | 6, 11 | 2.017 | 64.24 | 6, 20 | 2.162 | 63.03 | 4, 9 | 2.030 | 63.33 |
| 16 | 6, 13 | 2.129 | 63.80 | 7, 20 | 2.232 | 62.57 | 4, 11 | 2.164 | 63.09 |

The rows and the other figures of the same runs are given below, with the CI run of f7ecccc
in brackets.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| phase_margin (deg) | 63.29 (59.33) | 62.57 (56.71) | 63.05 (61.13) |
| bandwidth (MHz) | 1.959 to 2.245 (2.099 to 2.370) | 1.882 to 2.232 (1.916 to 2.360) | 2.030 to 2.185 (2.029 to 2.309) |
| jitter estimate (ps) | 14.16 (14.29) | 11.15 (11.28) | 13.56 (14.68) |
| filter's part of the jitter (ps) | 2.64 | 2.30 | 2.44 |
| lock_time, forced retry (us) | 23.32 (23.96) | 23.08 (24.26) | 23.94 (24.20) |
| gain_for_2p1mhz | 44.1 | 45.1 | 43.9 |
| preset_settle_us of the fit | 0.574 | 0.730 | 0.458 |
| CPU minutes | 8.9 | 7.6 | 10.9 |

The margin now reaches 62.6 degrees or more everywhere, 2.6 degrees above the target. The
amplifier and replica poles of the second ring revision (section 9 of the architecture) are
not in the model yet, and K2 puts them at about 2 to 3 degrees near 2.3 MHz, so that
headroom will be used up when they are.
