# Lock voltage of the fit against the transistor loop

## 1. Failure

The first loop bench read its lock voltage from a lean fit and then found the transistor
loop settling elsewhere, about 10 mV lower at tt and 80 mV lower at ss_hot. Every loop run
was a frequency step as well as a phase step, and at the end of the 2.2 us run at tt vctrl
was still falling (0.9154 V at the start, 0.9055 V at 2.0 us).

## 2. Cause

The ring's frequency at a fixed vctrl keeps rising for well over 100 ns after it starts,
so a lock voltage read from a short run depends on when it was read. In a ring run at tt,
band 6 and vctrl 0.898 V (20 ps steps), the frequency rose from 797.8 MHz over 20 to 30 ns
to 799.2 MHz over 105 to 115 ns. Between those two windows the bottom plates of the band
capacitors that are switched out rose by 53 to 55 mV in their cycle mean, while every
other node of the vco, vctrl, vbp, vbn and ibias_vco moved by less than 1 mV. A plate that
is switched out floats behind its off nfet. It follows the ring node through the
capacitor, its drain junction clamps it near 0 V at the bottom of each swing, and its mean
creeps up. A higher plate reverse-biases the junction further and lowers its capacitance,
which is the likely reason the load on the ring node falls with time. The junction
capacitance itself was not printed. At ss_hot the first loop locked in band 7, which has
all seven capacitors of each node switched out, and the ring there at 0.64 V rose from
812.0 MHz (15 to 30 ns) to 815.5 MHz (135 to 150 ns), 0.4% and still rising, which is
consistent with the larger offset at that corner.

Two smaller parts were found. The first fit started the ring without a kick and read it
from 15 to 40 ns, while the present fit kicks the ring and reads 5 to 14 ns. At tt they
gave 0.914 V and 0.898 V. The time step also moves the frequency: the same ring read 799.1
MHz at 18 to 24 ns with 5 ps steps against about 797.8 MHz with 20 ps steps, so a fit and
a loop run must use the same step.

Ruled out: the filter and pump. The settling run, with transistor bias, receiver, PFD,
pump and filter around the fitted behavioural vco, returns vctrl to within 0.1 mV of the
fitted lock voltage at tt (0.8980 V against 0.8981 V). Its static phase offset is a
separate matter (see loop-static-phase-offset.md).

## 3. Fix

In the bench, the transistor cycles start from the settling run's filter voltages moved by
the difference that the transistor divider measures with the PFD held off (38 to 58 ns),
using the fitted slope. This lines the two runs up at the start of the transistor cycles
only, and the lock voltage that a long run reaches still depends on the floating plates.
The whole transistor run at tt, started at the present fit's 0.8981 V, was at 0.9049 V
after 2.0 us and still falling by 0.3 mV every 200 ns.
The table below gives what remains of the offset at each corner, as that correction.

| Corner | Band | Fitted lock voltage | Free-running frequency | Correction |
|---|---|---|---|---|
| tt | 6 | 0.8981 V | 798.0 MHz | +3.4 mV |
| ss_hot | 6 | 1.0307 V | 799.4 MHz | +2.5 mV |
| ff_cold | 6 | 0.8023 V | 797.9 MHz | +3.0 mV |

In the vco, a switched-out band capacitor needs a defined bottom plate, for example a
pfet to vdd driven by the same thermometer bit, so that its load does not depend on the
time since start. That change belongs to analog/vco.sp and is not made here.
