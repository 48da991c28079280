* ==============================================================================
* swallow.sp                  Pulse-swallow program and swallow counters
* ==============================================================================

* ------------------------------------------------------------------------------
* TSPC flip-flop, q = d after clk rises
* ------------------------------------------------------------------------------

.subckt swallow_dff d clk q qb vdd vss
* input stage
XMp1    x1     d      vdd    vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29    as=0.29    pd=2.58  ps=2.58   $ two in series
XMc1    n1     clk    x1     vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29    as=0.29    pd=2.58  ps=2.58
XMn1    n1     d      vss    vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15 ad=0.145   as=0.145   pd=1.58  ps=1.58

* precharged stage
XMp2    n2     clk    vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.64  l=0.15 ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMn2    n2     n1     y2     vss  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15 ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMc2    y2     clk    vss    vss  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15 ad=0.1856  as=0.1856  pd=1.86  ps=1.86

* output stage
XMp3    qb     n2     vdd    vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29    as=0.29    pd=2.58  ps=2.58
XMc3    qb     clk    y3     vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26  ps=2.26   $ qb drives up to four gates
XMn3    y3     n2     vss    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMnq    q      qb     vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMpq    q      qb     vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26  ps=2.26

* wire estimates
Cw_n1   n1     vss    1f
Cw_n2   n2     vss    1f
Cw_qb   qb     vss    1f
Cw_q    q      vss    1f
.ends swallow_dff

* ------------------------------------------------------------------------------
* Static gates
* ------------------------------------------------------------------------------

.subckt swallow_nand2 a b y vdd vss
XMna    y      a      x      vss  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15 ad=0.1856  as=0.1856  pd=1.86  ps=1.86   $ two in series
XMnb    x      b      vss    vss  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15 ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XMpa    y      a      vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMpb    y      b      vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26  ps=2.26
.ends swallow_nand2

.subckt swallow_nand3 a b c y vdd vss
XMna    y      a      x1     vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26  ps=2.26   $ three in series
XMnb    x1     b      x2     vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMnc    x2     c      vss    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMpa    y      a      vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMpb    y      b      vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMpc    y      c      vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26  ps=2.26
.ends swallow_nand3

.subckt swallow_nor2 a b y vdd vss
XMna    y      a      vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMnb    y      b      vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMpa    x      a      vdd    vdd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15 ad=0.3654  as=0.3654  pd=3.1   ps=3.1    $ two in series
XMpb    y      b      x      vdd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15 ad=0.3654  as=0.3654  pd=3.1   ps=3.1
.ends swallow_nor2

.subckt swallow_inv a y vdd vss
XMn     y      a      vss    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMp     y      a      vdd    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26  ps=2.26
.ends swallow_inv

* ------------------------------------------------------------------------------
* Counters, clocked on the rising edge of clk
* ------------------------------------------------------------------------------

.subckt swallow vdd vss clk p3 p2 p1 p0 s2 s1 s0 mc divclk
* clock buffer
XMnk1   clkb   clk    vss    vss  sky130_fd_pr__nfet_01v8      w=0.64  l=0.15 ad=0.1856  as=0.1856  pd=1.86  ps=1.86   $ light load on the prescaler
XMpk1   clkb   clk    vdd    vdd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15 ad=0.3654  as=0.3654  pd=3.1   ps=3.1
XMnk2   ck     clkb   vss    vss  sky130_fd_pr__nfet_01v8      w=1.5   l=0.15 ad=0.435   as=0.435   pd=3.58  ps=3.58   $ seven flip-flops, about 25 fF
XMpk2   ck     clkb   vdd    vdd  sky130_fd_pr__pfet_01v8      w=3     l=0.15 ad=0.87    as=0.87    pd=6.58  ps=6.58

* program counter state
* Counts down P, P-1 ... 1 and reloads P on 1, so illegal states fall through to 1.
Xq0     d0     ck     q0     qb0    vdd    vss    swallow_dff
Xq1     d1     ck     q1     qb1    vdd    vss    swallow_dff
Xq2     d2     ck     q2     qb2    vdd    vss    swallow_dff
Xq3     d3     ck     q3     qb3    vdd    vss    swallow_dff

* terminal count
Xt1     qb0    q1     t01    vdd    vss    swallow_nor2
Xt2     q2     q3     t23    vdd    vss    swallow_nor2
Xt3     t01    t23    lastb  vdd    vss    swallow_nand2
Xt4     lastb  last   vdd    vss    swallow_inv

* borrows
Xb1     q0     q1     c1     vdd    vss    swallow_nor2
Xb2     c1     c1b    vdd    vss    swallow_inv
Xb3     c1b    q2     c2     vdd    vss    swallow_nor2
Xb4     c2     c2b    vdd    vss    swallow_inv

* load of P
Xl0     last   p0     lp0    vdd    vss    swallow_nand2
Xl1     last   p1     lp1    vdd    vss    swallow_nand2
Xl2     last   p2     lp2    vdd    vss    swallow_nand2
Xl3     last   p3     lp3    vdd    vss    swallow_nand2

* program next state
Xd0     q0     lp0    d0     vdd    vss    swallow_nand2
Xe1     q1     q0     e1a    vdd    vss    swallow_nand2
Xf1     qb1    qb0    e1b    vdd    vss    swallow_nand2
Xd1     e1a    e1b    lp1    d1     vdd    vss    swallow_nand3
Xe2     q2     c1b    e2a    vdd    vss    swallow_nand2
Xf2     qb2    c1     e2b    vdd    vss    swallow_nand2
Xd2     e2a    e2b    lp2    d2     vdd    vss    swallow_nand3
Xe3     q3     c2b    e3a    vdd    vss    swallow_nand2
Xf3     qb3    c2     e3b    vdd    vss    swallow_nand2
Xd3     e3a    e3b    lp3    d3     vdd    vss    swallow_nand3

* swallow counter state
* Loads S on the same edge as P, then counts down to 0 and stays there.
Xr0     h0     ck     r0     rb0    vdd    vss    swallow_dff
Xr1     h1     ck     r1     rb1    vdd    vss    swallow_dff
Xr2     h2     ck     r2     rb2    vdd    vss    swallow_dff

* load of S
Xm0     last   s0     ls0    vdd    vss    swallow_nand2
Xm1     last   s1     ls1    vdd    vss    swallow_nand2
Xm2     last   s2     ls2    vdd    vss    swallow_nand2

* swallow next state
Xu1     r0     r1     z01    vdd    vss    swallow_nor2
Xu2     z01    o01    vdd    vss    swallow_inv
Xu3     r1     r2     z12    vdd    vss    swallow_nor2
Xu4     z12    o12    vdd    vss    swallow_inv
Xg0     lastb  rb0    o12    g0     vdd    vss    swallow_nand3
Xh0     ls0    g0     h0     vdd    vss    swallow_nand2
Xg1     lastb  r1     r0     g1a    vdd    vss    swallow_nand3
Xk1     lastb  r2     z01    g1b    vdd    vss    swallow_nand3
Xh1     ls1    g1a    g1b    h1     vdd    vss    swallow_nand3
Xg2     lastb  r2     o01    g2     vdd    vss    swallow_nand3
Xh2     ls2    g2     h2     vdd    vss    swallow_nand2

* modulus control
* mc is high while the swallow count is above zero.
Xmc     rb0    rb1    rb2    mc     vdd    vss    swallow_nand3

* output
* divclk is the terminal count retimed, so it rises exactly on the edge that loads P and S.
Xv      last   ck     lastq  lastqb vdd    vss    swallow_dff
XMnd    divclk lastqb vss    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436  as=0.2436  pd=2.26  ps=2.26   $ pfd input and wire, 7 fF
XMpd    divclk lastqb vdd    vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15 ad=0.4872  as=0.4872  pd=3.94  ps=3.94

* wire estimates
Cw_ck   ck     vss    3f
Cw_clkb clkb   vss    1f
Cw_t01  t01    vss    1f
Cw_t23  t23    vss    1f
Cw_lastb lastb  vss    1f
Cw_last last   vss    1f
Cw_c1   c1     vss    1f
Cw_c1b  c1b    vss    1f
Cw_c2   c2     vss    1f
Cw_c2b  c2b    vss    1f
Cw_lp0  lp0    vss    1f
Cw_lp1  lp1    vss    1f
Cw_lp2  lp2    vss    1f
Cw_lp3  lp3    vss    1f
Cw_d0   d0     vss    1f
Cw_e1a  e1a    vss    1f
Cw_e1b  e1b    vss    1f
Cw_d1   d1     vss    1f
Cw_e2a  e2a    vss    1f
Cw_e2b  e2b    vss    1f
Cw_d2   d2     vss    1f
Cw_e3a  e3a    vss    1f
Cw_e3b  e3b    vss    1f
Cw_d3   d3     vss    1f
Cw_ls0  ls0    vss    1f
Cw_ls1  ls1    vss    1f
Cw_ls2  ls2    vss    1f
Cw_z01  z01    vss    1f
Cw_o01  o01    vss    1f
Cw_z12  z12    vss    1f
Cw_o12  o12    vss    1f
Cw_g0   g0     vss    1f
Cw_h0   h0     vss    1f
Cw_g1a  g1a    vss    1f
Cw_g1b  g1b    vss    1f
Cw_h1   h1     vss    1f
Cw_g2   g2     vss    1f
Cw_h2   h2     vss    1f
Cw_mc   mc     vss    2f
Cw_div  divclk vss    2f
.ends swallow
