* ==============================================================================
* refbuf.sp                   Schmitt reference receiver with clock driver
* ==============================================================================

.subckt refbuf vdd vss refin refclk

* ------------------------------------------------------------------------------
* Schmitt trigger
* ------------------------------------------------------------------------------

* input stack, pfet twice the nfet to centre the thresholds
XMp1   px      refin   vdd     vdd   sky130_fd_pr__pfet_01v8   w=2     l=0.15   ad=0.58    as=0.58    pd=4.58   ps=4.58
XMp2   sout    refin   px      vdd   sky130_fd_pr__pfet_01v8   w=2     l=0.15   ad=0.58    as=0.58    pd=4.58   ps=4.58
XMn2   sout    refin   nx      vss   sky130_fd_pr__nfet_01v8   w=1     l=0.15   ad=0.29    as=0.29    pd=2.58   ps=2.58
XMn1   nx      refin   vss     vss   sky130_fd_pr__nfet_01v8   w=1     l=0.15   ad=0.29    as=0.29    pd=2.58   ps=2.58

* feedback, half the stack width for about 0.4 V of hysteresis
XMpf   px      sout    vss     vdd   sky130_fd_pr__pfet_01v8   w=1     l=0.15   ad=0.29    as=0.29    pd=2.58   ps=2.58
XMnf   nx      sout    vdd     vss   sky130_fd_pr__nfet_01v8   w=0.5   l=0.15   ad=0.145   as=0.145   pd=1.58   ps=1.58

* ------------------------------------------------------------------------------
* Clock driver
* ------------------------------------------------------------------------------

* sized for the pfd and 20 fF of logic clock
XMpo   refclk  sout    vdd     vdd   sky130_fd_pr__pfet_01v8   w=3     l=0.15   ad=0.87    as=0.87    pd=6.58   ps=6.58
XMno   refclk  sout    vss     vss   sky130_fd_pr__nfet_01v8   w=1.5   l=0.15   ad=0.435   as=0.435   pd=3.58   ps=3.58

* wire estimates
Cw_sout  sout  vss  1f
Cw_px    px    vss  0.5f
Cw_nx    nx    vss  0.5f

.ends refbuf
