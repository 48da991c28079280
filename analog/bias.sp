* ==============================================================================
* bias.sp                     Beta-multiplier bias and calibration voltages
* ==============================================================================

* ------------------------------------------------------------------------------
* Calibration amplifier
* ------------------------------------------------------------------------------

.subckt bias_ota vdd vss inp inn out nbias
* tail and input pair
XMtail  tail   nbias  vss  vss  sky130_fd_pr__nfet_01v8 w=60 l=2   ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 30 uA, slews 28 pF at 1 V/us
XMinp   mirror inp    tail vss  sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58  ps=80.58  $ weak inversion, works down to 0.80 V in
XMinn   out    inn    tail vss  sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58  ps=80.58  $ matches XMinp

* mirror load
XMload  mirror mirror vdd  vdd  sky130_fd_pr__pfet_01v8 w=20 l=1   ad=5.8  as=5.8  pd=40.58  ps=40.58  $ wide, keeps mirror above tail at 1.71 V
XMout   out    mirror vdd  vdd  sky130_fd_pr__pfet_01v8 w=20 l=1   ad=5.8  as=5.8  pd=40.58  ps=40.58  $ matches XMload

* output capacitor
XCout   out    vss              sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                  $ 2 pF, phase margin with the switch open

* wire estimates
Cw_tail    tail    vss  2f
Cw_mirror  mirror  vss  2f
.ends bias_ota

* ------------------------------------------------------------------------------
* Bias cell
* ------------------------------------------------------------------------------

.subckt bias vdd vss ibias_cp ibias_vco vcal_lo vcal_mid vcal_hi
* beta-multiplier core
XMn1    nbias     nbias   vss      vss  sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8  as=5.8  pd=40.58  ps=40.58  $ moderate inversion at 10 uA, long to match
XMn2    pbias     nbias   nsource  vss  sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ four times XMn1
XMp1    nbias     pbias   vdd      vdd  sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58  ps=32.58  $ leaves XMn2 0.35 V at ss, -40 C, 1.71 V
XMp2    pbias     pbias   vdd      vdd  sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58  ps=32.58  $ matches XMp1
XRs     nsource   vss     vss           sky130_fd_pr__res_high_po w=1 l=15.5                                $ 56 mV at 10 uA, tt

* start-up
* Keep XMpull at l=15. The ss model bin of the 0.42 um pfet at l=20 stops
* ngspice with a negative Pclm.
XMsense sense     nbias   vss      vss  sky130_fd_pr__nfet_01v8 w=20   l=2  ad=5.8    as=5.8    pd=40.58 ps=40.58 $ beats XMpull at -40 C
XMpull  sense     vss     vdd      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ 0.5 uA pull-up
XMstart pbias     sense   vss      vss  sky130_fd_pr__nfet_01v8 w=1    l=1  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ pulls pbias down while nbias is low

* current outputs
XMcp    ibias_cp  nbias   vss      vss  sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8  as=5.8  pd=40.58  ps=40.58  $ copy of XMn1, 10 uA
XMvco   ibias_vco nbias   vss      vss  sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8  as=5.8  pd=40.58  ps=40.58  $ copy of XMn1, 10 uA

* mid-rail divider
XRtop   vdd       mid_ref vss           sky130_fd_pr__res_high_po w=1 l=287                                 $ 0.472 vdd at 10 uA
XRbot   mid_ref   vss     vss           sky130_fd_pr__res_high_po w=1 l=257

* calibration amplifiers
* The offsets sit inside the feedback of nfet-input amplifiers, so every input
* stays at vcal_mid. A pfet input cannot follow 0.6 V at -40 C (Vsg 1.1 V).
Xmid    vdd vss mid_ref vcal_mid vcal_mid nbias bias_ota
Xlo     vdd vss mid_ref lo_sum   vcal_lo  nbias bias_ota
Xhi     vdd vss mid_ref hi_sum   vcal_hi  nbias bias_ota

* offset currents
XMlo    lo_sum    pbias   vdd      vdd  sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58  ps=32.58  $ copy of XMp2 into lo_sum
XMhi    hi_sum    nbias   vss      vss  sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8  as=5.8  pd=40.58  ps=40.58  $ copy of XMn1 out of hi_sum
XMlob   vcal_lo   nbias   vss      vss  sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8  as=5.8  pd=40.58  ps=40.58  $ returns XMlo, amplifier carries none
XMhib   vcal_hi   pbias   vdd      vdd  sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58  ps=32.58  $ returns XMhi, amplifier carries none

* offset resistors
XRklo   vcal_lo   lo_sum  vss           sky130_fd_pr__res_high_po w=1 l=73                                  $ 0.25 V at 10 uA, tt
XRkhi   vcal_hi   hi_sum  vss           sky130_fd_pr__res_high_po w=1 l=73                                  $ matches XRklo
XCklo   vcal_lo   lo_sum                sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                $ 1 pF, cancels the pole of Rk at the gate
XCkhi   vcal_hi   hi_sum                sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                $ matches XCklo

* wire estimates
Cw_nbias   nbias    vss  5f
Cw_pbias   pbias    vss  5f
Cw_sense   sense    vss  1f
Cw_mid     mid_ref  vss  3f
Cw_lo_sum  lo_sum   vss  2f
Cw_hi_sum  hi_sum   vss  2f
.ends bias
