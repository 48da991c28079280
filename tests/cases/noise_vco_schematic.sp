* Ring noise groups case: a two-stage vco with its bias devices, in hierarchy

.subckt vco_stage ina inb outa outb vbp vbt vdd vss
XMhead   head  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8     w=264  l=0.3
XMtail   tail  vbt   vss   vss  sky130_fd_pr__nfet_01v8     w=120  l=0.3
XMpa     outa  ina   head  vdd  sky130_fd_pr__pfet_01v8     w=24   l=0.15
XMna     outa  ina   tail  vss  sky130_fd_pr__nfet_01v8_lvt w=12   l=0.15
XMla     outa  outb  head  vdd  sky130_fd_pr__pfet_01v8     w=7.2  l=0.15
.ends vco_stage

.subckt vco_buffer in out vdd vss
XMp1     mid   in    vdd   vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15
XMn1     mid   in    vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15
.ends vco_buffer

.subckt vco vdd vss vctrl ibias t1 ph0
XMdiode  ibias ibias vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=1
XMmirror vbn   ibias vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=1
XMbn     vbn   vbn   vss   vss  sky130_fd_pr__nfet_01v8     w=4    l=2
XRf1     vbn   vbf1  vss        sky130_fd_pr__res_high_po   w=0.35 l=50
XRf2     vbf1  vbf   vss        sky130_fd_pr__res_high_po   w=0.35 l=50
XCf1     vbf   vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XMfloor  vbp   vbf   vss   vss  sky130_fd_pr__nfet_01v8     w=95   l=2
XMtune   vbp   vctrl deg   vss  sky130_fd_pr__nfet_01v8     w=160  l=0.3
XRdeg1   deg   vss   vss        sky130_fd_pr__res_high_po   w=0.69 l=8
XMpdiode vbp   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8     w=88   l=0.3
XMpcopy  vbt   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8     w=88   l=0.3
XMndiode vbt   vbt   vss   vss  sky130_fd_pr__nfet_01v8     w=40   l=0.3
Xs0      n1    n3    n0    n2    vbp vbt vdd vss vco_stage
Xs1      n0    n2    n1    n3    vbp vbt vdd vss vco_stage
XC1      n0    s1    sky130_fd_pr__cap_mim_m3_1 w=3.43 l=3.43
XMs1     s1    t1    vss   vss  sky130_fd_pr__nfet_01v8     w=6    l=0.15
Xp0      n0    ph0   vdd   vss  vco_buffer
.ends vco
