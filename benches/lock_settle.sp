static phase error in a closed loop without the logic: detector released, vctl free from vstart

.include ../analog/levee_strobe.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.param fref_mhz=300 edge_ps=60 band=2 vstart=0.64 steps=200 cycles=50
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

* vctl starts near its lock point, because preset would start it at vmid
.ic v(xtop.vctl)={vstart}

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

.tran {per/steps} {cycles*per} 0 {per/steps}

.control
set noaskquit
run
let per = v(period)[0]
let vh = v(vip)[0]/2
let dlin = v(xtop.linp)-v(xtop.linn)
let ds4 = v(xtop.s4p)-v(xtop.s4n)

* errors eight cycles apart, so a loop still settling shows as drift
let start = time[length(time)-1] - 12*per
meas tran tlr when dlin=0 rise=1 td=$&start
let after = tlr + per/4
meas tran tlf when dlin=0 fall=1 td=$&after
meas tran ts4r when ds4=0 rise=1 td=$&after
let after = tlf + per/4
meas tran ts4f when ds4=0 fall=1 td=$&after
let early_fall_error_ps = 1e12*(ts4f - tlf - per/2)
let early_rise_error_ps = 1e12*(ts4r - tlr - per/2)

let start = time[length(time)-1] - 4*per
meas tran tlr when dlin=0 rise=1 td=$&start
let after = tlr + per/4
meas tran tlf when dlin=0 fall=1 td=$&after
meas tran ts4r when ds4=0 rise=1 td=$&after
let after = tlf + per/4
meas tran tlr2 when dlin=0 rise=1 td=$&after
meas tran ts4f when ds4=0 fall=1 td=$&after
let after = tlr2 - per/4
meas tran tref when v(xtop.pd_ref)=$&vh rise=1 td=$&after
meas tran tfb when v(xtop.pd_fb)=$&vh rise=1 td=$&after
let after = tref - per/4
meas tran tupon when v(xtop.upb)=$&vh fall=1 td=$&after
meas tran tupoff when v(xtop.upb)=$&vh rise=1 td=tupon
meas tran tdnon when v(xtop.dn)=$&vh rise=1 td=$&after
meas tran tdnoff when v(xtop.dn)=$&vh fall=1 td=tdnon
let stop = time[length(time)-1]
meas tran vctl_avg avg v(xtop.vctl) from=$&start to=$&stop

let line_fall_error_ps = 1e12*(ts4f - tlf - per/2)
let line_rise_error_ps = 1e12*(ts4r - tlr - per/2)
let fall_drift_ps = line_fall_error_ps - early_fall_error_ps
let path_difference_ps = 1e12*((tref - tlr2) - (tfb - ts4f))
let detector_skew_ps = 1e12*(tfb - tref)
let up_width_ps = 1e12*(tupoff - tupon)
let dn_width_ps = 1e12*(tdnoff - tdnon)
let width_difference_ps = up_width_ps - dn_width_ps
let vctl_locked_mv = 1e3*vctl_avg
print line_fall_error_ps line_rise_error_ps early_fall_error_ps fall_drift_ps
print path_difference_ps detector_skew_ps up_width_ps dn_width_ps width_difference_ps vctl_locked_mv
.endc

.end
