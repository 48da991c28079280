* ==============================================================================
* sampler_load.sp             One lane sampler's clock input and its wire
* ==============================================================================

.subckt sampler_load clk vdd vss
* sampler clock devices
XMtail  tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpre1  outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpre2  outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator pair, inputs high so every cycle discharges like a decision
XMinp   outn vdd tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMinn   outp vdd tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimate, clock route to the lane
Cwire   clk vss 30f
.ends sampler_load
