# Drawn vco too slow to simulate

## 1. Failure

The first drawn vco extracted to 747 transistors, because every finger of the layout is its
own instance: 272 fingers of 6 um in the starving devices, inverters in 3 and 6 um fingers
and latches in 0.9 and 1.8 um fingers. The ring bench on the extracted vco took 17 to 20 CPU
minutes a corner, far beyond the share of CI's 150 CPU minutes that the vco's benches can
take.

## 2. Cause

ngspice pays set-up and matrix load for every instance. The osc bench's deck at tt (30 ns,
2509 time points) spent 2.37 s in subcircuit and parameter expansion, 60.3 s in matrix load
and 95.2 s in all.

## 3. Fix

The devices are drawn again in fewer and wider fingers with the sizes of analog/vco.sp
unchanged. Fingers are kept to 13.2 um at most, because Magic's latch-up rules (LU.2 and
LU.3) need every diffusion within 15 um of a tap and the taps of a row run along its rail.
A first try with 24 um fingers failed those rules on the starving devices and on the small
devices lifted to their pin line. The table gives the drawn fingers.

| Device | Before | After |
|---|---|---|
| XMhead | 44 x 6 um | 20 x 13.2 um |
| XMtail | 20 x 6 um | 10 x 12 um |
| XMpa, XMpb | 4 x 6 um | 2 x 12 um |
| XMna, XMnb | 4 x 3 um | 2 x 6 um |
| XMla, XMlb | 4 x 1.8 um | 1 x 7.2 um |
| XMlna, XMlnb | 4 x 0.9 um | 1 x 3.6 um |
| band switches XMs1 to XMs7 | 2 x 3 um | 1 x 6 um |
| XMtune | 32 x 5 um | 16 x 10 um |
| XMpdiode, XMpcopy | 16 x 5.5 um | 8 x 11 um |
| XMndiode | 8 x 5 um | 4 x 10 um |

The extracted vco then held 377 transistors, and 385 after the longer floor device of ten
9.5 um fingers that came later. The same osc deck at tt spent 1.06 s in
expansion, 23.4 s in matrix load and 34.8 s in all, and signoff's osc bench over the three
corners dropped from 3 min 37 s to 2 min 16 s of CPU for the whole run of signoff/vco.toml.

The wider fingers cost speed. The osc bench (band 7, vctrl 1.30 V) read the figures below
on the extracted vco before and after the redraw, with the buffers and bias unchanged.

| Corner | 747 transistors (MHz) | 377 transistors (MHz) |
|---|---|---|
| tt | 1219.7 | 1152.0 |
| ss_hot | 1070.8 | 1001.2 |
| ff_cold | 1437.8 | 1370.7 |

The extracted wire on the ring nodes moved by less than 1.5 fF (50.98 to 57.70 fF), so the
loss of about 6% comes from the devices. Splitting the latches back into four fingers in a
scratch copy of the extracted netlist gained only 0.9% at ss_hot, and the rest was not
isolated.

## 4. Parallel fingers merged

After the redraw the whole CI run of commit 923b930 still took 295 CPU minutes and 49.8
minutes on eight cores, against 150 and 30. The vco's benches dominated it. One band 7 deck
of the ring bench at tt (93 ns) took 51 s on Magic's netlist, 49 s with every wiring
capacitor removed and 26 s on the schematic of the same sizes, so the cost lies in the 385
transistor instances and not in the 1215 capacitors.

Fingers that share drain, gate, source, bulk, model and every size (junction areas and
perimeters too) are one device with a multiplier, so layout/merge_fingers.py writes them as
one instance with m set to the count. Outer fingers, whose junctions differ from the inner
ones, stay apart. The netlist then holds 229 devices. The kit scales each device's mismatch
draw by the square root of l w mult, so the merged device is given mult as well, and its one
draw has the spread of the mean of its fingers' draws. A first try with m alone gave each
merged device the spread of one finger, and the phases bench read 7.24 and 9.89 degrees.

The merged netlist is the cell's extracted netlist in signoff/ludlaneclock.toml (key
extracted, made by `make extracted` from Magic's netlist), and signoff still matches it
against the schematic. signoff/vco.toml keeps Magic's own netlist. The table compares runs
through `signoff sim` at tt on the two netlists.

| Bench at tt | Magic's netlist (CI run of 923b930) | Fingers merged |
|---|---|---|
| ring band 7 deck alone | 51 s | 30 s, band 7 at 1188.0 MHz in both |
| ring | 12 to 18 CPU min (runs while designing) | 4.0 CPU min, every figure the same |
| divider | 15.8 CPU min | 7.5 CPU min, fin 239.9 and 1193.7 MHz |
| model | 11.3 CPU min | 4.8 CPU min, every row the same |
| phases, 20 samples | 54.3 CPU min | 8.8 CPU min |

Without mismatch the figures are the same to every printed digit. The phases bench draws
other mismatch values on the merged netlist, and its worst figures over the 20 samples were
3.950 and 5.333 degrees, against 3.810 and 5.671 on Magic's netlist. Its search now starts
at band 0, 0.945 V for 400 MHz and band 6, 0.905 V for 800 MHz, where the samples of the
923b930 run settled, so 19 of 20 samples needed one run at 400 MHz and 18 at 800 MHz.
