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
Xupact  upn                  vss vss vdd vdd   upact     sky130_fd_sc_hd__inv_1
Xdnact  dnn                  vss vss vdd vdd   dnact     sky130_fd_sc_hd__inv_1

* overlap latches
* Each cross-coupled pair turns the pump's main switch on before its dummy
* switch turns off, and the dummy on before the main turns off, so srcp and
* srcn never float. A gap there charges srcp and drains srcn, and the two
* nodes give that charge back at different rates.
Xupmain upn    upside        vss vss vdd vdd   upmain    sky130_fd_sc_hd__nand2_1
Xupside upact  upmain        vss vss vdd vdd   upside    sky130_fd_sc_hd__nand2_1
Xdnmain dnn    dnside        vss vss vdd vdd   dnmain    sky130_fd_sc_hd__nand2_1
Xdnside dnact  dnmain        vss vss vdd vdd   dnside    sky130_fd_sc_hd__nand2_1

* switch drivers
* The pfet pair takes one inverter and the nfet pair two, so within each pair
* both edges pass the same stages and the up and dn pulses keep equal widths.
Xupb    upmain               vss vss vdd vdd   upb       sky130_fd_sc_hd__inv_2
Xup     upside               vss vss vdd vdd   up        sky130_fd_sc_hd__inv_2
Xdnmid  dnmain               vss vss vdd vdd   dnmid     sky130_fd_sc_hd__inv_2
Xdnbmid dnside               vss vss vdd vdd   dnbmid    sky130_fd_sc_hd__inv_2
Xdn     dnmid                vss vss vdd vdd   dn        sky130_fd_sc_hd__inv_2
Xdnb    dnbmid               vss vss vdd vdd   dnb       sky130_fd_sc_hd__inv_2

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
Cw_upm    upmain vss  1f
Cw_ups    upside vss  1f
Cw_dnm    dnmain vss  1f
Cw_dns    dnside vss  1f

.ends pfd
