* ==============================================================================
* vco.sp                      Four-stage differential ring with bands
* ==============================================================================

* ------------------------------------------------------------------------------
* Ring stage
* ------------------------------------------------------------------------------

.subckt vco_stage ina inb outa outb vbp vbt vdd vss
* starving devices, shared by both halves
XMhead   head  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8     w=264  l=0.3  ad=76.56 as=76.56 pd=528.58 ps=528.58 $ 79.2 um2, three times XMpdiode
XMtail   tail  vbt   vss   vss  sky130_fd_pr__nfet_01v8     w=120  l=0.3  ad=34.8  as=34.8  pd=240.58 ps=240.58 $ 36 um2, three times XMndiode

* inverters
XMpa     outa  ina   head  vdd  sky130_fd_pr__pfet_01v8     w=24   l=0.15 ad=6.96  as=6.96  pd=48.58  ps=48.58  $ twice the nfet for equal edges
XMna     outa  ina   tail  vss  sky130_fd_pr__nfet_01v8_lvt w=12   l=0.15 ad=3.48  as=3.48  pd=24.58  ps=24.58  $ lvt, band 7 speed at ss_hot
XMpb     outb  inb   head  vdd  sky130_fd_pr__pfet_01v8     w=24   l=0.15 ad=6.96  as=6.96  pd=48.58  ps=48.58  $ as XMpa
XMnb     outb  inb   tail  vss  sky130_fd_pr__nfet_01v8_lvt w=12   l=0.15 ad=3.48  as=3.48  pd=24.58  ps=24.58  $ as XMna

* weak latch
XMla     outa  outb  head  vdd  sky130_fd_pr__pfet_01v8     w=7.2  l=0.15 ad=2.088 as=2.088 pd=14.98  ps=14.98  $ a third of the inverters, ring still starts
XMlna    outa  outb  tail  vss  sky130_fd_pr__nfet_01v8_lvt w=3.6  l=0.15 ad=1.044 as=1.044 pd=7.78   ps=7.78   $ a third of the inverters
XMlb     outb  outa  head  vdd  sky130_fd_pr__pfet_01v8     w=7.2  l=0.15 ad=2.088 as=2.088 pd=14.98  ps=14.98  $ as XMla
XMlnb    outb  outa  tail  vss  sky130_fd_pr__nfet_01v8_lvt w=3.6  l=0.15 ad=1.044 as=1.044 pd=7.78   ps=7.78   $ as XMlna
.ends vco_stage

* ------------------------------------------------------------------------------
* Band capacitors of one ring node
* ------------------------------------------------------------------------------

.subckt vco_band node t1 t2 t3 t4 t5 t6 t7 vss
* steps of 1.16 on a ring node of about 160 fF
* (the kit model adds 0.15 um to w and l)
XC1      node  s1    sky130_fd_pr__cap_mim_m3_1 w=3.43 l=3.43
XC2      node  s2    sky130_fd_pr__cap_mim_m3_1 w=3.67 l=3.67
XC3      node  s3    sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95
XC4      node  s4    sky130_fd_pr__cap_mim_m3_1 w=4.21 l=4.21
XC5      node  s5    sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
XC6      node  s6    sky130_fd_pr__cap_mim_m3_1 w=4.87 l=4.87
XC7      node  s7    sky130_fd_pr__cap_mim_m3_1 w=5.31 l=5.31

* switches to vss
XMs1     s1    t1    vss   vss  sky130_fd_pr__nfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.58  ps=12.58  $ RC near 10 ps with XC7
XMs2     s2    t2    vss   vss  sky130_fd_pr__nfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.58  ps=12.58
XMs3     s3    t3    vss   vss  sky130_fd_pr__nfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.58  ps=12.58
XMs4     s4    t4    vss   vss  sky130_fd_pr__nfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.58  ps=12.58
XMs5     s5    t5    vss   vss  sky130_fd_pr__nfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.58  ps=12.58
XMs6     s6    t6    vss   vss  sky130_fd_pr__nfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.58  ps=12.58
XMs7     s7    t7    vss   vss  sky130_fd_pr__nfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.58  ps=12.58
.ends vco_band

* ------------------------------------------------------------------------------
* Band decoder, binary to thermometer
* ------------------------------------------------------------------------------

.subckt vco_decoder band2 band1 band0 t1 t2 t3 t4 t5 t6 t7 vdd vss
* static gates of minimum size, tk high switches capacitor k in

* t1 = nand(b2, b1, b0)
XM1p2    t1    band2 vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM1p1    t1    band1 vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM1p0    t1    band0 vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM1n2    t1    band2 x1a   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM1n1    x1a   band1 x1b   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM1n0    x1b   band0 vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26

* t2 = nand(b2, b1)
XM2p2    t2    band2 vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM2p1    t2    band1 vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM2n2    t2    band2 x2a   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM2n1    x2a   band1 vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26

* t3 = not(b2 and (b1 or b0))
XM3p2    t3    band2 vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM3p1    t3    band1 x3a   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM3p0    x3a   band0 vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM3n2    t3    band2 x3b   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM3n1    x3b   band1 vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM3n0    x3b   band0 vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26

* t4 = not(b2)
XM4p2    t4    band2 vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM4n2    t4    band2 vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26

* t5 = not(b2 or (b1 and b0))
XM5p2    t5    band2 x5a   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM5p1    x5a   band1 vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM5p0    x5a   band0 vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM5n2    t5    band2 vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM5n1    t5    band1 x5b   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM5n0    x5b   band0 vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26

* t6 = nor(b2, b1)
XM6p2    t6    band2 x6a   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM6p1    x6a   band1 vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM6n2    t6    band2 vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM6n1    t6    band1 vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26

* t7 = nor(b2, b1, b0)
XM7p2    t7    band2 x7a   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM7p1    x7a   band1 x7b   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM7p0    x7b   band0 vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM7n2    t7    band2 vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM7n1    t7    band1 vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM7n0    t7    band0 vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
.ends vco_decoder

* ------------------------------------------------------------------------------
* Phase and divider buffer, dummy load
* ------------------------------------------------------------------------------

.subckt vco_buffer in out vdd vss
XMp1     mid   in    vdd   vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ wide enough that its mismatch stays under the phase spacing limit
XMn1     mid   in    vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ half the pfet, sets the rising phase edge
XMp2     out   mid   vdd   vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ fanout of four into one sampler load
XMn2     out   mid   vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ half the pfet
.ends vco_buffer

.subckt vco_dummy_load in vdd vss
* copy of the prescaler's clock input inverter
XMp      out   in    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38  ps=5.38   $ as the prescaler input pfet
XMn      out   in    vss   vss  sky130_fd_pr__nfet_01v8     w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98   $ as the prescaler input nfet
.ends vco_dummy_load

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------

.subckt vco vdd vss vctrl ibias band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clkdiv preset
* floor bias from ibias
XMdiode  ibias ibias vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 10 uA from the bias sink
XMmirror vbn   ibias vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 1:1 copy into the floor diode
XMbn     vbn   vbn   vss   vss  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ long for flicker

* floor gate filter
* vbn carries a static current, so a pole near 200 kHz on the XMfloor gate
* removes the noise of the bias block and XMbn without slowing the tuning path.
* The filter alone settles with a time constant of about 0.8 us after the bias
* starts, while the floor sets up to half of the ring current at the
* calibration levels and the first search count starts 1.9 us after reset.
* XMbypass shorts the filter while the loop filter is preset, through every
* calibration, and the floor gate keeps its settled voltage when the loop closes.
XRf1     vbn   vbf1  vss        sky130_fd_pr__res_high_po   w=0.35 l=50                                        $ 50 kOhm each, 200 kOhm in all
XRf2     vbf1  vbf2  vss        sky130_fd_pr__res_high_po   w=0.35 l=50
XRf3     vbf2  vbf3  vss        sky130_fd_pr__res_high_po   w=0.35 l=50
XRf4     vbf3  vbf   vss        sky130_fd_pr__res_high_po   w=0.35 l=50
XCf1     vbf   vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25                                                     $ 1.3 pF each, about 3.9 pF with the XMfloor gate
XCf2     vbf   vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XMbypass vbn   preset vbf  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 50 uV step on the floor gate at release

* tuning current, vctrl to vbp
* The stages copy one degenerated branch instead of starving through vctrl
* themselves. In the stage the tuning device had only 0.13 V across it and
* the floor set the current, so the curves bent over inside the window.
XMfloor  vbp   vbf   vss   vss  sky130_fd_pr__nfet_01v8     w=95   l=2    ad=27.55 as=27.55 pd=190.58 ps=190.58 $ 260 uA floor at tt, runs the ring at 0.40 V, 190 um2 for flicker
* XMfloor is about 24 times XMbn because at l=2 its higher drain voltage no
* longer adds current, and the wider buffers slow the ring at the floor.
XMtune   vbp   vctrl deg   vss  sky130_fd_pr__nfet_01v8     w=160  l=0.3  ad=46.4  as=46.4  pd=320.58 ps=320.58 $ wide, knee below vcal_lo at every corner
XRdeg1   deg   vss   vss        sky130_fd_pr__res_high_po   w=0.69 l=8                                         $ 4.3 kOhm each, the five set the slope above the knee
XRdeg2   deg   vss   vss        sky130_fd_pr__res_high_po   w=0.69 l=8
XRdeg3   deg   vss   vss        sky130_fd_pr__res_high_po   w=0.69 l=8
XRdeg4   deg   vss   vss        sky130_fd_pr__res_high_po   w=0.69 l=8
XRdeg5   deg   vss   vss        sky130_fd_pr__res_high_po   w=0.69 l=8                                         $ band 7 reaches vcal_hi's target at ss_hot despite the buffer load
XMpdiode vbp   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8     w=88   l=0.3  ad=25.52 as=25.52 pd=176.58 ps=176.58 $ a third of XMhead
XMpcopy  vbt   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8     w=88   l=0.3  ad=25.52 as=25.52 pd=176.58 ps=176.58 $ same current into the tail diode
XMndiode vbt   vbt   vss   vss  sky130_fd_pr__nfet_01v8     w=40   l=0.3  ad=11.6  as=11.6  pd=80.58 ps=80.58  $ a third of XMtail

* ring, node nk at 45k degrees
Xs0      n3    n7    n0    n4    vbp vbt vdd vss vco_stage
Xs1      n4    n0    n1    n5    vbp vbt vdd vss vco_stage
Xs2      n5    n1    n2    n6    vbp vbt vdd vss vco_stage
Xs3      n6    n2    n3    n7    vbp vbt vdd vss vco_stage

* bands
Xdec     band2 band1 band0 t1 t2 t3 t4 t5 t6 t7 vdd vss vco_decoder
Xb0      n0    t1 t2 t3 t4 t5 t6 t7 vss vco_band
Xb1      n1    t1 t2 t3 t4 t5 t6 t7 vss vco_band
Xb2      n2    t1 t2 t3 t4 t5 t6 t7 vss vco_band
Xb3      n3    t1 t2 t3 t4 t5 t6 t7 vss vco_band
Xb4      n4    t1 t2 t3 t4 t5 t6 t7 vss vco_band
Xb5      n5    t1 t2 t3 t4 t5 t6 t7 vss vco_band
Xb6      n6    t1 t2 t3 t4 t5 t6 t7 vss vco_band
Xb7      n7    t1 t2 t3 t4 t5 t6 t7 vss vco_band

* phase buffers
Xp0      n0    ph0   vdd   vss  vco_buffer
Xp1      n1    ph1   vdd   vss  vco_buffer
Xp2      n2    ph2   vdd   vss  vco_buffer
Xp3      n3    ph3   vdd   vss  vco_buffer
Xp4      n4    ph4   vdd   vss  vco_buffer
Xp5      n5    ph5   vdd   vss  vco_buffer
Xp6      n6    ph6   vdd   vss  vco_buffer
Xp7      n7    ph7   vdd   vss  vco_buffer

* divider buffer and its dummies
Xd0      n0    clkdiv vdd  vss  vco_buffer
Xd1      n1    dummy1 vdd  vss  vco_buffer
Xd2      n2    dummy2 vdd  vss  vco_buffer
Xd3      n3    dummy3 vdd  vss  vco_buffer
Xd4      n4    dummy4 vdd  vss  vco_buffer
Xd5      n5    dummy5 vdd  vss  vco_buffer
Xd6      n6    dummy6 vdd  vss  vco_buffer
Xd7      n7    dummy7 vdd  vss  vco_buffer
Xl1      dummy1 vdd  vss   vco_dummy_load
Xl2      dummy2 vdd  vss   vco_dummy_load
Xl3      dummy3 vdd  vss   vco_dummy_load
Xl4      dummy4 vdd  vss   vco_dummy_load
Xl5      dummy5 vdd  vss   vco_dummy_load
Xl6      dummy6 vdd  vss   vco_dummy_load
Xl7      dummy7 vdd  vss   vco_dummy_load

.ends vco
