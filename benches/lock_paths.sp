static phase error by contributor: line duty, converter paths, detector and pump, vctl held

.include ../analog/levee_strobe.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.param fref_mhz=300 edge_ps=60 band=2 vlock=0.6 steps=200
.param per={1e-6/fref_mhz}
.param ramp={edge_ps*1e-12/0.6}
.param bit2={floor(band/4)} bit1={floor(band/2)-2*floor(band/4)} bit0={band-2*floor(band/2)}
.option method=trap

vip vip 0 {vdd}
vbench vbench 0 {vdd}
vperiod period 0 {per}

* forwarded clock as the loop bench makes it, linear edges of edge_ps from 20 to 80 %
vclkp srcp 0 pulse(0.75 1.05 {0.2*per} {ramp} {ramp} {per/2-ramp} {per})
vclkn srcn 0 pulse(1.05 0.75 {0.2*per} {ramp} {ramp} {per/2-ramp} {per})
rsp srcp clkp 50
rsn srcn clkn 50
cbp clkp 0 150f
cbn clkn 0 150f

* logic outputs through kit buffers, detector released after five cycles
vs_ring s_ring 0 0
xb_ring ring s_ring vbench 0 sg13g2_buf_1
vs_preset s_preset 0 0
xb_preset preset s_preset vbench 0 sg13g2_buf_1
vs_rst s_rst 0 pwl(0 {vdd} {5.3*per} {vdd} {5.3*per+50p} 0)
xb_rst rst s_rst vbench 0 sg13g2_buf_1
vs_band2 s_band2 0 {bit2*vdd}
xb_band2 band2 s_band2 vbench 0 sg13g2_buf_1
vs_band1 s_band1 0 {bit1*vdd}
xb_band1 band1 s_band1 vbench 0 sg13g2_buf_1
vs_band0 s_band0 0 {bit0*vdd}
xb_band0 band0 s_band0 vbench 0 sg13g2_buf_1
vs_high s_high 0 {vdd}
xb_high tie_high s_high vbench 0 sg13g2_buf_1
vs_low s_low 0 0
xb_low tie_low s_low vbench 0 sg13g2_buf_1
xb_en en s_high vbench 0 sg13g2_buf_1

* interpolator code 0
xtop vip 0 en clkp clkn ring band2 band1 band0 preset rst tie_low tie_low tie_low tie_high tie_low tie_low tie_low tie_high
+ tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low
+ clk_ref clk_line ph2 ph4 ph6 lead near strobe strobeb vctl_low vctl_high levee_strobe

* the pump charges this source instead of the loop capacitor
vforce xtop.vctl 0 {vlock}

* flip-flop pins of the logic and the lane
xpin_ref n_ref clk_ref vbench 0 sg13g2_inv_1
xpin_line0 n_line0 clk_line vbench 0 sg13g2_inv_1
xpin_line1 n_line1 clk_line vbench 0 sg13g2_inv_1
xpin_line2 n_line2 clk_line vbench 0 sg13g2_inv_1
xpin_ph2 n_ph2 ph2 vbench 0 sg13g2_buf_1
xpin_ph4 n_ph4 ph4 vbench 0 sg13g2_buf_1
xpin_ph6 n_ph6 ph6 vbench 0 sg13g2_buf_1
xpin_lane0 n_lane0 strobe vbench 0 sg13g2_inv_1
xpin_lane1 n_lane1 strobe vbench 0 sg13g2_inv_1
cw_lane strobe 0 10f
cw_lead lead 0 4f
cw_near near 0 4f

.tran {per/steps} {14*per} 0 {per/steps}

.control
set noaskquit
run
let per = v(period)[0]
let vh = v(vip)[0]/2
let dclk = v(clkp)-v(clkn)
let drx = v(xtop.rxp)-v(xtop.rxn)
let dlin = v(xtop.linp)-v(xtop.linn)
let ds4 = v(xtop.s4p)-v(xtop.s4n)
let cmlin = (v(xtop.linp)+v(xtop.linn))/2
let cms4 = (v(xtop.s4p)+v(xtop.s4n))/2

* line input and stage 4 over one locked cycle
let start = 10*per
meas tran tlr when dlin=0 rise=1 td=$&start
let after = tlr + per/4
meas tran tlf when dlin=0 fall=1 td=$&after
meas tran ts4r when ds4=0 rise=1 td=$&after
let after = tlf + per/4
meas tran tlr2 when dlin=0 rise=1 td=$&after
meas tran ts4f when ds4=0 fall=1 td=$&after

* converters into the detector: pd_ref from the line input rising, pd_fb from stage 4 falling
let after = tlr2 - per/4
meas tran tref when v(xtop.pd_ref)=$&vh rise=1 td=$&after
meas tran tfb when v(xtop.pd_fb)=$&vh rise=1 td=$&after
let low = 0.4*vh
let high = 1.6*vh
meas tran tref20 when v(xtop.pd_ref)=$&low rise=1 td=$&after
meas tran tref80 when v(xtop.pd_ref)=$&high rise=1 td=tref20
meas tran tfb20 when v(xtop.pd_fb)=$&low rise=1 td=$&after
meas tran tfb80 when v(xtop.pd_fb)=$&high rise=1 td=tfb20

* pump pulses of that comparison
let after = tref - per/4
meas tran tupon when v(xtop.upb)=$&vh fall=1 td=$&after
meas tran tupoff when v(xtop.upb)=$&vh rise=1 td=tupon
meas tran tdnon when v(xtop.dn)=$&vh rise=1 td=$&after
meas tran tdnoff when v(xtop.dn)=$&vh fall=1 td=tdnon

* net pump charge over three whole cycles
let stop = 13*per
meas tran qnet integ i(vforce) from=$&start to=$&stop

* edge shapes, 20 to 80 % of the differential swing
meas tran linhigh max dlin from=$&start to=$&stop
meas tran linlow min dlin from=$&start to=$&stop
meas tran s4high max ds4 from=$&start to=$&stop
meas tran s4low min ds4 from=$&start to=$&stop
meas tran rxhigh max drx from=$&start to=$&stop
meas tran rxlow min drx from=$&start to=$&stop
meas tran clkhigh max dclk from=$&start to=$&stop
meas tran clklow min dclk from=$&start to=$&stop
let lin20 = linlow + 0.2*(linhigh - linlow)
let lin80 = linlow + 0.8*(linhigh - linlow)
let s420 = s4low + 0.2*(s4high - s4low)
let s480 = s4low + 0.8*(s4high - s4low)
let rx20 = rxlow + 0.2*(rxhigh - rxlow)
let rx80 = rxlow + 0.8*(rxhigh - rxlow)
let clk20 = clklow + 0.2*(clkhigh - clklow)
let clk80 = clklow + 0.8*(clkhigh - clklow)
let after = tlr2 - per/4
meas tran tlin20 when dlin=$&lin20 rise=1 td=$&after
meas tran tlin80 when dlin=$&lin80 rise=1 td=$&after
meas tran ts480 when ds4=$&s480 fall=1 td=$&after
meas tran ts420 when ds4=$&s420 fall=1 td=$&after
let after = tlr2 - per/2
meas tran trx20 when drx=$&rx20 rise=1 td=$&after
meas tran trx80 when drx=$&rx80 rise=1 td=trx20
meas tran tclk20 when dclk=$&clk20 rise=1 td=$&after
meas tran tclk80 when dclk=$&clk80 rise=1 td=tclk20
meas tran lincm find cmlin at=tlr2
meas tran s4cm find cms4 at=ts4f

let line_fall_error_ps = 1e12*(ts4f - tlf - per/2)
let line_rise_error_ps = 1e12*(ts4r - tlr - per/2)
let line_low_excess_ps = 1e12*(tlr2 - tlf - per/2)
let pd_path_ps = 1e12*(tref - tlr2)
let fb_path_ps = 1e12*(tfb - ts4f)
let path_difference_ps = pd_path_ps - fb_path_ps
let detector_skew_ps = 1e12*(tfb - tref)
let up_width_ps = 1e12*(tupoff - tupon)
let dn_width_ps = 1e12*(tdnoff - tdnon)
let width_difference_ps = up_width_ps - dn_width_ps
let detector_offset_ps = width_difference_ps - detector_skew_ps
let charge_fc = 1e15*qnet/3
let input_edge_ps = 1e12*(tclk80 - tclk20)
let rx_edge_ps = 1e12*(trx80 - trx20)
let lin_edge_ps = 1e12*(tlin80 - tlin20)
let s4_edge_ps = 1e12*(ts420 - ts480)
let ref_edge_ps = 1e12*(tref80 - tref20)
let fb_edge_ps = 1e12*(tfb80 - tfb20)
let lin_swing_mv = 1e3*(linhigh - linlow)
let s4_swing_mv = 1e3*(s4high - s4low)
let lin_common_mv = 1e3*lincm
let s4_common_mv = 1e3*s4cm
print line_fall_error_ps line_rise_error_ps line_low_excess_ps
print pd_path_ps fb_path_ps path_difference_ps
print detector_skew_ps up_width_ps dn_width_ps width_difference_ps detector_offset_ps charge_fc
print input_edge_ps rx_edge_ps lin_edge_ps s4_edge_ps ref_edge_ps fb_edge_ps
print lin_swing_mv s4_swing_mv lin_common_mv s4_common_mv
.endc

.end
