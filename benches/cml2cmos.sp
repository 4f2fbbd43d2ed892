converters at 600 MHz: strobe at the lane, the detector pair, logic pins, dummy input stage, 20 mV supply ripple at 50 MHz
.param fref_mhz=600
.param ripple=0
.param tper={1/(fref_mhz*1e6)}
.param tedge=80p
.param tstep={tper/200}
.param tstop={tper*6+20n}
.include ../analog/cml2cmos_strobe.spice
.include ../analog/bias.spice
.include ../analog/cml2cmos.spice
.include ../analog/cml_dummy.spice
.include ../analog/pfd.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsup vdd 0 sin({vdd} {ripple/2} 50meg 0 0 0)
vgnd vss 0 0
* period and threshold for the control script
vperiod period 0 {tper}
vhalf half 0 {vdd/2}

* cml drive referenced to vdd, as a stage output is
vdp vdd sp pulse(0.4 0 {tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
vdn vdd sn pulse(0 0.4 {tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
* 2 kohm stands for the output resistance of a line stage
rsp sp inp 2k
rsn sn inn 2k
cinp inp vss 4f ; wire estimate
cinn inn vss 4f ; wire estimate

* tail current from the bias block, on the same supply
ven en_in 0 {vdd}
xen en en_in vdd vss sg13g2_buf_1
xbias vdd vss en ib_rx ib_line ib_int ib_cp ib_strobe vsw vmid vwin_low vwin_high bias
cw_ib ib_strobe vss 20f ; wire estimate, 100 um route

* converter current
vmeas vdd vddc 0
xdut vddc vss inp inn out outb ib_strobe cml2cmos_strobe

* two lane samplers
xff1 q1 out vss vdd vdd vss sg13g2_dfrbpq_1
xff2 q2 out vss vdd vdd vss sg13g2_dfrbpq_1
cout out vss 10f ; wire estimate
coutb outb vss 2f ; wire estimate

* detector pair, c_pd and c_fb on one drive, into the detector inputs
vdp2 vdd sp2 pulse(0.4 0 {tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
vdn2 vdd sn2 pulse(0 0.4 {tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
rsp2 sp2 inp2 1k
rsn2 sn2 inn2 1k
vmpd vdd vddpd 0
xc_pd vddpd vss inp2 inn2 pd_ref pd_refb cml2cmos
xc_fb vdd vss inp2 inn2 pd_fb pd_fbb cml2cmos
xpfd vdd vss rsthigh pd_ref pd_fb up upb dn dnb lead near pfd
vrsthigh rsthigh 0 {vdd}
cw_pdref pd_ref vss 4f ; wire estimate
cw_pdfb pd_fb vss 4f ; wire estimate

* logic converters, three clock pins (clk_line) and one D pin (ph2)
vdp3 vdd sp3 pulse(0.4 0 {tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
vdn3 vdd sn3 pulse(0 0.4 {tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
rsp3 sp3 inp3 1k
rsn3 sn3 inn3 1k
vmclk vdd vddclk 0
xc_clk vddclk vss inp3 inn3 clk_line clk_lineb cml2cmos
xpin1 n1 clk_line vdd vss sg13g2_inv_1
xpin2 n2 clk_line vdd vss sg13g2_inv_1
xpin3 n3 clk_line vdd vss sg13g2_inv_1
cw_clk clk_line vss 4f ; wire estimate
vmph vdd vddph 0
xc_ph vddph vss inp3 inn3 ph ph_b cml2cmos
xpin4 n4 ph vdd vss sg13g2_buf_1
cw_ph ph vss 4f ; wire estimate

* converter input against the dummy input stage, each behind 2 kohm like a stage output
vdp4 vdd sp4 pulse(0.4 0 {tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
vdn4 vdd sn4 pulse(0 0.4 {tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
rsp4 sp4 conv_p 2k
rsn4 sn4 conv_n 2k
rsp5 sp4 dummy_p 2k
rsn5 sn4 dummy_n 2k
xc_load vdd vss conv_p conv_n conv_out conv_outb cml2cmos
xpin5 n5 conv_out vdd vss sg13g2_buf_1
vmdum vdd vdddum 0
xd_load vdddum vss dummy_p dummy_n cml_dummy

.option method=trap noinit
.tran {tstep} {tstop}
.control
* quiet supply
run
let tper = v(period)[0]
let half = v(half)[0]
let nfirst = 4
let nedges = floor(20n / tper) + 1
let quiet = vector(2 * nedges)
let vdiff = v(inp) - v(inn)
* A failed measure keeps its old value, so every one is preset to a value that
* makes the printed figures fail.
let k = 0
while k < nedges
  let n = nfirst + k
  let tr = 1
  let tf = 1
  let orise = 0
  let ofall = 0
  meas tran tr when vdiff=0 rise=$&n
  meas tran tf when vdiff=0 fall=$&n
  meas tran orise when v(out)=$&half rise=$&n
  meas tran ofall when v(out)=$&half fall=$&n
  let quiet[2 * k] = orise
  let quiet[2 * k + 1] = ofall
  let k = k + 1
end
let delay_rise_ps = (orise - tr) * 1e12
let delay_fall_ps = (ofall - tf) * 1e12
let duty_error_pct = abs(delay_fall_ps - delay_rise_ps) * 1e-12 / tper * 100
meas tran iavg avg i(vmeas) from=5n to=20n
let supply_ua = iavg * 1e6
print delay_rise_ps delay_fall_ps duty_error_pct supply_ua

* detector pair, logic converters and the dummy
let pdiff = v(pd_ref) - v(pd_fb)
let pf = 0
let pr = 0
let fr = 0
let ff = 0
let k = 0
let skew = vector(2 * nedges)
while k < nedges
  let n = nfirst + k
  meas tran pr when v(pd_ref)=$&half rise=$&n
  meas tran fr when v(pd_fb)=$&half rise=$&n
  meas tran pf when v(pd_ref)=$&half fall=$&n
  meas tran ff when v(pd_fb)=$&half fall=$&n
  let skew[2 * k] = (pr - fr) * 1e12
  let skew[2 * k + 1] = (pf - ff) * 1e12
  let k = k + 1
end
let pd_fb_skew_ps = vecmax(abs(skew))
let pd_fb_skew_mean_ps = mean(skew)
let tin2 = 0
let tin2f = 0
meas tran tin2 when v(inp2)=v(inn2) rise=$&nfirst
meas tran tin2f when v(inp2)=v(inn2) fall=$&nfirst
meas tran pr when v(pd_ref)=$&half rise=$&nfirst
meas tran pf when v(pd_ref)=$&half fall=$&nfirst
let detector_delay_rise_ps = (pr - tin2) * 1e12
let detector_delay_fall_ps = (pf - tin2f) * 1e12
let detector_duty_error_pct = abs(detector_delay_fall_ps - detector_delay_rise_ps) * 1e-12 / tper * 100
meas tran tin3 when v(inp3)=v(inn3) rise=$&nfirst
meas tran tin3f when v(inp3)=v(inn3) fall=$&nfirst
meas tran cr when v(clk_line)=$&half rise=$&nfirst
meas tran cf when v(clk_line)=$&half fall=$&nfirst
meas tran phr when v(ph)=$&half rise=$&nfirst
meas tran phf when v(ph)=$&half fall=$&nfirst
let clock_delay_rise_ps = (cr - tin3) * 1e12
let clock_delay_fall_ps = (cf - tin3f) * 1e12
let d_pin_delay_rise_ps = (phr - tin3) * 1e12
let d_pin_delay_fall_ps = (phf - tin3f) * 1e12
meas tran tconv when v(conv_p)=v(conv_n) rise=$&nfirst
meas tran tdum when v(dummy_p)=v(dummy_n) rise=$&nfirst
meas tran tconvf when v(conv_p)=v(conv_n) fall=$&nfirst
meas tran tdumf when v(dummy_p)=v(dummy_n) fall=$&nfirst
let dummy_skew_rise_ps = (tdum - tconv) * 1e12
let dummy_skew_fall_ps = (tdumf - tconvf) * 1e12
meas tran ipd avg i(vmpd) from=5n to=20n
meas tran iclk avg i(vmclk) from=5n to=20n
meas tran iph avg i(vmph) from=5n to=20n
meas tran idum avg i(vmdum) from=5n to=20n
let detector_ua = ipd * 1e6
let clock_ua = iclk * 1e6
let d_pin_ua = iph * 1e6
let dummy_ua = idum * 1e6
* the top level holds the strobe converter, c_pd, c_fb, c_clk, c_ref (one pin, as ph), three phase converters and four dummies
let converters_power_mw = (iavg + 2 * ipd + iclk + 4 * iph + 4 * idum) * v(vdd)[0] * 1e3
print pd_fb_skew_ps pd_fb_skew_mean_ps detector_delay_rise_ps detector_delay_fall_ps detector_duty_error_pct
print clock_delay_rise_ps clock_delay_fall_ps d_pin_delay_rise_ps d_pin_delay_fall_ps
print dummy_skew_rise_ps dummy_skew_fall_ps
print supply_ua detector_ua clock_ua d_pin_ua dummy_ua converters_power_mw

* 20 mV pk-pk at 50 MHz on vdd
alterparam ripple=0.02
reset
run
let nfirst = tran1.nfirst
let nedges = tran1.nedges
let half = tran1.half
let moved = vector(2 * nedges)
let k = 0
while k < nedges
  let n = nfirst + k
  let orise = 0
  let ofall = 0
  meas tran orise when v(out)=$&half rise=$&n
  meas tran ofall when v(out)=$&half fall=$&n
  let moved[2 * k] = orise
  let moved[2 * k + 1] = ofall
  let k = k + 1
end
let shift = (moved - tran1.quiet) * 1e12
let strobe_dj_ps = vecmax(shift) - vecmin(shift)
let ps_per_mv = strobe_dj_ps / 20

let k = 0
let moved_skew = vector(2 * nedges)
while k < nedges
  let n = nfirst + k
  meas tran pr when v(pd_ref)=$&half rise=$&n
  meas tran fr when v(pd_fb)=$&half rise=$&n
  meas tran pf when v(pd_ref)=$&half fall=$&n
  meas tran ff when v(pd_fb)=$&half fall=$&n
  let moved_skew[2 * k] = (pr - fr) * 1e12
  let moved_skew[2 * k + 1] = (pf - ff) * 1e12
  let k = k + 1
end
let detector_pair_dj_ps = vecmax(moved_skew - tran1.skew) - vecmin(moved_skew - tran1.skew)
print strobe_dj_ps ps_per_mv detector_pair_dj_ps
.endc
.end
