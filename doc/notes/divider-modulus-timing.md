# Divider modulus-control timing

## 1. Design

The prescaler holds two TSPC flip-flops, with q1 = q1 NOR q2 and q2 = q1 AND mc. It runs
10, 00 with mc low and 10, 01, 00 with mc high, and the decision is made on the edge that
ends state 10. The prescaler output is the inverse of q1, so the counters are clocked on the
same edge at which the prescaler samples mc. The new mc is needed at the next sampling edge,
two input cycles later at the earliest (state 00, then 10). divclk is the terminal count
retimed on that edge, so it rises on the edge that loads P and S.

## 2. Measured margins

The margins below were taken from vco-driven runs with the default solver tolerance and
pairs (4, 3), (5, 4) and (8, 0). The mc slack is the time from the last mcb crossing to the
prescaler edge that samples it. The counter slack is the time from the last crossing of any
counter next-state net to the counter clock edge.

| Corner, setting | Input | mc slack | Counter slack | Periods counted |
|---|---|---|---|---|
| ff_cold, band 7, 1.30 V | 1347 MHz (743 ps) | 1168 ps | 990 ps | 6, all right |
| ss_hot, band 7, 1.30 V | 989 MHz (1011 ps) | 1489 ps | 1181 ps | 6, all right |

The hold race inside the second flip-flop is the tightest margin found. When q1 falls,
q1b rises and discharges that flip-flop's input node, so its precharged node must fall
first. On the first 12 divide-by-3 edges of each run it fell at least 72 ps earlier at
ff_cold, band 7 (1347 MHz), and at least 125 ps earlier at ss_hot, band 0 (235 MHz). The
flip-flop outputs held high over a clock half-period drooped by at most 0.10 V at ss_hot.

## 3. Start-up

The counters have no reset. A start state outside the count sequence falls through to 1
within 15 prescaler cycles, so the first divclk edge can come up to about 100 ns after the
clock starts at 312 MHz (ff_cold, band 0). The divider testbench waits for three divclk
periods before it counts.
