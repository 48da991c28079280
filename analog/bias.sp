* ==============================================================================
* bias.sp                     Beta-multiplier bias and calibration voltages
* ==============================================================================

* ------------------------------------------------------------------------------
* Calibration amplifier
* ------------------------------------------------------------------------------

.subckt bias_ota vdd vss inp inn out nbias
* tail and input pair
XMtail  tail   nbias  vss  vss  sky130_fd_pr__nfet_01v8 w=60 l=2   ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 30 uA, its gm sets the output resistance under its loads
XMinp   mirror inp    tail vss  sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58  ps=80.58  $ weak inversion, works down to 0.80 V in
XMinn   out    inn    tail vss  sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58  ps=80.58  $ matches XMinp

* mirror load
XMload  mirror mirror vdd  vdd  sky130_fd_pr__pfet_01v8 w=20 l=1   ad=5.8  as=5.8  pd=40.58  ps=40.58  $ wide, keeps mirror above tail at 1.71 V
XMout   out    mirror vdd  vdd  sky130_fd_pr__pfet_01v8 w=20 l=1   ad=5.8  as=5.8  pd=40.58  ps=40.58  $ matches XMload

* output capacitor
XCout   out    vss              sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                  $ 2 pF, the dominant pole under the light load of the level select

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
XMcp    ibias_cp  ngate   vss      vss  sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8  as=5.8  pd=40.58  ps=40.58  $ copy of XMsink
XMvco   ibias_vco ngate   vss      vss  sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8  as=5.8  pd=40.58  ps=40.58  $ copy of XMsink, 10 uA with the resistor's coefficient

* ------------------------------------------------------------------------------
* Calibration window
* ------------------------------------------------------------------------------

* one divider of eight equal units, taps at 3/8, 4/8 and 5/8 of vdd
XRd8    vdd       tap7    vss           sky130_fd_pr__res_high_po w=1 l=110                                 $ 36 kOhm unit, 6.2 uA at 1.8 V
XRd7    tap7      tap6    vss           sky130_fd_pr__res_high_po w=1 l=110
XRd6    tap6      hi_tap  vss           sky130_fd_pr__res_high_po w=1 l=110
XRd5    hi_tap    mid_tap vss           sky130_fd_pr__res_high_po w=1 l=110
XRd4    mid_tap   lo_tap  vss           sky130_fd_pr__res_high_po w=1 l=110
XRd3    lo_tap    tap2    vss           sky130_fd_pr__res_high_po w=1 l=110
XRd2    tap2      tap1    vss           sky130_fd_pr__res_high_po w=1 l=110
XRd1    tap1      vss     vss           sky130_fd_pr__res_high_po w=1 l=110

* followers
* They drive only the loop filter's level select and XRcp; the filter's own
* driver charges C1. vcal_lo leaves the tail of its nfet pair 0.07 V at
* ff_cold, and the follower still holds its output within 1 mV there.
* Xmid2 doubles vcal_mid's follower and carries no load of its own. It stays
* so that the mismatch draws of every bench that holds the bias stay those
* signed off; without it the phases bench draws 20 other samples
* (doc/notes/preset-vcal-hi-cold.md, section 6).
Xmid    vdd vss mid_tap vcal_mid vcal_mid nbias bias_ota
Xmid2   vdd vss mid_tap vcal_mid vcal_mid nbias bias_ota
Xlo     vdd vss lo_tap  vcal_lo  vcal_lo  nbias bias_ota
Xhi     vdd vss hi_tap  vcal_hi  vcal_hi  nbias bias_ota

* ------------------------------------------------------------------------------
* Pump unit current
* ------------------------------------------------------------------------------

* Xbottom holds the foot of XRcp at vcal_mid, so the sink current is
* (vcal_hi - vcal_mid) over a res_high_po of the filter R1 width. XMreturn
* feeds that current into vcal_hi, so its follower carries none of it.
Xbottom  vdd vss foot    mid_tap  ngate   nbias bias_ota
XRcp     vcal_hi  foot    vss           sky130_fd_pr__res_high_po w=0.69 l=43.80                            $ width of R1, 10 uA with 0.22 V across at tt
XMsink   foot     ngate   vss      vss  sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8  as=5.8  pd=40.58  ps=40.58  $ 10 uA at tt
XMcopy   pdiode   ngate   vss      vss  sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8  as=5.8  pd=40.58  ps=40.58  $ copy of XMsink
XMpdiode pdiode   pdiode  vdd      vdd  sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8  as=5.8  pd=40.58  ps=40.58
XMreturn vcal_hi  pdiode  vdd      vdd  sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8  as=5.8  pd=40.58  ps=40.58  $ returns XMsink into vcal_hi

* wire estimates
Cw_nbias   nbias    vss  5f
Cw_pbias   pbias    vss  5f
Cw_sense   sense    vss  1f
Cw_lo_tap  lo_tap   vss  3f
Cw_mid_tap mid_tap  vss  3f
Cw_hi_tap  hi_tap   vss  3f
Cw_foot    foot     vss  3f
Cw_ngate   ngate    vss  5f
Cw_pdiode  pdiode   vss  3f
.ends bias
