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

* ------------------------------------------------------------------------------
* Preset switches, to C1 and to vctrl
* ------------------------------------------------------------------------------

* L of 0.3 um keeps the off leakage of the hot corner in the low nA
XNzlo    vcal_lo   en_lo   zero  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58  ps=8.58
XPzlo    vcal_lo   enb_lo  zero  vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNvlo    vcal_lo   en_lo   vctrl vss  sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58  ps=8.58
XPvlo    vcal_lo   enb_lo  vctrl vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58

XNzmid   vcal_mid  en_mid  zero  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58  ps=8.58
XPzmid   vcal_mid  enb_mid zero  vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNvmid   vcal_mid  en_mid  vctrl vss  sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58  ps=8.58
XPvmid   vcal_mid  enb_mid vctrl vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58

XNzhi    vcal_hi   en_hi   zero  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58  ps=8.58
XPzhi    vcal_hi   enb_hi  zero  vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNvhi    vcal_hi   en_hi   vctrl vss  sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58  ps=8.58
XPvhi    vcal_hi   enb_hi  vctrl vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

Cw_zero   zero    vss  20f
Cw_in     in      vss  10f
Cw_vctrl  vctrl   vss  5f
Cw_enlo   en_lo   vss  2f
Cw_enmid  en_mid  vss  2f
Cw_enhi   en_hi   vss  2f

.ends loopfilter
