# Flow runs that ended on an antenna diode

## 1. Design

The flow bench routes the control logic in the stock OpenROAD flow and times the routed
netlist (`6_final.v`) with OpenSTA on the extracted parasitics (`6_final.spef`). The
script fails when a driver on a net has no parasitics. The routed logic of the CI run of
f7ecccc needed no antenna diode.

## 2. Failure

Three forms of the sequencer with the shorter start-up of `logic-lock-time.md` went
through `signoff sim signoff/ludlaneclock.toml flow --out build/work/flow -j 1`. They
differ only in where the flag that marks the bias as running is set, and their model runs
are cycle for cycle the same.

| Flag set | Antenna repair | Result |
|---|---|---|
| in step 1, whatever the divider | none after global routing, one diode after detailed routing | the detailed router stopped on an assertion (`GuideProcessor::coverPins`) in the incremental route after the repair |
| at the end of the bias wait | one diode on count_value[9] after global routing | routed with no violation, but 2 drivers without parasitics (counter.value[9] and its load _1994_/A), so no slack was printed |
| in step 1 when the divider is legal (kept) | one diode after global routing | setup slack 0.7432 ns, hold slack 0.1189 ns, 0 DRC markers, 0 antenna violations |

## 3. Cause

Both failures follow an antenna diode that the flow inserts. The first looks like a fault of
the detailed router's incremental run, which reads the new diode without its pin access.
In the second, the SPEF names the diode (ANTENNA_1) on a net whose Verilog netlist holds no
physical cells, and OpenSTA drops that net's parasitics for the load that shares the diode's
route. The third run placed its diode too and was timed in full, so the loss depends on
where the diode lands.

## 4. Fix

None in the flow, whose files lie outside the logic. The committed logic is the third form,
which routes and times cleanly. Any later change to the logic can meet either failure
again. The flow needs the timing run to read a netlist that holds the diodes (or the routed
database), and the incremental route to run its pin access.
