* ==============================================================================
* loopfilter.sp               Third-order passive loop filter with preset
* ==============================================================================

.subckt loopfilter vdd vss in vctrl vcal_lo vcal_mid vcal_hi preset sel1 sel0

* ------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------

* zero resistor and integrating capacitor, in to zero to vss
XR1      in      zero    vss     sky130_fd_pr__res_high_po  w=0.69  l=28.61   $ 14 kOhm, pole with C2 and C3 near 15 MHz
XC1a     zero    vss             sky130_fd_pr__cap_mim_m3_1 w=59.01 l=59.01   $ 7 pF plate
XC1b     zero    vss             sky130_fd_pr__cap_mim_m3_1 w=59.01 l=59.01   $ 7 pF plate
XC1c     zero    vss             sky130_fd_pr__cap_mim_m3_1 w=59.01 l=59.01   $ 7 pF plate
XC1d     zero    vss             sky130_fd_pr__cap_mim_m3_1 w=59.01 l=59.01   $ 7 pF plate
XC1e     zero    vss             sky130_fd_pr__cap_mim_m3_1 w=59.01 l=59.01   $ 7 pF plate, zero near 325 kHz

* ripple capacitor
XC2      in      vss             sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66   $ 0.5 pF

* third pole
XR3      in      vctrl   vss     sky130_fd_pr__res_high_po  w=0.69  l=15.87   $ 8 kOhm
* C3 is 0.25 pF less the drawn vco's vctrl input of about 170 fF (loop bench, tt)
XC3      vctrl   vss             sky130_fd_pr__cap_mim_m3_1 w=6.20  l=6.20    $ 0.08 pF

* ------------------------------------------------------------------------------
* Preset select, sel1 sel0: 00 lo, 01 mid, 10 hi, 11 mid
* ------------------------------------------------------------------------------

Xdeclo   sel1    sel0    preset  vss vss vdd vdd  en_lo   sky130_fd_sc_hd__nor3b_1
Xdecmid  preset  sel0            vss vss vdd vdd  en_mid  sky130_fd_sc_hd__and2_1
Xdechi   sel0    sel1    preset  vss vss vdd vdd  en_hi   sky130_fd_sc_hd__and3b_1
Xinvlo   en_lo                   vss vss vdd vdd  enb_lo  sky130_fd_sc_hd__inv_1
Xinvmid  en_mid                  vss vss vdd vdd  enb_mid sky130_fd_sc_hd__inv_1
Xinvhi   en_hi                   vss vss vdd vdd  enb_hi  sky130_fd_sc_hd__inv_1
Xinvpre  preset                  vss vss vdd vdd  presetb sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Level select, the chosen vcal onto the driver's input
* ------------------------------------------------------------------------------

* The gates charge only the driver's input, so small devices serve. The lvt
* pfet halves conduct at vcal_hi on 1.71 V at -40 C, where the nfet fades.
XNslo    vcal_lo   en_lo   pin   vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only
XPslo    vcal_lo   enb_lo  pin   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNsmid   vcal_mid  en_mid  pin   vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPsmid   vcal_mid  enb_mid pin   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNshi    vcal_hi   en_hi   pin   vss  sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPshi    vcal_hi   enb_hi  pin   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Preset driver, a follower onto C1 that is on only while preset is high
* ------------------------------------------------------------------------------

* A symmetrical OTA in unity gain: its output is C1's node itself, so no
* switch stands in the charging path, and vctrl follows through R1 and R3
* within tens of ns, as no current flows there. Neither pair alone spans the
* window on 1.71 V at -40 C: the nfet pair's tail runs out of room at vcal_lo
* and the pfet pair's at vcal_hi. Both pairs feed the same two pfet diodes,
* the pfet pair through nfet mirrors that cross over, so the diodes stay equal
* wherever either pair fades and only the output pair's drains move with the
* level.
* reference, 18 uA at tt from a res_high_po across the supply
XMdon    dtop    presetb vdd   vdd  sky130_fd_pr__pfet_01v8     w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ turns the reference on with preset
XRd      dtop    dgate   vss        sky130_fd_pr__res_high_po   w=0.35 l=60                               $ 60 kOhm
XMdd     dgate   dgate   vss   vss  sky130_fd_pr__nfet_01v8     w=10 l=1   ad=2.9  as=2.9  pd=20.58 ps=20.58 $ diode of the tails
XMdoff   dgate   presetb vss   vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ holds the tails off

* supply of the pfets, cut and pulled to vss while preset is low: the lvt
* output pfet then has C1's node as its source and a gate at vdd, so it
* leaks nothing into C1 when hot, and the head's own leakage goes to vss
XMdhead  dvdd    presetb vdd   vdd  sky130_fd_pr__pfet_01v8     w=20 l=0.15 ad=5.8  as=5.8  pd=40.58 ps=40.58 $ 30 mV at tt with the driver on
XMdpull  dvdd    presetb vss   vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

* nfet pair, from vcal_mid to vcal_hi
XMdt     dtail   dgate   vss   vss  sky130_fd_pr__nfet_01v8     w=40 l=1   ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 72 uA at tt, four times the diode
XMdip    da      pin     dtail vss  sky130_fd_pr__nfet_01v8     w=80 l=1   ad=23.2 as=23.2 pd=160.6 ps=160.6 $ wide, for tail room at vcal_mid on 1.71 V at -40 C
XMdin    db      zero    dtail vss  sky130_fd_pr__nfet_01v8     w=80 l=1   ad=23.2 as=23.2 pd=160.6 ps=160.6 $ matches XMdip, its gate is the output

* pfet pair, from vcal_lo to vcal_mid, in a well of its own
XMpq     pgate   dgate   vss   vss  sky130_fd_pr__nfet_01v8     w=10 l=1   ad=2.9  as=2.9  pd=20.58 ps=20.58 $ copy of XMdd
XMpd     pgate   pgate   dvdd  vdd  sky130_fd_pr__pfet_01v8     w=10 l=1   ad=2.9  as=2.9  pd=20.58 ps=20.58 $ diode of the pfet tail
XMpt     ptail   pgate   dvdd  vdd  sky130_fd_pr__pfet_01v8     w=40 l=1   ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 72 uA at tt
XMpip    ea      pin     ptail ptail sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ well on its source, for tail room at vcal_lo
XMpin    eb      zero    ptail ptail sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ matches XMpip, its gate is the output
XMea     ea      ea      vss   vss  sky130_fd_pr__nfet_01v8     w=10 l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58
XMeb     eb      eb      vss   vss  sky130_fd_pr__nfet_01v8     w=10 l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58
XMfa     da      eb      vss   vss  sky130_fd_pr__nfet_01v8     w=10 l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58 $ XMpin's share adds to XMdip's
XMfb     db      ea      vss   vss  sky130_fd_pr__nfet_01v8     w=10 l=2   ad=2.9  as=2.9  pd=20.58 ps=20.58 $ XMpip's share adds to XMdin's

* diodes of both pairs
XMda     da      da      dvdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=30 l=3   ad=8.7  as=8.7  pd=60.58 ps=60.58 $ lvt, keeps XMdip saturated at vcal_hi on 1.71 V
XMdb     db      db      dvdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=30 l=3   ad=8.7  as=8.7  pd=60.58 ps=60.58 $ matches XMda

* output pair, twice the diodes each way. l=3 trims the offset that the output's
* drain swing leaves at l=2, and l=4 rings on C1.
XMdo     zero    da      dvdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=60 l=3   ad=17.4 as=17.4 pd=120.6 ps=120.6 $ sources 72 uA at tt
XMdc     dc      db      dvdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=30 l=3   ad=8.7  as=8.7  pd=60.58 ps=60.58 $ copy of XMdb into the sink's diode
XMde     dc      dc      vss   vss  sky130_fd_pr__nfet_01v8     w=15 l=3   ad=4.35 as=4.35 pd=30.58 ps=30.58 $ diode of the sink
XMdf     zero    dc      vss   vss  sky130_fd_pr__nfet_01v8     w=30 l=3   ad=8.7  as=8.7  pd=60.58 ps=60.58 $ sinks 72 uA at tt

* off: every mirror gate to its rail, so the output pair is off
XMdoffa  da      preset  vdd   vdd  sky130_fd_pr__pfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMdoffb  db      preset  vdd   vdd  sky130_fd_pr__pfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMdoffc  dc      presetb vss   vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

Cw_zero   zero    vss  20f
Cw_in     in      vss  10f
Cw_vctrl  vctrl   vss  5f
Cw_enlo   en_lo   vss  2f
Cw_enmid  en_mid  vss  2f
Cw_enhi   en_hi   vss  2f
Cw_pin    pin     vss  3f
Cw_da     da      vss  3f
Cw_db     db      vss  3f
Cw_dc     dc      vss  3f
Cw_dvdd   dvdd    vss  5f
Cw_dtail  dtail   vss  3f
Cw_dgate  dgate   vss  2f
Cw_pgate  pgate   vss  2f
Cw_ptail  ptail   vss  3f
Cw_ea     ea      vss  3f
Cw_eb     eb      vss  3f

.ends loopfilter
