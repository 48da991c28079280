* ==============================================================================
* pll.sp                      Analog top of the clock IP
* ==============================================================================

.subckt pll vdd vss refin refclk divclk lockwin en preset sel1 sel0
+ code5 code4 code3 code2 code1 code0 band2 band1 band0 p3 p2 p1 p0 s2 s1 s0
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* bias and reference
xbias       vdd vss ibias_cp ibias_vco vcal_lo vcal_mid vcal_hi              bias
xrefbuf     vdd vss refin refclk                                             refbuf

* phase detector, pump and filter
xpfd        vdd vss refclk divclk en up upb dn dnb lockwin                   pfd
xpump       vdd vss up upb dn dnb ibias_cp code5 code4 code3 code2 code1 code0 pumpout chargepump
xfilter     vdd vss pumpout vctrl vcal_lo vcal_mid vcal_hi preset sel1 sel0  loopfilter

* oscillator
xvco        vdd vss vctrl ibias_vco band2 band1 band0
+           ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clkdiv preset                    vco

* divider
xprescaler  vdd vss clkdiv mc prescaled                                      prescaler
xswallow    vdd vss prescaled p3 p2 p1 p0 s2 s1 s0 mc divclk                swallow
.ends pll
