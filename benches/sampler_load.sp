* ==============================================================================
* sampler_load.sp             One lane sampler's clock input and its wire
* ==============================================================================

.subckt sampler_load clk vdd vss
* Drains are tied to the sources, so the clock sees the gate capacitance of
* the sampler's clock devices without the comparator's floating nodes, which
* took about 11 solver iterations a step at -40 C.
XMtail  vss  clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpre1  vdd  clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpre2  vdd  clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimate, clock route to the lane
Cwire   clk  vss 30f
.ends sampler_load
