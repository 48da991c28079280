* ==============================================================================
* prescaler.sp                TSPC dual-modulus 2/3 prescaler
* ==============================================================================

* ------------------------------------------------------------------------------
* TSPC flip-flop with NOR input, q = a NOR b after clk rises
* ------------------------------------------------------------------------------

.subckt prescaler_dff a b clk q vdd vss
* NOR stage
XMpa    x1     a      vdd    vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 ad=0.58    as=0.58    pd=4.58  ps=4.58   $ three in series charge n1 in half a cycle
XMpb    x2     b      x1     vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 ad=0.58    as=0.58    pd=4.58  ps=4.58
XMpc    n1     clk    x2     vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 ad=0.58    as=0.58    pd=4.58  ps=4.58
XMna    n1     a      vss    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26  ps=2.26   $ either input discharges n1
XMnb    n1     b      vss    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26  ps=2.26

* precharged stage
XMp2    n2     clk    vdd    vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29    as=0.29    pd=2.58  ps=2.58
XMn2    n2     n1     y2     vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29    as=0.29    pd=2.58  ps=2.58   $ lvt, evaluation sets the top speed
XMc2    y2     clk    vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29    as=0.29    pd=2.58  ps=2.58

* output stage
XMp3    q      n2     vdd    vdd  sky130_fd_pr__pfet_01v8      w=2     l=0.15 ad=0.58    as=0.58    pd=4.58  ps=4.58
XMc3    q      clk    y3     vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29    as=0.29    pd=2.58  ps=2.58   $ lvt, clock to output
XMn3    y3     n2     vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15 ad=0.29    as=0.29    pd=2.58  ps=2.58

* wire estimates
Cw_n1   n1     vss    1f
Cw_n2   n2     vss    1f
Cw_q    q      vss    1f
.ends prescaler_dff

* ------------------------------------------------------------------------------
* Prescaler, mc high divides by 3
* ------------------------------------------------------------------------------

.subckt prescaler vdd vss clk mc out
* clock buffer
XMnk1   clkb   clk    vss    vss  sky130_fd_pr__nfet_01v8      w=1.2   l=0.15 ad=0.348   as=0.348   pd=2.98  ps=2.98   $ same gate load as the vco dummies
XMpk1   clkb   clk    vdd    vdd  sky130_fd_pr__pfet_01v8      w=2.4   l=0.15 ad=0.696   as=0.696   pd=5.38  ps=5.38
XMnk2   ck     clkb   vss    vss  sky130_fd_pr__nfet_01v8      w=1.5   l=0.15 ad=0.435   as=0.435   pd=3.58  ps=3.58   $ drives both flip-flops, about 12 fF
XMpk2   ck     clkb   vdd    vdd  sky130_fd_pr__pfet_01v8      w=3     l=0.15 ad=0.87    as=0.87    pd=6.58  ps=6.58

* state loop
* q1 = q1 NOR q2 and q2 = q1 AND mc: 10, 00 with mc low, 10, 01, 00 with mc high
Xff1    q1     q2     ck     q1     vdd    vss    prescaler_dff
Xff2    q1b    mcb    ck     q2     vdd    vss    prescaler_dff
XMnq1   q1b    q1     vss    vss  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15 ad=0.1856  as=0.1856  pd=1.86  ps=1.86   $ q1 to ff2 path at 1.6 GHz
XMpq1   q1b    q1     vdd    vdd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15 ad=0.3654  as=0.3654  pd=3.1   ps=3.1
XMnmc   mcb    mc     vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42  ps=1.42   $ mc settles long before use
XMpmc   mcb    mc     vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26  ps=2.26

* output driver
* out rises when q1 falls. The counters switch mc on that edge, and ff2 samples it
* two input cycles later at the earliest, so mc has two cycles to settle.
XMno    out    q1     vss    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26  ps=2.26   $ swallow clock buffer and wire
XMpo    out    q1     vdd    vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15 ad=0.4872  as=0.4872  pd=3.94  ps=3.94

* wire estimates
Cw_clkb clkb   vss    1f
Cw_ck   ck     vss    2f
Cw_q1b  q1b    vss    1f
Cw_q2   q2     vss    1f
Cw_mcb  mcb    vss    1f
Cw_out  out    vss    2f
.ends prescaler
