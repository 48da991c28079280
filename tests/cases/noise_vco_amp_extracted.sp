* Ring noise groups case: a flat extracted vco with a tuning amplifier, generated names and split fingers
.subckt vco vdd vss vctrl ibias preset t1 ph0
X0 vdd ibias amp_nb vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1 mult=1 m=1
X1 vss amp_nb amp_nb vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2 mult=1 m=1
X2 amp_tailn amp_nb vss vss sky130_fd_pr__nfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=1 mult=1 m=1
X3 amp_fold1 vctrl amp_tailn vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1 mult=4 m=4
X4 amp_tailn vsense amp_fold2 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1 mult=4 m=4
X5 amp_tailp amp_cp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1 mult=4 m=4
X6 amp_sink1 vctrl amp_tailp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1 mult=8 m=8
X7 amp_sink2 vsense amp_tailp vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1 mult=8 m=8
X8 vss amp_nb amp_sink1 vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1 mult=1 m=1
X9 amp_sink2 amp_nb vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1 mult=1 m=1
X10 amp_fold1 amp_cp vdd vdd sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=1 mult=1 m=1
X11 vdd amp_cp amp_fold2 vdd sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=1 mult=1 m=1
X12 amp_mirror amp_cp amp_fold1 vdd sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=0.5 mult=1 m=1
X13 vbp amp_cp amp_fold2 vdd sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=0.5 mult=1 m=1
X14 amp_mirror amp_cn amp_sink1 vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5 mult=1 m=1
X15 amp_sink2 amp_cn vbp vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5 mult=1 m=1
X16 amp_cp amp_cp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2 mult=1 m=1
X17 amp_cn amp_cp vss sky130_fd_pr__res_high_po_0p35 l=20
X18 amp_cn amp_cn vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2 mult=1 m=1
X19 amp_sink1 amp_mirror vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1 mult=1 m=1
X20 vsense vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.595 pd=11.29 as=1.595 ps=11.29 w=11 l=0.5
+ mult=16 m=16
X21 vsense net_3_7_n1_020 vss sky130_fd_pr__res_high_po_2p00 l=8
X22 vss net_3_7_n1_020 vss sky130_fd_pr__res_high_po_2p00 l=8
X23 vbt vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.595 pd=11.29 as=1.595 ps=11.29 w=11 l=0.3 mult=16 m=16
X24 vss vbt vbt vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=0.3 mult=6 m=6
X25 vbt vbt vss vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=8 l=0.3 mult=1 m=1
X26 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1 mult=1 m=1
X27 vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1 mult=1 m=1
X28 vss vbn vbn vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2 mult=1 m=1
X29 vbn net_5_2_n4_045 vss sky130_fd_pr__res_high_po_0p35 l=50
X30 vbf net_5_2_n4_045 vss sky130_fd_pr__res_high_po_0p35 l=50
X31 vbf vss sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X32 vbn preset vbf vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 mult=1 m=1
X33 vss vbf vsense vss sky130_fd_pr__nfet_01v8 ad=1.3775 pd=9.79 as=1.3775 ps=9.79 w=9.5 l=2
+ mult=10 m=10
X34 vdd vbp xs0_head vdd sky130_fd_pr__pfet_01v8 ad=1.914 pd=13.49 as=1.914 ps=13.49 w=13.2 l=0.3 mult=18 m=18
X35 xs0_head vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=3.828 pd=26.98 as=1.914 ps=13.49 w=13.2 l=0.3 mult=2 m=2
X36 vss vbt xs0_tail vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=0.3 mult=10 m=10
X37 xs0_head n1 n0 vdd sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=1.74 ps=12.29 w=12 l=0.15 mult=2 m=2
X38 n0 n1 xs0_tail vss sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.15 mult=1 m=1
X39 xs1_head vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=76.56 pd=528.58 as=76.56 ps=528.58 w=264 l=0.3 mult=1 m=1
X40 vss vbt xs1_tail vss sky130_fd_pr__nfet_01v8 ad=34.8 pd=240.58 as=34.8 ps=240.58 w=120 l=0.3 mult=1 m=1
X41 n1 n0 xs1_head vdd sky130_fd_pr__pfet_01v8 ad=6.96 pd=48.58 as=6.96 ps=48.58 w=24 l=0.15 mult=1 m=1
X42 xs1_tail n0 n1 vss sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=0.15 mult=1 m=1
X43 n0 xb0_s1 sky130_fd_pr__cap_mim_m3_1 l=3.43 w=3.43
X44 xb0_s1 t1 vss vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.15 mult=1 m=1
X45 xp0_mid n0 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15 mult=1 m=1
X46 vss n0 xp0_mid vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15 mult=1 m=1
C0 n0 vss 2.1e-14
C1 amp_fold1 vss 1.2e-15
C2 xs0_head n1 3.2e-15
.ends
