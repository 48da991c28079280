* ==============================================================================
* standin.sp                  Behavioural stand-ins for closing the loop
* ==============================================================================
* Bench use only. Each stand-in has the ports of the block it replaces, so the
* loop deck can swap blocks one at a time.

* ------------------------------------------------------------------------------
* Oscillator: phase integrator, cycles held on a 1 F capacitor
* ------------------------------------------------------------------------------

.subckt vco_standin vdd vss vctrl ibias band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clkdiv preset
+ fcentre=800e6 kvco=400e6 vcentre=0.85
gphase 0 cycles cur='fcentre + kvco*(v(vctrl) - vcentre)'
cphase cycles 0 1
bph0 ph0 vss v='v(vdd)/2*(1 + tanh(12*sin(2*pi*(v(cycles) - 0/8))))'
bph1 ph1 vss v='v(vdd)/2*(1 + tanh(12*sin(2*pi*(v(cycles) - 1/8))))'
bph2 ph2 vss v='v(vdd)/2*(1 + tanh(12*sin(2*pi*(v(cycles) - 2/8))))'
bph3 ph3 vss v='v(vdd)/2*(1 + tanh(12*sin(2*pi*(v(cycles) - 3/8))))'
bph4 ph4 vss v='v(vdd)/2*(1 + tanh(12*sin(2*pi*(v(cycles) - 4/8))))'
bph5 ph5 vss v='v(vdd)/2*(1 + tanh(12*sin(2*pi*(v(cycles) - 5/8))))'
bph6 ph6 vss v='v(vdd)/2*(1 + tanh(12*sin(2*pi*(v(cycles) - 6/8))))'
bph7 ph7 vss v='v(vdd)/2*(1 + tanh(12*sin(2*pi*(v(cycles) - 7/8))))'
bclk clkdiv vss v='v(vdd)/2*(1 + tanh(12*sin(2*pi*v(cycles))))'
rvctrl vctrl vss 1e12
rbias  vdd ibias 100k
.ic v(cycles)=0
.ends vco_standin

* ------------------------------------------------------------------------------
* Divider: fixed modulus, digital
* ------------------------------------------------------------------------------

.subckt divider_standin vdd vss clk divclk modulus=16
aclk [clk] [dclk] divider_standin_adc
adiv dclk ddiv divider_standin_fdiv
aout [ddiv] [divclk] divider_standin_dac
.model divider_standin_adc  adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model divider_standin_fdiv d_fdiv(div_factor={modulus} high_cycles={modulus/2} i_count=0
+ rise_delay=1e-12 fall_delay=1e-12)
.model divider_standin_dac  dac_bridge(out_low=0 out_high=1.8 t_rise=100e-12 t_fall=100e-12)
.ends divider_standin

* ------------------------------------------------------------------------------
* PFD: three-state, 300 ps reset delay, lock window 1 ns
* ------------------------------------------------------------------------------

.subckt pfd_standin vdd vss ref div en up upb dn dnb lockwin
ain [ref div en] [dref ddiv den] pfd_standin_adc
ahigh dhigh pfd_standin_one
aboth [dup ddn] dboth pfd_standin_and
aoff den doff pfd_standin_not
aclear [dboth doff] dclear pfd_standin_or
aup dhigh dref null dclear dup dupb pfd_standin_flop
adn dhigh ddiv null dclear ddn ddnb pfd_standin_flop
aerror [dup ddn] derror pfd_standin_xor
aeither [dup ddn] deither pfd_standin_late
awindow derror deither null doff dwindow dwindowb pfd_standin_flop
aout [dup dupb ddn ddnb dwindow] [up upb dn dnb lockwin] pfd_standin_dac
.model pfd_standin_adc   adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model pfd_standin_one   d_pullup
.model pfd_standin_and   d_and(rise_delay=300e-12 fall_delay=300e-12)
.model pfd_standin_not   d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_standin_or    d_or(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_standin_xor   d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_standin_late  d_or(rise_delay=1e-9 fall_delay=1e-12)
.model pfd_standin_flop  d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12)
.model pfd_standin_dac   dac_bridge(out_low=0 out_high=1.8 t_rise=50e-12 t_fall=50e-12)
.ends pfd_standin

* ------------------------------------------------------------------------------
* Charge pump: code times 1.5 uA, switched by up and dn
* ------------------------------------------------------------------------------

.subckt chargepump_standin vdd vss up upb dn dnb ibias code5 code4 code3 code2 code1 code0 out
bsource vdd out i='1.5e-6*(32*(v(code5)>0.9) + 16*(v(code4)>0.9) + 8*(v(code3)>0.9)
+ + 4*(v(code2)>0.9) + 2*(v(code1)>0.9) + (v(code0)>0.9))
+ * (0.5*(1 + tanh(20*(v(up) - 0.9))) - 0.5*(1 + tanh(20*(v(dn) - 0.9))))'
rbias vdd ibias 100k
.ends chargepump_standin

* ------------------------------------------------------------------------------
* Bias, reference receiver and filter
* ------------------------------------------------------------------------------

.subckt bias_standin vdd vss ibias_cp ibias_vco vcal_lo vcal_mid vcal_hi
icp ibias_cp vss 10u
ivco ibias_vco vss 10u
vlo vcal_lo vss 0.55
vmid vcal_mid vss 0.85
vhi vcal_hi vss 1.15
.ends bias_standin

.subckt refbuf_standin vdd vss refin refclk
bout refclk vss v='v(vdd)/2*(1 + tanh(30*(v(refin) - v(vdd)/2)))'
rin refin vss 1e9
.ends refbuf_standin

.subckt loopfilter_standin vdd vss in vctrl vcal_lo vcal_mid vcal_hi preset sel1 sel0
c1 zero vss 28p
r1 in zero 22k
c2 in vss 0.5p
r3 in vctrl 8k
c3 vctrl vss 0.2p
.ends loopfilter_standin
