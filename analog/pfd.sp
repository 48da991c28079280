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

* switch drivers
* The complements come from nand2 cells, whose series nfets slow the falling edge
* to match the two-stage buf_4. en on the second input turns both switches off.
Xupd    qup                  vss vss vdd vdd   up        sky130_fd_sc_hd__buf_4
Xupbd   qup    en            vss vss vdd vdd   upb       sky130_fd_sc_hd__nand2_1
Xdnd    qdn                  vss vss vdd vdd   dn        sky130_fd_sc_hd__buf_4
Xdnbd   qdn    en            vss vss vdd vdd   dnb       sky130_fd_sc_hd__nand2_1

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

.ends pfd
