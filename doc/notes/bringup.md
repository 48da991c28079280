# Bring-up code

## 1. Design

The bring-up code (`bringup/bringup.c` and `bringup/bringup.h`) programs the clock IP over its
two-wire port, starts calibration, waits for lock and reports. It is written in C and built by
g++ as C++ (`-std=c++17 -O2 -Wall -Wextra -Werror`). It reaches the IP only through three hooks
that the host supplies: a register write and a register read, each of one or more bytes
through the target's pointer increment, and a wait in microseconds. The code keeps no clock
of its own. Its only delays are the waits that it asks of the host, and every loop in it ends
by count.

The functions are listed below.

| Function | Action |
|---|---|
| `bringup_defaults` | P 8, S 0, BAND 4, 10 polls 10 us apart, 10 us hold |
| `bringup_channel` | P and S of channel N (P = N / 2, S = N mod 2), N 8 to 16 |
| `bringup_program` | checks the settings, reads ID, writes DIVP, DIVS and BAND in one transfer |
| `bringup_start` | writes start to CTRL, polls STATUS, confirms lock, reads back |
| `bringup_run` | `bringup_program`, then `bringup_start` |
| `bringup_read_back` | reads DIVP to COUNT (0x01 to 0x07) in one transfer |
| `bringup_describe` | one line with the result, P, S, band, code, STATUS, error code, COUNT and polls |

## 2. Sequence

The code runs these steps.

1. Refuse P outside 4 to 8, S of P or more, 2P + S above 16 or a band above 7, before any
   bus transfer.
2. Read ID, which must be 0xC1.
3. Write DIVP, DIVS and BAND in one transfer. P and S stay in their shadow registers until
   the next start, so a write while locked never moves N.
4. Write CTRL with start, and with auto-recalibrate when it is asked for.
5. Poll STATUS at most `polls` times, `poll_us` apart. The error bit ends the polls with the
   error code of bits 6:4, and the lock bit ends them with lock. Otherwise they end by their
   count, with no lock.
6. After lock, write 1 to STATUS bit 3, which clears a loss of lock left from an earlier
   run, wait `hold_us`, and read STATUS again. Lock must still be high and loss of lock low.
7. Read back DIVP to COUNT. P and S must read as written.

The results are given below.

| Result | Meaning |
|---|---|
| locked | Lock seen and held, P and S read back |
| setting refused | Step 1 refused P, S or band |
| bus error | A byte was not acknowledged |
| no device | ID did not read 0xC1 |
| read-back mismatch | Locked, but DIVP or DIVS read back other values |
| calibration error | STATUS error bit, with the error code in the report |
| no lock | The polls ended by their count with neither lock nor error |
| lock lost | Lock was seen, then low or lost at the second read |

## 3. Starting band

BAND (0x03) holds the starting band of the search as well as the band for force band. A band
other than 4 in BAND at start is counted first, at vcal_mid for 128 cycles as in step 4 of
the search, and then at the end of its window towards the target for 128 cycles as in step 5.
When the target passes the 5% test of step 5, that band is kept, the gain is set from these
two counts and the binary search is skipped. Otherwise the band is dropped without an error,
the preset returns to vcal_mid for 32 cycles, and the search runs as it does from reset. A
band is released only after the test of step 5 has accepted it. BAND at 4, its reset value,
runs the search with no starting band, so the sequence after reset release is unchanged. The
register is read at every start and keeps its value, so a restart by auto-recalibration
starts from it too (read from the logic, not run in a bench). No CTRL bit was added.

A kept band saves the search's three counts and the count of its neighbour less its own
count at vcal_mid, about 4.2 us with the step times of `logic-lock-time.md` (section 1). A
dropped band costs its two counts and two preset waits, about 6.6 us, on top of the search.
A neighbour retry adds about 5 us, so a dropped band followed by a retry would lock about
24 us after start. That combination was not run. The 25 us row is counted
from reset release, where BAND holds 4.

## 4. Harness

The code runs against the model through Verilator. `bringup/harness_top.sv` holds the model
(`model/loop_math.sv`, `model/pll_model.sv`) around the unchanged logic of `rtl/`, and brings
the applied band, code, P, S and pfd_en, the model's assertion count and a count of vco edges
out to the C++ harness. `bringup/harness.cpp` drives scl and sda bit by bit as a 400 kHz
controller with 625 ns quarters, in the same sequence as `model/twowire_host.svh`, and gives
the code its three hooks, each of which advances the simulation. The lock time runs from the
falling scl edge of the start byte's last bit to the rise of lock, as in the model bench. The
frequency is read from the vco edges over 100 reference cycles, which must be 100 N within one
edge. The edge count is first held against the parameter file itself, in case `edge_count`.
A change of the vco's scale or a stopped divclk is applied only after the start has cleared
lock, so the model never sees a step with lock high.

The bench `benches/bringup.py` builds the code with g++, then the harness with Verilator, and
runs each case in its own process. Every line of the log must belong to a case and be read,
and every case must be there with its totals. A build error, a crash, a line not understood
or a case missing ends the bench with an error and no figure. It prints `cases` and
`failures`, which the row `bringup` holds at 0, and its own CPU minutes.

## 5. Cases

The cases of the bench are listed below. Every case also fails on a model assertion.

| Case | Stimulus | Passes when |
|---|---|---|
| `edge_count` | logic held in reset (band 4, vctrl preset to vcal_mid), vco scaled by 1 and 0.5 | vco edges over 100 reference cycles within one edge of the parameter file's band 4 frequency at vcal_mid, and of half of it |
| `channel_8` to `channel_16` | channel N from reset | locked, P, S, band and code read back as the logic holds them, lock within 25 us and held, vco at N times 50 MHz |
| `failed_calibration` | vco scaled by 0.3 at N = 16, then by 4 at N = 8 | error code 2 read from STATUS, no lock, loop not released |
| `no_divclk` | divclk stopped at start, then stopped at the loop's release | error code 4 read; then no error due, polls end by their count of 10 with STATUS reading calibration done only |
| `locked_write` | locked at P 6, S 4, then P 4, S 0 written | P, S, band and code held and the vco still at 800 MHz 5 us after the write, DIVP and DIVS read 4 and 0; then locked at 400 MHz after start |
| `start_band` | search at N = 16, then its band written as starting band, then the end band on the far side of it (band 0 above band 3, else band 7) | kept band held and locked over 4 us sooner; the end band dropped and the search's band locked |

## 6. Figures

The figures below come from the model at the typical parameters of
`tests/cases/params_tt.txt`, fitted on the extracted vco at tt, in the run of `signoff sim
signoff/ludlaneclock.toml bringup --corner tt` on the merge of this code into the main line.
It ran 14 cases with 0 failures in 1.55 CPU minutes, the Verilator build included. In reset
the vco gave 1256 edges in 100 reference cycles (628 MHz) against 627.75 MHz from the
parameter file, and 628 edges at half scale.

The locked channels read as follows.

| N | Band | Code | Lock (us) | Vco (MHz) |
|---|---|---|---|---|
| 8  | 0 | 9 | 16.70 | 400 |
| 9  | 1 | 8 | 16.70 | 450 |
| 10 | 2 | 9 | 16.78 | 500 |
| 11 | 3 | 8 | 16.88 | 550 |
| 12 | 4 | 8 | 16.76 | 600 |
| 13 | 4 | 9 | 16.62 | 650 |
| 14 | 5 | 8 | 16.86 | 700 |
| 15 | 6 | 8 | 16.72 | 750 |
| 16 | 6 | 9 | 16.70 | 800 |

At N = 16 the search locked after 16.70 us, band 6 written as the starting band locked after
11.27 us, and band 0 written as the starting band was dropped and band 6 locked after
24.36 us. With divclk stopped at start the code read error code 4 at its first poll, and with
divclk lost at the loop's release it polled 10 times and reported no lock.

The code was first run on a parameter file fitted on the schematic vco (commit 705387b, the
same 14 cases, 0 failures). Its end-band case then wrote the band four away from the
search's band. Where the search chooses band 0, four away is band 4, BAND's reset value,
which runs the search alone and tests nothing, so the case writes the end band on the far
side instead.

In the logic bench (`make logic` on commit c41606f, model at tt) the cases `start_band` and
`start_wrong` gave 11.00 us for a kept band against 16.52 us for the search at N = 16, and
24.12 us (N = 16) and 24.38 us (N = 8) for a band four away, timed from the start strobe, on
the schematic-fitted parameters. On the parameters fitted on the extracted vco the search
chose band 2 at N = 8 after the N = 16 part had left band 2 in BAND, which was then kept as a
starting band, so the case failed against a reference that was not a search. The case now
writes BAND back to 4 before each reference search, and writes band 0 at N = 16 and band 7
at N = 8, which cannot reach the target. It then read 24.16 us (N = 16) and 24.22 us (N = 8)
(`signoff sim signoff/ludlaneclock.toml logic --corner tt`).
The other 18 cases printed the same logs, line for line, as the bench on the logic of commit
2cb10bb before the change (apart from Verilator's closing line, which names a source line of
the bench), so the sequence with BAND at 4 and every figure taken from it are unchanged.
