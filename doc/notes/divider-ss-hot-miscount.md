# Divider miscount at ss_hot, lowest input frequency

## 1. Failure

The divider bench at ss_hot, band 0 at vctrl 0.40 V (233 MHz in), counted 14 input cycles
in one output period where P = 6, S = 4 needs 16. It was the second counted period of that
pair, so the pair change itself was not the cause. The other 53 counted periods at that
setting, and every period at 992 MHz, counted right. The run was
`signoff sim signoff/ludlaneclock.toml divider --corner ss_hot`.

## 2. Cause

Not found yet. Two candidates are open. The bench runs the low setting with a 200 ps step
limit (about 21 steps a cycle), a reltol of 3e-3 and xtrtol 7 to keep its run time near
25 minutes, and a coarse step can lose the discharge of a precharged TSPC node. The
other candidate is a real hold or leakage fault of a TSPC stage at 125 C at the slowest
clock, where each dynamic node floats for about 2 ns.

## 3. Check

The pair (6, 4) alone was run again at ss_hot, 233 MHz, with an 80 ps step limit (about
50 steps a cycle) and the default tolerances, for 11 output periods after start-up. Every
period counted 16. This points at the bench's step limit rather than the circuit, but it
does not prove it, because the failing period came after 13 other pairs.

## 4. Open

The low setting needs 50 steps a cycle in the bench, which roughly doubles its run time.
Until that is afforded, the row `divider_count` stays in `signoff/pending`.
