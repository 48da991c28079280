# Frequency counter setup in the flow

## 1. Failure

The first run of the logic's flow missed setup on the frequency counter at the slow corner.
The worst endpoint was bit 15 of the divclk count (divclk at 5.55 ns, the kit's Liberty at
ss, 100 C and 1.60 V, 5% derate). The flow's own repair left it at -0.232 ns after the
floorplan, -0.291 ns after the repair against the built tree and -0.423 ns after global
routing, and every other endpoint met.

## 2. Cause

The platform's adder mapping turns every adder into the kit's full and half adder cells
before ABC runs. The 16-bit increment of the count became a ripple chain of ha_1 cells,
which ABC never restructures and the resizer can only upsize.

## 3. Fix

The flow leaves ADDER_MAP_FILE empty, so the adders reach ABC as gates and are mapped
against the reference period like the rest of the logic. The count then met setup with
0.991 ns to spare after the floorplan's repair. The mapped logic grew from 1600 to 1848
cells, partly because the set flip-flops became reset flip-flops between inverters (see the
note on the flow's CPU time). Without the adder cells the router's pin access also fell by
about 52 s of CPU, the cost of fa_1 alone.
