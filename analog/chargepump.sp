* ==============================================================================
* chargepump.sp               Current-steering charge pump, 6-bit code
* ==============================================================================

* ------------------------------------------------------------------------------
* Charge pump
* ------------------------------------------------------------------------------

.subckt chargepump vdd vss up upb dn dnb ibias code5 code4 code3 code2 code1 code0 out

* bias diodes
XPdiode    ibias   ibias   vdd     vdd  sky130_fd_pr__pfet_01v8 w=20    l=4    nf=20  ad=5.8    as=5.8    pd=51.6   ps=51.6     $ 20 fingers, 10 uA
XPnref     nref    ibias   vdd     vdd  sky130_fd_pr__pfet_01v8 w=6     l=4    nf=6   ad=1.74   as=1.74   pd=15.48  ps=15.48    $ six source fingers, 3 uA
XNnref     nref    nref    vss     vss  sky130_fd_pr__nfet_01v8 w=2     l=4    nf=2   ad=0.58   as=0.58   pd=5.16   ps=5.16     $ two sink fingers, 3 uA

* cascode gate bias
* Each gate is a long diode at 3 uA, so it follows its cascode's threshold over
* the corners. At code 20 and 0.9 V celln sits at 0.33, 0.40 and 0.49 V, and cellp
* 0.45, 0.40 and 0.37 V below vdd, at ff_cold, tt and ss_hot. With a 2 um XPcasb
* and a 16 um XPcas the pfet cells ran short of headroom and the up current fell
* 7% at code 29 and 13% at code 45.
XPcasn     vcasn   ibias   vdd     vdd  sky130_fd_pr__pfet_01v8 w=6     l=4    nf=6   ad=1.74   as=1.74   pd=15.48  ps=15.48    $ 3 uA
XNcasb     vcasn   vcasn   vss     vss  sky130_fd_pr__nfet_01v8 w=0.5   l=6    ad=0.145  as=0.145  pd=1.58   ps=1.58     $ 1.16 V at tt
XNcasp     vcasp   nref    vss     vss  sky130_fd_pr__nfet_01v8 w=2     l=4    nf=2   ad=0.58   as=0.58   pd=5.16   ps=5.16     $ 3 uA
XPcasb     vcasp   vcasp   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58     $ 0.24 V at tt

* code inverters
XPinv5     codeb5  code5   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XNinv5     codeb5  code5   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPinv4     codeb4  code4   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XNinv4     codeb4  code4   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPinv3     codeb3  code3   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XNinv3     codeb3  code3   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPinv2     codeb2  code2   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XNinv2     codeb2  code2   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPinv1     codeb1  code1   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XNinv1     codeb1  code1   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPinv0     codeb0  code0   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XNinv0     codeb0  code0   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* gate switches
* The code switches the mirror gates, not the drains, so no series switch
* takes headroom at the ends of the window. Each gate line passes through a
* transmission gate because at ss and -40 C the pfet diode sits 1.3 V below
* vdd, where a lone pfet pass device is off.
XPpass5    pgate5  codeb5  ibias   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XNpassp5   pgate5  code5   ibias   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPoff5     pgate5  code5   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XNpass5    ngate5  code5   nref    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPpassn5   ngate5  codeb5  nref    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XNoff5     ngate5  codeb5  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPpass4    pgate4  codeb4  ibias   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XNpassp4   pgate4  code4   ibias   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPoff4     pgate4  code4   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XNpass4    ngate4  code4   nref    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPpassn4   ngate4  codeb4  nref    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XNoff4     ngate4  codeb4  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPpass3    pgate3  codeb3  ibias   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XNpassp3   pgate3  code3   ibias   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPoff3     pgate3  code3   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XNpass3    ngate3  code3   nref    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPpassn3   ngate3  codeb3  nref    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XNoff3     ngate3  codeb3  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPpass2    pgate2  codeb2  ibias   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XNpassp2   pgate2  code2   ibias   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPoff2     pgate2  code2   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XNpass2    ngate2  code2   nref    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPpassn2   ngate2  codeb2  nref    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XNoff2     ngate2  codeb2  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPpass1    pgate1  codeb1  ibias   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XNpassp1   pgate1  code1   ibias   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPoff1     pgate1  code1   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XNpass1    ngate1  code1   nref    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPpassn1   ngate1  codeb1  nref    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XNoff1     ngate1  codeb1  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPpass0    pgate0  codeb0  ibias   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XNpassp0   pgate0  code0   ibias   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPoff0     pgate0  code0   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XNpass0    ngate0  code0   nref    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPpassn0   ngate0  codeb0  nref    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XNoff0     ngate0  codeb0  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Current cells and steering
* ------------------------------------------------------------------------------

* binary-weighted cells
* Every mirror finger is the same 1/4 device, so model bins and narrow-width
* shifts cancel in the ratios. Each cell is one device of whole fingers (nf),
* which simulates exactly as the fingers drawn apart.
XPsrc5     cellp   pgate5  vdd     vdd  sky130_fd_pr__pfet_01v8 w=96    l=4    nf=96  ad=27.84  as=27.84  pd=247.7  ps=247.7    $ 32 units of three fingers, 48 uA
XNsnk5     celln   ngate5  vss     vss  sky130_fd_pr__nfet_01v8 w=32    l=4    nf=32  ad=9.28   as=9.28   pd=82.56  ps=82.56    $ 32 units of one finger
XPsrc4     cellp   pgate4  vdd     vdd  sky130_fd_pr__pfet_01v8 w=48    l=4    nf=48  ad=13.92  as=13.92  pd=123.8  ps=123.8    $ 16 units of three fingers, 24 uA
XNsnk4     celln   ngate4  vss     vss  sky130_fd_pr__nfet_01v8 w=16    l=4    nf=16  ad=4.64   as=4.64   pd=41.28  ps=41.28    $ 16 units of one finger
XPsrc3     cellp   pgate3  vdd     vdd  sky130_fd_pr__pfet_01v8 w=24    l=4    nf=24  ad=6.96   as=6.96   pd=61.92  ps=61.92    $ 8 units of three fingers, 12 uA
XNsnk3     celln   ngate3  vss     vss  sky130_fd_pr__nfet_01v8 w=8     l=4    nf=8   ad=2.32   as=2.32   pd=20.64  ps=20.64    $ 8 units of one finger
XPsrc2     cellp   pgate2  vdd     vdd  sky130_fd_pr__pfet_01v8 w=12    l=4    nf=12  ad=3.48   as=3.48   pd=30.96  ps=30.96    $ 4 units of three fingers, 6 uA
XNsnk2     celln   ngate2  vss     vss  sky130_fd_pr__nfet_01v8 w=4     l=4    nf=4   ad=1.16   as=1.16   pd=10.32  ps=10.32    $ 4 units of one finger
XPsrc1     cellp   pgate1  vdd     vdd  sky130_fd_pr__pfet_01v8 w=6     l=4    nf=6   ad=1.74   as=1.74   pd=15.48  ps=15.48    $ 2 units of three fingers, 3 uA
XNsnk1     celln   ngate1  vss     vss  sky130_fd_pr__nfet_01v8 w=2     l=4    nf=2   ad=0.58   as=0.58   pd=5.16   ps=5.16     $ 2 units of one finger
XPsrc0     cellp   pgate0  vdd     vdd  sky130_fd_pr__pfet_01v8 w=3     l=4    nf=3   ad=0.87   as=0.87   pd=7.74   ps=7.74     $ 1 unit of three fingers, 1.5 uA
XNsnk0     celln   ngate0  vss     vss  sky130_fd_pr__nfet_01v8 w=1     l=4    nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58     $ 1 unit of one finger

* cancel banks
* Each dummy node also carries a copy of the other side's cell current, so an
* idle pair's current is returned at its own dummy node and the follower there
* carries only the up and dn mismatch. Loaded by the idle current, the followers
* sat 6 mV above and 15 mV below out at tt, code 9, and each main switch turn-on
* moved srcp or srcn by that much through out (+39.6 ps zero-charge error).
XNcanp5    dummyp  ngate5  vss     vss  sky130_fd_pr__nfet_01v8 w=32    l=4    nf=32  ad=9.28   as=9.28   pd=82.56  ps=82.56    $ copies XNsnk5
XNcanp4    dummyp  ngate4  vss     vss  sky130_fd_pr__nfet_01v8 w=16    l=4    nf=16  ad=4.64   as=4.64   pd=41.28  ps=41.28
XNcanp3    dummyp  ngate3  vss     vss  sky130_fd_pr__nfet_01v8 w=8     l=4    nf=8   ad=2.32   as=2.32   pd=20.64  ps=20.64
XNcanp2    dummyp  ngate2  vss     vss  sky130_fd_pr__nfet_01v8 w=4     l=4    nf=4   ad=1.16   as=1.16   pd=10.32  ps=10.32
XNcanp1    dummyp  ngate1  vss     vss  sky130_fd_pr__nfet_01v8 w=2     l=4    nf=2   ad=0.58   as=0.58   pd=5.16   ps=5.16
XNcanp0    dummyp  ngate0  vss     vss  sky130_fd_pr__nfet_01v8 w=1     l=4    nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XPcann5    dummyn  pgate5  vdd     vdd  sky130_fd_pr__pfet_01v8 w=96    l=4    nf=96  ad=27.84  as=27.84  pd=247.7  ps=247.7    $ copies XPsrc5
XPcann4    dummyn  pgate4  vdd     vdd  sky130_fd_pr__pfet_01v8 w=48    l=4    nf=48  ad=13.92  as=13.92  pd=123.8  ps=123.8
XPcann3    dummyn  pgate3  vdd     vdd  sky130_fd_pr__pfet_01v8 w=24    l=4    nf=24  ad=6.96   as=6.96   pd=61.92  ps=61.92
XPcann2    dummyn  pgate2  vdd     vdd  sky130_fd_pr__pfet_01v8 w=12    l=4    nf=12  ad=3.48   as=3.48   pd=30.96  ps=30.96
XPcann1    dummyn  pgate1  vdd     vdd  sky130_fd_pr__pfet_01v8 w=6     l=4    nf=6   ad=1.74   as=1.74   pd=15.48  ps=15.48
XPcann0    dummyn  pgate0  vdd     vdd  sky130_fd_pr__pfet_01v8 w=3     l=4    nf=3   ad=0.87   as=0.87   pd=7.74   ps=7.74

* cascodes
* The cascodes sit beside the switches and hold the cell drains, so srcp and srcn
* carry only the switches, the cascode drains and a short local wire, while the
* run from the cell array is on cellp and celln. With the cells' drains and that
* wire on srcp and srcn, those nodes followed out through the switch that was on
* and lagged it on the one that was off, and the charge gain read 9 to 12% low at
* 200 ps of error.
XPcas      srcp    vcasp   cellp   vdd  sky130_fd_pr__pfet_01v8 w=32    l=0.5  nf=8   ad=4.64   as=4.64   pd=41.28  ps=41.28    $ up to 94.5 uA
XNcas      srcn    vcasn   celln   vss  sky130_fd_pr__nfet_01v8 w=16    l=0.5  nf=4   ad=2.32   as=2.32   pd=20.64  ps=20.64    $ low Vgs at code 63

* steering switches
* The switches are kept narrow (8 um pfets, 2 um nfets) because the channel
* charge that a switch dumps into out as it turns off sets the zero-charge
* error. With 32 um pfets and 4 um nfets it read -152 ps at ss_hot, code 14.
* At 4 um the pfets left srcp 1.3 ns to settle.
XPup       out     upb     srcp    vdd  sky130_fd_pr__pfet_01v8 w=8     l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16   $ two fingers of 4 um
XPupd      dummyp  up      srcp    vdd  sky130_fd_pr__pfet_01v8 w=8     l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16
XNdn       out     dn      srcn    vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XNdnd      dummyn  dnb     srcn    vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* Replica buffer, replica follows out
* ------------------------------------------------------------------------------

* Two complementary five-transistor halves drive replica together, so it follows
* out over 0.4 to 1.3 V at every corner. Each half and each follower below runs
* about 1.5% short of unity gain, from the unequal drain voltages of its pair and
* mirror, so replica and the dummy nodes would sit 4.3 mV under out at 0.9 V.
* The feedback devices are trimmed 10% against the inputs, which puts the dummy
* nodes within 3 mV of out at 0.9 V at every corner. The pfet loads are wide and short to
* keep their Vsg under 1 V. A long pfet needs about 1.35 V here and drives the
* nfet input into triode at 1.3 V. Only the gates of the dummy followers load
* replica, so out carries no more than these two small input pairs.

* nfet input half, top of the window
XNtail     tailn   nref    vss     vss  sky130_fd_pr__nfet_01v8 w=8     l=4    ad=2.32   as=2.32   pd=16.58  ps=16.58   $ about 12 uA, eight sink fingers
XNin       mirp    out     tailn   vss  sky130_fd_pr__nfet_01v8 w=8     l=0.5  ad=2.32   as=2.32   pd=16.58  ps=16.58   $ low Vgs at 1.3 V in
XNfb       replica replica tailn   vss  sky130_fd_pr__nfet_01v8 w=7.2   l=0.5  ad=2.088  as=2.088  pd=15.98  ps=15.98   $ trim, 0.9 of XNin
XPld       mirp    mirp    vdd     vdd  sky130_fd_pr__pfet_01v8 w=10    l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58   $ wide, Vsg under 1 V
XPout      replica mirp    vdd     vdd  sky130_fd_pr__pfet_01v8 w=10    l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58

* pfet input half, bottom of the window
XPtail     tailp   ibias   vdd     vdd  sky130_fd_pr__pfet_01v8 w=32    l=4    ad=9.28   as=9.28   pd=64.58  ps=64.58   $ about 16 uA, 32 source fingers
XPin       mirn    out     tailp   vdd  sky130_fd_pr__pfet_01v8 w=16    l=0.5  ad=4.64   as=4.64   pd=32.58  ps=32.58   $ low Vsg at 0.4 V in
XPfb       replica replica tailp   vdd  sky130_fd_pr__pfet_01v8 w=17.8  l=0.5  ad=5.162  as=5.162  pd=36.18  ps=36.18   $ trim, XPin over 0.9
XNld       mirn    mirn    vss     vss  sky130_fd_pr__nfet_01v8 w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
XNout      replica mirn    vss     vss  sky130_fd_pr__nfet_01v8 w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Dummy followers, one for each pair
* ------------------------------------------------------------------------------

* Each steering pair has its own dummy node and follower, so the kick of one
* dummy switch cannot reach the other pair. While a pair steers to out, its
* follower carries the whole cancel current (up to 94.5 uA at code 63, out of
* dummyp and into dummyn), so both halves of each follower carry tails of
* 120 uA. Near either end of the window one half is starved and the other must
* take the whole current. The follower devices run at the current density of
* the replica halves, so the headroom at 0.4 and 1.3 V is unchanged.

* follower tail bias
* The tails have diodes of their own, so their gate load and the kicks on their
* drains stay off ibias and nref, which set the pump current.
XPnbuf     nbuf    ibias   vdd     vdd  sky130_fd_pr__pfet_01v8 w=24    l=4    nf=24  ad=6.96   as=6.96   pd=61.92  ps=61.92    $ 12 uA
XNnbuf     nbuf    nbuf    vss     vss  sky130_fd_pr__nfet_01v8 w=8     l=4    nf=8   ad=2.32   as=2.32   pd=20.64  ps=20.64
XNpbuf     pbuf    nbuf    vss     vss  sky130_fd_pr__nfet_01v8 w=8     l=4    nf=8   ad=2.32   as=2.32   pd=20.64  ps=20.64    $ 12 uA
XPpbuf     pbuf    pbuf    vdd     vdd  sky130_fd_pr__pfet_01v8 w=24    l=4    nf=24  ad=6.96   as=6.96   pd=61.92  ps=61.92

* up pair dummy, sinks the idle source current
XNtailu    tailnu  nbuf    vss     vss  sky130_fd_pr__nfet_01v8 w=80    l=4    nf=80  ad=23.2   as=23.2   pd=206.4  ps=206.4    $ 120 uA, 1.27 times code 63
XNinu      mirpu   replica tailnu  vss  sky130_fd_pr__nfet_01v8 w=80    l=0.5  nf=20  ad=23.2   as=23.2   pd=171.6  ps=171.6
XNfbu      dummyp  dummyp  tailnu  vss  sky130_fd_pr__nfet_01v8 w=80    l=0.5  nf=20  ad=23.2   as=23.2   pd=171.6  ps=171.6
XPldu      mirpu   mirpu   vdd     vdd  sky130_fd_pr__pfet_01v8 w=100   l=0.5  nf=25  ad=29     as=29     pd=214.5  ps=214.5
XPoutu     dummyp  mirpu   vdd     vdd  sky130_fd_pr__pfet_01v8 w=100   l=0.5  nf=25  ad=29     as=29     pd=214.5  ps=214.5
XPtailu    tailpu  pbuf    vdd     vdd  sky130_fd_pr__pfet_01v8 w=240   l=4    nf=240 ad=69.6   as=69.6   pd=619.2  ps=619.2    $ 120 uA
XPinu      mirnu   replica tailpu  vdd  sky130_fd_pr__pfet_01v8 w=120   l=0.5  nf=30  ad=34.8   as=34.8   pd=257.4  ps=257.4
XPfbu      dummyp  dummyp  tailpu  vdd  sky130_fd_pr__pfet_01v8 w=120   l=0.5  nf=30  ad=34.8   as=34.8   pd=257.4  ps=257.4
XNldu      mirnu   mirnu   vss     vss  sky130_fd_pr__nfet_01v8 w=30    l=0.5  nf=6   ad=8.7    as=8.7    pd=63.48  ps=63.48
XNoutu     dummyp  mirnu   vss     vss  sky130_fd_pr__nfet_01v8 w=30    l=0.5  nf=6   ad=8.7    as=8.7    pd=63.48  ps=63.48    $ whole tail at 0.4 V

* dn pair dummy, sources the idle sink current
XNtaild    tailnd  nbuf    vss     vss  sky130_fd_pr__nfet_01v8 w=80    l=4    nf=80  ad=23.2   as=23.2   pd=206.4  ps=206.4    $ 120 uA
XNind      mirpd   replica tailnd  vss  sky130_fd_pr__nfet_01v8 w=80    l=0.5  nf=20  ad=23.2   as=23.2   pd=171.6  ps=171.6
XNfbd      dummyn  dummyn  tailnd  vss  sky130_fd_pr__nfet_01v8 w=80    l=0.5  nf=20  ad=23.2   as=23.2   pd=171.6  ps=171.6
XPldd      mirpd   mirpd   vdd     vdd  sky130_fd_pr__pfet_01v8 w=100   l=0.5  nf=25  ad=29     as=29     pd=214.5  ps=214.5
XPoutd     dummyn  mirpd   vdd     vdd  sky130_fd_pr__pfet_01v8 w=100   l=0.5  nf=25  ad=29     as=29     pd=214.5  ps=214.5    $ whole tail at 1.3 V
XPtaild    tailpd  pbuf    vdd     vdd  sky130_fd_pr__pfet_01v8 w=240   l=4    nf=240 ad=69.6   as=69.6   pd=619.2  ps=619.2
XPind      mirnd   replica tailpd  vdd  sky130_fd_pr__pfet_01v8 w=120   l=0.5  nf=30  ad=34.8   as=34.8   pd=257.4  ps=257.4
XPfbd      dummyn  dummyn  tailpd  vdd  sky130_fd_pr__pfet_01v8 w=120   l=0.5  nf=30  ad=34.8   as=34.8   pd=257.4  ps=257.4
XNldd      mirnd   mirnd   vss     vss  sky130_fd_pr__nfet_01v8 w=30    l=0.5  nf=6   ad=8.7    as=8.7    pd=63.48  ps=63.48
XNoutd     dummyn  mirnd   vss     vss  sky130_fd_pr__nfet_01v8 w=30    l=0.5  nf=6   ad=8.7    as=8.7    pd=63.48  ps=63.48

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

Cw_ibias  ibias   vss  20f
Cw_nref   nref    vss  10f
Cw_cellp  cellp   vss  40f
Cw_celln  celln   vss  40f
Cw_srcp   srcp    vss  5f
Cw_srcn   srcn    vss  5f
Cw_vcasp  vcasp   vss  5f
Cw_vcasn  vcasn   vss  5f
Cw_replica replica vss  10f
Cw_dummyp dummyp  vss  10f
Cw_dummyn dummyn  vss  10f
Cw_nbuf   nbuf    vss  5f
Cw_pbuf   pbuf    vss  5f
Cw_tailn  tailn   vss  2f
Cw_tailp  tailp   vss  2f
Cw_mirp   mirp    vss  2f
Cw_mirn   mirn    vss  2f
Cw_pgate5 pgate5  vss  10f
Cw_ngate5 ngate5  vss  10f
Cw_pgate4 pgate4  vss  6f
Cw_ngate4 ngate4  vss  6f
Cw_pgate3 pgate3  vss  4f
Cw_ngate3 ngate3  vss  4f
Cw_pgate2 pgate2  vss  3f
Cw_ngate2 ngate2  vss  3f
Cw_pgate1 pgate1  vss  2f
Cw_ngate1 ngate1  vss  2f
Cw_pgate0 pgate0  vss  2f
Cw_ngate0 ngate0  vss  2f

.ends chargepump
