* ==============================================================================
* pfd.sp                      Three-state PFD with lock-window flip-flop
* ==============================================================================

.subckt pfd vdd vss ref div en up upb dn dnb lockwin

* ------------------------------------------------------------------------------
* Phase-frequency detector
* ------------------------------------------------------------------------------

* state flip-flops
Xffup   ref    vdd    rstb   vss vss vdd vdd   qup       sky130_fd_sc_hd__dfrtp_1
Xffdn   div    vdd    rstb   vss vss vdd vdd   qdn       sky130_fd_sc_hd__dfrtp_1

* reset path
* The delay cell stretches the reset pulse to about 470 ps at tt, so both pump
* switches turn fully on at zero phase error and there is no dead zone.
Xboth   qup    qdn           vss vss vdd vdd   both      sky130_fd_sc_hd__and2_1
Xrdly   both                 vss vss vdd vdd   bothd     sky130_fd_sc_hd__dlygate4sd1_1
Xrst    bothd  en            vss vss vdd vdd   rstb      sky130_fd_sc_hd__nor2b_1

* enable gates
Xupen   qup    en            vss vss vdd vdd   upn       sky130_fd_sc_hd__nand2_1
Xdnen   qdn    en            vss vss vdd vdd   dnn       sky130_fd_sc_hd__nand2_1
XPupact    upact   upn     vdd     vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XNupact    upact   upn     vss     vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XPdnact    dnact   dnn     vdd     vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XNdnact    dnact   dnn     vss     vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58

* ------------------------------------------------------------------------------
* Switch drive
* ------------------------------------------------------------------------------

* overlap latches
* Each cross-coupled pair turns a main switch on before its dummy turns off,
* and the dummy on before the main turns off, so srcp and srcn never float.
* Charge left on srcp by a gap drains to dummy while srcn refills from out,
* which gave the first cut a 160 ps offset.
* XPdnmaina is narrower than its neighbours, which delays the dn main switch's
* turn-on a few ps and centres the zero-charge error over the corners. At 3 um
* the cascoded pump read +20.4 ps at ss_hot, at 2 um -17.0 ps.
XPupmaina  upmain  upn     vdd     vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XPupmainb  upmain  upside  vdd     vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XNupmaina  upmain  upn     upmains vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XNupmainb  upmains upside  vss     vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XPupsidea  upside  upact   vdd     vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XPupsideb  upside  upmain  vdd     vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XNupsidea  upside  upact   upsides vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XNupsideb  upsides upmain  vss     vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XPdnmaina  dnmain  dnn     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.7  l=0.15 ad=0.783  as=0.783  pd=5.98  ps=5.98
XPdnmainb  dnmain  dnside  vdd     vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XNdnmaina  dnmain  dnn     dnmains vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XNdnmainb  dnmains dnside  vss     vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XPdnsidea  dnside  dnact   vdd     vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XPdnsideb  dnside  dnmain  vdd     vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XNdnsidea  dnside  dnact   dnsides vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58
XNdnsideb  dnsides dnmain  vss     vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58

* pfet switch drivers
* Both signals of a pair pass identical chains, so the latch alone sets the
* pulse width. The chains are skewed towards fast rising outputs, which trims
* the latch overlap at half supply to about 20 ps. The last stage drives the
* 32 um switch gate.
XPupbs     upbs    upmain  vdd     vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XNupbs     upbs    upmain  vss     vss  sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08
XPupbm     upbm    upbs    vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
XNupbm     upbm    upbs    vss     vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XPupb      upb     upbm    vdd     vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58
XNupb      upb     upbm    vss     vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XPups      ups     upside  vdd     vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XNups      ups     upside  vss     vss  sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08
XPupm      upm     ups     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
XNupm      upm     ups     vss     vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XPup       up      upm     vdd     vdd  sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58
XNup       up      upm     vss     vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58

* nfet switch drivers
XPdns      dns     dnmain  vdd     vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XNdns      dns     dnmain  vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XPdn       dn      dns     vdd     vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XNdn       dn      dns     vss     vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XPdnbs     dnbs    dnside  vdd     vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XNdnbs     dnbs    dnside  vss     vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XPdnb      dnb     dnbs    vdd     vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XNdnb      dnb     dnbs    vss     vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Lock window
* ------------------------------------------------------------------------------

* The or2 and three delay cells hold off the sample by about 1 ns, so lockwin
* flags a phase error above 0.8 to 0.9 ns at tt. The cells must pass the
* shortest reset pulse at every corner, or lockwin would stay set.
Xany    qup    qdn           vss vss vdd vdd   any       sky130_fd_sc_hd__or2_1
Xdiff   qup    qdn           vss vss vdd vdd   diff      sky130_fd_sc_hd__xor2_1
Xdly1   any                  vss vss vdd vdd   any1      sky130_fd_sc_hd__dlygate4sd3_1
Xdly2   any1                 vss vss vdd vdd   any2      sky130_fd_sc_hd__dlygate4sd3_1
Xdly3   any2                 vss vss vdd vdd   any3      sky130_fd_sc_hd__dlygate4sd1_1
Xffwin  any3   diff   en     vss vss vdd vdd   lockwin   sky130_fd_sc_hd__dfrtp_1

* wire estimates
Cw_qup    qup    vss  2f
Cw_qdn    qdn    vss  2f
Cw_rstb   rstb   vss  2f
Cw_both   bothd  vss  1f
Cw_any    any3   vss  1f
Cw_diff   diff   vss  1f
Cw_upn    upn    vss  1f
Cw_dnn    dnn    vss  1f
Cw_upact  upact  vss  1f
Cw_dnact  dnact  vss  1f
Cw_upm    upmain vss  2f
Cw_ups    upside vss  2f
Cw_dnm    dnmain vss  2f
Cw_dns    dnside vss  2f

.ends pfd
