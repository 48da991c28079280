* Ring noise groups case: a flat extracted vco with generated names and split fingers
.subckt vco vdd vss vctrl ibias t1 ph0
X0 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1 mult=1 m=1
X1 vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1 mult=1 m=1
X2 vss vbn vbn vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2 mult=1 m=1
X3 vbn net_5_2_n4_045 vss sky130_fd_pr__res_high_po_0p35 l=50
X4 vbf net_5_2_n4_045 vss sky130_fd_pr__res_high_po_0p35 l=50
X5 vbf vss sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X6 vss vbf vbp vss sky130_fd_pr__nfet_01v8 ad=1.3775 pd=9.79 as=1.3775 ps=9.79 w=9.5 l=2
+ mult=10 m=10
X7 deg vctrl vbp vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.3 mult=16 m=16
X8 deg vss vss sky130_fd_pr__res_high_po_0p69 l=8
X9 vdd vbp vbp vdd sky130_fd_pr__pfet_01v8 ad=1.595 pd=11.29 as=1.595 ps=11.29 w=11 l=0.3 mult=8 m=8
X10 vbt vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.595 pd=11.29 as=1.595 ps=11.29 w=11 l=0.3 mult=8 m=8
X11 vss vbt vbt vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=0.3 mult=3 m=3
X12 vbt vbt vss vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=4 l=0.3 mult=1 m=1
X13 vdd vbp xs0_head vdd sky130_fd_pr__pfet_01v8 ad=1.914 pd=13.49 as=1.914 ps=13.49 w=13.2 l=0.3 mult=18 m=18
X14 xs0_head vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=3.828 pd=26.98 as=1.914 ps=13.49 w=13.2 l=0.3 mult=2 m=2
X15 vss vbt xs0_tail vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=0.3 mult=10 m=10
X16 xs0_head n1 n0 vdd sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=1.74 ps=12.29 w=12 l=0.15 mult=2 m=2
X17 n0 n1 xs0_tail vss sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.15 mult=1 m=1
X18 xs1_head vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=76.56 pd=528.58 as=76.56 ps=528.58 w=264 l=0.3 mult=1 m=1
X19 vss vbt xs1_tail vss sky130_fd_pr__nfet_01v8 ad=34.8 pd=240.58 as=34.8 ps=240.58 w=120 l=0.3 mult=1 m=1
X20 n1 n0 xs1_head vdd sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.15 mult=1 m=1
X21 xs1_tail n0 n1 vss sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.15 mult=1 m=1
X22 n0 xb0_s1 sky130_fd_pr__cap_mim_m3_1 l=3.43 w=3.43
X23 xb0_s1 t1 vss vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.15 mult=1 m=1
X24 xp0_mid n0 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15 mult=1 m=1
X25 vss n0 xp0_mid vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15 mult=1 m=1
C0 n0 vss 2.1e-14
C1 xs0_head n1 3.2e-15
.ends
