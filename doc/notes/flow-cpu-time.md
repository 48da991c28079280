# CPU time of the logic's flow

## 1. Failure

The flow bench is meant to stay under 5 CPU minutes. The first run of the stock flow on
the logic (1600 cells after synthesis, 40% core utilisation, one thread) spent 285 s of CPU
on the router's pin access in global routing and the same again in detailed routing, whose
first two passes then took 191 s and 195 s. It was stopped there, past 15 CPU minutes.

## 2. Cause

Pin access costs from 0.2 s to 65 s of CPU a kit cell on this machine. Each of 310 kit
cells was placed twice (upright and mirrored) in an empty 40 by 20 um floorplan with its
pins tied across the pair, and pin access was run on it alone. The costliest cells that the
first netlist held are listed below. Six more took 2.7 to 4.0 s, and the other 80 or so
took 0.2 to 2.5 s.

| Cell | Pin access, two instances (s) |
|---|---|
| fa_1 | 51.7 |
| dfrtp_1 | 18.9 |
| dfstp_1 | 15.8 |
| and3_1 | 10.8 |
| a222oi_1 | 8.0 |
| ha_1 | 1.3 |
| nand2_1 | 0.5 |

The detailed router's first three passes rework the whole die. With one free site beside
each cell they took 130, 114 and 103 s of CPU with 1003, 315 and 297 violations left, and
abutted cells left over 1200 after the first pass.

## 3. Fix

The changes below were made in order, and the table gives the CPU seconds of pin access,
of the global and detailed routing steps and of the whole flow. The free sites are on
either side of each cell, and the first three runs used one thread, the others two.

| Run | Pin access | Global routing | Detailed routing | Whole flow |
|---|---|---|---|---|
| first flow, 40% utilisation | 285 twice | 303 | stopped after two passes | over 900 |
| no adder cells, cells slower than 2.5 s kept out, pin access once, 40% | 180 | not recorded | first pass 195, stopped | not finished |
| the same with one free site, 30% | 94 | 119 | 433 | 661 |
| two free sites, 30% (kept) | 91 | 120 | 359 | 590 |
| three free sites, 25% | 99 | 129 | 332 | 584 |
| two free sites, 30%, flow bench | 91 | 117 | 247 | 476 |

The cells kept out are listed in `flow/config.mk`, and a cheaper cell of the same
function is always left. Of the flip-flops only dfrtp_1 and dfxtp_1 are left, so set
flip-flops become dfrtp_1 between inverters. The detailed router reuses the pin access of
global routing (`-no_pin_access`), and every run that finished ended with no DRC marker
and no antenna violation. The router's first pass left 1266 violations with abutted cells,
1003 with one free site, 672 with two and 582 with three. Three free sites on a larger die
saved less than 1% and were not kept.

## 4. Result

The flow bench (`signoff sim signoff/ludlaneclock.toml flow --corner tt`) on commit f9bdd86
printed flow_cpu_minutes = 7.93, and took 5.2 minutes of wall time on two threads. Its
router passes were the same as those of the kept run above, so the 31% less detailed
routing time is the load of the machine, which varies the CPU time of a run this much.
The bench stays above the 5 minutes aimed at, with detailed routing half of it and pin
access a fifth. Its time is counted in the item cpu_budget of `signoff/pending`.

## Later change

The flow now runs on one thread, and global routing leaves a tenth of met1 free, which
brought the bench to about 4.5 CPU minutes (`doc/notes/logic-flow-cpu-time.md`).
