* Ring noise groups case: a two-stage vco with a tuning amplifier, in hierarchy

.subckt vco_stage ina inb outa outb vbp vbt vdd vss
XMhead   head      vbp       vdd       vdd  sky130_fd_pr__pfet_01v8     w=264  l=0.3
XMtail   tail      vbt       vss       vss  sky130_fd_pr__nfet_01v8     w=120  l=0.3
XMpa     outa      ina       head      vdd  sky130_fd_pr__pfet_01v8     w=24   l=0.15
XMna     outa      ina       tail      vss  sky130_fd_pr__nfet_01v8_lvt w=12   l=0.15
XMla     outa      outb      head      vdd  sky130_fd_pr__pfet_01v8     w=7.2  l=0.15
.ends vco_stage

.subckt vco_buffer in out vdd vss
XMp1     mid       in        vdd       vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15
XMn1     mid       in        vss       vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15
.ends vco_buffer

.subckt vco_amp inp inn out amp_nb vdd vss
XMnb     amp_nb    amp_nb    vss       vss  sky130_fd_pr__nfet_01v8     w=4    l=2
XMcp     amp_cp    amp_cp    vdd       vdd  sky130_fd_pr__pfet_01v8     w=4    l=2
XMcpb    amp_cp    amp_nb    vss       vss  sky130_fd_pr__nfet_01v8     w=4    l=2
XRcn     amp_cn    amp_cp    vss            sky130_fd_pr__res_high_po   w=0.35 l=20
XMcn     amp_cn    amp_cn    vss       vss  sky130_fd_pr__nfet_01v8     w=4    l=2
XMtailn  amp_tailn amp_nb    vss       vss  sky130_fd_pr__nfet_01v8     w=20   l=1
XMn1     amp_fold1 inp       amp_tailn vss  sky130_fd_pr__nfet_01v8     w=40   l=1
XMn2     amp_fold2 inn       amp_tailn vss  sky130_fd_pr__nfet_01v8     w=40   l=1
XMtailp  amp_tailp amp_cp    vdd       vdd  sky130_fd_pr__pfet_01v8     w=40   l=1
XMp1     amp_sink1 inp       amp_tailp vdd  sky130_fd_pr__pfet_01v8     w=80   l=1
XMp2     amp_sink2 inn       amp_tailp vdd  sky130_fd_pr__pfet_01v8     w=80   l=1
XMf1     amp_fold1 amp_cp    vdd       vdd  sky130_fd_pr__pfet_01v8     w=20   l=1
XMf2     amp_fold2 amp_cp    vdd       vdd  sky130_fd_pr__pfet_01v8     w=20   l=1
XMs1     amp_sink1 amp_nb    vss       vss  sky130_fd_pr__nfet_01v8     w=10   l=1
XMs2     amp_sink2 amp_nb    vss       vss  sky130_fd_pr__nfet_01v8     w=10   l=1
XMc1     amp_mirror amp_cp   amp_fold1 vdd  sky130_fd_pr__pfet_01v8     w=20   l=0.5
XMc2     out       amp_cp    amp_fold2 vdd  sky130_fd_pr__pfet_01v8     w=20   l=0.5
XMc3     amp_mirror amp_cn   amp_sink1 vss  sky130_fd_pr__nfet_01v8     w=10   l=0.5
XMc4     out       amp_cn    amp_sink2 vss  sky130_fd_pr__nfet_01v8     w=10   l=0.5
XMm1     amp_sink1 amp_mirror vss      vss  sky130_fd_pr__nfet_01v8     w=10   l=1
.ends vco_amp

.subckt vco vdd vss vctrl ibias preset t1 ph0
XMab     amp_bias  ibias     vdd       vdd  sky130_fd_pr__pfet_01v8     w=2    l=1
Xamp     vctrl     vsense    vbp       amp_bias  vdd  vss  vco_amp
XMpass   vsense    vbp       vdd       vdd  sky130_fd_pr__pfet_01v8     w=176  l=0.5
XRt1     vsense    rt1       vss            sky130_fd_pr__res_high_po   w=2    l=8
XRt2     rt1       vss       vss            sky130_fd_pr__res_high_po   w=2    l=8
XMsink   vsense    vbf       vss       vss  sky130_fd_pr__nfet_01v8     w=95   l=2

XMdiode  ibias     ibias     vdd       vdd  sky130_fd_pr__pfet_01v8     w=2    l=1
XMmirror vbn       ibias     vdd       vdd  sky130_fd_pr__pfet_01v8     w=2    l=1
XMbn     vbn       vbn       vss       vss  sky130_fd_pr__nfet_01v8     w=4    l=2
XRf1     vbn       vbf1      vss            sky130_fd_pr__res_high_po   w=0.35 l=50
XRf2     vbf1      vbf       vss            sky130_fd_pr__res_high_po   w=0.35 l=50
XCf1     vbf       vss       sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XMbypass vbn       preset    vbf       vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15

XMpcopy  vbt       vbp       vdd       vdd  sky130_fd_pr__pfet_01v8     w=176  l=0.3
XMndiode vbt       vbt       vss       vss  sky130_fd_pr__nfet_01v8     w=80   l=0.3

Xs0      n1        n3        n0        n2   vbp vbt vdd vss vco_stage
Xs1      n0        n2        n1        n3   vbp vbt vdd vss vco_stage
XC1      n0        s1        sky130_fd_pr__cap_mim_m3_1 w=3.43 l=3.43
XMs1     s1        t1        vss       vss  sky130_fd_pr__nfet_01v8     w=6    l=0.15
Xp0      n0        ph0       vdd       vss  vco_buffer
.ends vco
