* ==============================================================================
* vco.sp                      Four-stage differential ring with bands
* ==============================================================================

* ------------------------------------------------------------------------------
* Ring stage
* ------------------------------------------------------------------------------

.subckt vco_stage ina inb outa outb vbp vbt vdd vss
* starving devices, shared by both halves
XMhead   head  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8     w=633.6 l=0.5 ad=183.7 as=183.7 pd=1268.2 ps=1268.2 $ 317 um2 for flicker, twice XMpass
XMtail   tail  vbt   vss   vss  sky130_fd_pr__nfet_01v8     w=288  l=0.5  ad=83.52 as=83.52 pd=576.58 ps=576.58 $ 144 um2, three times XMndiode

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

.subckt vco_band node t1 t2 t3 t4 t5 t6 t7 vdd vss
* steps of 1.16 on a ring node of about 160 fF, 1.74 times the first drawn
* ring's in area, so band 0 stays under 380 MHz at ff_cold over the wiring
* (the kit model adds 0.15 um to w and l)
XC1      node  s1    sky130_fd_pr__cap_mim_m3_1 w=4.51 l=4.51
XC2      node  s2    sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
XC3      node  s3    sky130_fd_pr__cap_mim_m3_1 w=5.21 l=5.21
XC4      node  s4    sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55
XC5      node  s5    sky130_fd_pr__cap_mim_m3_1 w=5.99 l=5.99
XC6      node  s6    sky130_fd_pr__cap_mim_m3_1 w=6.80 l=6.80                                                   $ band 1 to 2 a step of 1.17 or more at ff_cold
XC7      node  s7    sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0

* switches to vss
XMs1     s1    t1    vss   vss  sky130_fd_pr__nfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.58  ps=12.58  $ RC near 10 ps with XC7
XMs2     s2    t2    vss   vss  sky130_fd_pr__nfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.58  ps=12.58
XMs3     s3    t3    vss   vss  sky130_fd_pr__nfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.58  ps=12.58
XMs4     s4    t4    vss   vss  sky130_fd_pr__nfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.58  ps=12.58
XMs5     s5    t5    vss   vss  sky130_fd_pr__nfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.58  ps=12.58
XMs6     s6    t6    vss   vss  sky130_fd_pr__nfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.58  ps=12.58
XMs7     s7    t7    vss   vss  sky130_fd_pr__nfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.58  ps=12.58
* plate holds
* A switched-out plate is pulled to vdd through a weak pfet. Left floating it
* charged slowly through the switch junction, and the ring crept for microseconds.
XMh1     s1    t1    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.122 as=0.122 pd=1.42   ps=1.42  $ weak, about 30 ns with the plate
XMh2     s2    t2    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.122 as=0.122 pd=1.42   ps=1.42
XMh3     s3    t3    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.122 as=0.122 pd=1.42   ps=1.42
XMh4     s4    t4    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.122 as=0.122 pd=1.42   ps=1.42
XMh5     s5    t5    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.122 as=0.122 pd=1.42   ps=1.42
XMh6     s6    t6    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.122 as=0.122 pd=1.42   ps=1.42
XMh7     s7    t7    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=4    ad=0.122 as=0.122 pd=1.42   ps=1.42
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
* ibias is a copy of the pump's unit current, a supply-divider voltage over a
* res_high_po, so the floor carries the resistor's coefficient and no threshold.
XMdiode  ibias ibias vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 10 uA from the bias sink
XMmirror vbn   ibias vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 1:1 copy into the floor diode
XMbn     vbn   vbn   vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ long for flicker, matches XMfloor

* floor gate filter
* The pole near 47 kHz takes the noise of the bias block and XMbn off the floor
* gate. It settles in about 3.4 us, so XMbypass shorts it while the loop filter
* is preset, through every calibration count.
XRf1     vbn   vbf1  vss        sky130_fd_pr__res_high_po   w=0.35 l=50                                        $ 50 kOhm each, 600 kOhm in all
XRf2     vbf1  vbf2  vss        sky130_fd_pr__res_high_po   w=0.35 l=50
XRf3     vbf2  vbf3  vss        sky130_fd_pr__res_high_po   w=0.35 l=50
XRf4     vbf3  vbf4  vss        sky130_fd_pr__res_high_po   w=0.35 l=50
XRf5     vbf4  vbf5  vss        sky130_fd_pr__res_high_po   w=0.35 l=50
XRf6     vbf5  vbf6  vss        sky130_fd_pr__res_high_po   w=0.35 l=50
XRf7     vbf6  vbf7  vss        sky130_fd_pr__res_high_po   w=0.35 l=50
XRf8     vbf7  vbf8  vss        sky130_fd_pr__res_high_po   w=0.35 l=50
XRf9     vbf8  vbf9  vss        sky130_fd_pr__res_high_po   w=0.35 l=50
XRf10    vbf9  vbf10 vss        sky130_fd_pr__res_high_po   w=0.35 l=50
XRf11    vbf10 vbf11 vss        sky130_fd_pr__res_high_po   w=0.35 l=50
XRf12    vbf11 vbf   vss        sky130_fd_pr__res_high_po   w=0.35 l=50
XCf1     vbf   vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25                                                     $ 1.3 pF each, about 5.6 pF with the XMfloor gate
XCf2     vbf   vss   sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XMbypass vbn   preset vbf  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ small step on the floor gate at release
XMfloor  vsense vbf  vss   vss  sky130_fd_pr__nfet_01v8     w=12   l=4    ad=3.48  as=3.48  pd=24.58  ps=24.58  $ 15 uA at tt, keeps the ring running with vctrl near 0

* tuning current, vctrl to vbp
* The amplifier holds vsense at vctrl, so XMpass carries vctrl over XRt plus
* the floor, with no threshold in it. XMpass is the replica that every head
* copies, so its gate is vbp itself.
XMpass   vsense vbp  vdd   vdd  sky130_fd_pr__pfet_01v8     w=316.8 l=0.5 ad=91.87 as=91.87 pd=634.18 ps=634.18 $ 158 um2, half a head, each head copies it 2:1
XRt1     vsense vss  vss        sky130_fd_pr__res_high_po   w=0.69 l=16                                        $ 8.6 kOhm each, the seven set 1.23 kOhm and the slope
XRt2     vsense vss  vss        sky130_fd_pr__res_high_po   w=0.69 l=16
XRt3     vsense vss  vss        sky130_fd_pr__res_high_po   w=0.69 l=16
XRt4     vsense vss  vss        sky130_fd_pr__res_high_po   w=0.69 l=16
XRt5     vsense vss  vss        sky130_fd_pr__res_high_po   w=0.69 l=16
XRt6     vsense vss  vss        sky130_fd_pr__res_high_po   w=0.69 l=16
XRt7     vsense vss  vss        sky130_fd_pr__res_high_po   w=0.69 l=16
XMpcopy  vbt   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8     w=211.2 l=0.5 ad=61.25 as=61.25 pd=422.98 ps=422.98 $ a third of a head into the tail diode
XMndiode vbt   vbt   vss   vss  sky130_fd_pr__nfet_01v8     w=96 l=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 48 um2, the tails copy it 3:1, its pole above 150 MHz

* tuning amplifier
* vctrl spans 0.40 to 1.30 V on 1.71 V, so both input pairs are needed. The
* nfet pair works above about 0.75 V and the lvt pfet pair below about 1.2 V.
* vbp carries every head's gate, so it is the dominant pole. The pfet tail
* outweighs the nfet one to hold the loop near 100 MHz at the window's bottom,
* where the nfet pair is off, without peaking in the middle.
XManbs   amp_nb ibias vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 10 uA
XManb    amp_nb amp_nb vss vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMacs    amp_cp amp_nb vss vss  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 10 uA
XMacb    amp_cp amp_cp vdd vdd  sky130_fd_pr__pfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58   $ long, leaves the top sources 0.2 V
XMancs   amp_cn ibias vdd  vdd  sky130_fd_pr__pfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 10 uA
XMancb   amp_cn amp_cn vss vss  sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58   $ long, leaves the sinks 0.2 V
XMatp    amp_tailp ibias vdd vdd sky130_fd_pr__pfet_01v8    w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 160 uA, gm against vbp's 9 pF
XMaip1   amp_sink1 vsense amp_tailp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58 $ half the gate of the first amplifier, its gate loads vsense
XMaip2   amp_sink2 vctrl  amp_tailp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.60 as=11.60 pd=80.58 ps=80.58 $ as XMaip1
XMatn    amp_tailn amp_nb vss vss sky130_fd_pr__nfet_01v8    w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 60 uA
XMain1   amp_fold1 vsense amp_tailn vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.80 as=5.80 pd=40.58 ps=40.58 $ loads vsense as XMaip1
XMain2   amp_fold2 vctrl  amp_tailn vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.80 as=5.80 pd=40.58 ps=40.58 $ as XMain1
XMat1    amp_fold1 ibias vdd vdd sky130_fd_pr__pfet_01v8     w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 80 uA
XMat2    amp_fold2 ibias vdd vdd sky130_fd_pr__pfet_01v8     w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 80 uA
XMac1    amp_mirror amp_cp amp_fold1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode of the folded branch
XMac2    vbp    amp_cp amp_fold2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XMac1, drives vbp
XMan1    amp_mirror amp_cn amp_sink1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode of the sink
XMan2    vbp    amp_cn amp_sink2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMan1
XMas1    amp_sink1 amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sink of the folded branch
XMas2    amp_sink2 amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XMas1

* ring, node nk at 45k degrees
Xs0      n3    n7    n0    n4    vbp vbt vdd vss vco_stage
Xs1      n4    n0    n1    n5    vbp vbt vdd vss vco_stage
Xs2      n5    n1    n2    n6    vbp vbt vdd vss vco_stage
Xs3      n6    n2    n3    n7    vbp vbt vdd vss vco_stage

* bands
Xdec     band2 band1 band0 t1 t2 t3 t4 t5 t6 t7 vdd vss vco_decoder
Xb0      n0    t1 t2 t3 t4 t5 t6 t7 vdd vss vco_band
Xb1      n1    t1 t2 t3 t4 t5 t6 t7 vdd vss vco_band
Xb2      n2    t1 t2 t3 t4 t5 t6 t7 vdd vss vco_band
Xb3      n3    t1 t2 t3 t4 t5 t6 t7 vdd vss vco_band
Xb4      n4    t1 t2 t3 t4 t5 t6 t7 vdd vss vco_band
Xb5      n5    t1 t2 t3 t4 t5 t6 t7 vdd vss vco_band
Xb6      n6    t1 t2 t3 t4 t5 t6 t7 vdd vss vco_band
Xb7      n7    t1 t2 t3 t4 t5 t6 t7 vdd vss vco_band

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
