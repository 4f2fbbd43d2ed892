* delay line with its bias, receiver and top-level loads
.option method=trap noinit
.param fclk=450meg
.param period={1/fclk}

* supply and bias
vsupply vdd 0 {vdd}
xbias vdd 0 en ib_rx ib ib_int ib_cp ib_strobe vsw vmid vwin_low vwin_high bias
cwire_ib ib 0 20f ; wire estimate, 100 um

* controls through kit buffers
vcode_ring code_ring 0 pwl(0 0 1 0)
vcode2 code2 0 1
vcode1 code1 0 0
vcode0 code0 0 0
vcode_en code_en 0 {vdd}
bring ring_in 0 v=v(vdd)*v(code_ring)
bband2 band2_in 0 v=v(vdd)*v(code2)
bband1 band1_in 0 v=v(vdd)*v(code1)
bband0 band0_in 0 v=v(vdd)*v(code0)
xbufring ring ring_in vdd 0 sg13g2_buf_1
xbufband2 band2 band2_in vdd 0 sg13g2_buf_1
xbufband1 band1 band1_in vdd 0 sg13g2_buf_1
xbufband0 band0 band0_in vdd 0 sg13g2_buf_1
xbufen en code_en vdd 0 sg13g2_buf_1
xbufhigh high code_en vdd 0 sg13g2_buf_1
vcode_low code_low 0 0
xbuflow low code_low vdd 0 sg13g2_buf_1
vcontrol vctl 0 0.6

* forwarded clock, 50 ohm behind 150 fF per side
vclockp clockp 0 pulse(0.75 1.05 0 100p 100p {period/2-100p} {period})
vclockn clockn 0 pulse(1.05 0.75 0 100p 100p {period/2-100p} {period})
rsourcep clockp padp 50
rsourcen clockn padn 50
cpadp padp 0 150f
cpadn padn 0 150f

* receiver and its converter
xrx vdd 0 padp padn inp inn ib_rx rx_cml
xc_ref vdd 0 inp inn clk_ref clk_refb cml2cmos
cwire_inp inp 0 12f ; wire estimate, 60 um
cwire_inn inn 0 12f ; wire estimate, 60 um

xline vdd 0 inp inn ring band2 band1 band0 vctl ib vsw linp linn
+ s1p s1n s2p s2n s3p s3n s4p s4n delay_line

* top-level loads, two converter inputs on the line input and on every stage output
xc_pd vdd 0 linp linn pd_ref pd_refb cml2cmos
xc_clk vdd 0 linp linn clk_line clk_lineb cml2cmos
xc_fb vdd 0 s4n s4p pd_fb pd_fbb cml2cmos
xc_ph4 vdd 0 s4p s4n ph4 ph4b cml2cmos
xc_ph2 vdd 0 s2p s2n ph2 ph2b cml2cmos
xc_ph6 vdd 0 s2n s2p ph6 ph6b cml2cmos
xd_s1a vdd 0 s1p s1n cml_dummy
xd_s1b vdd 0 s1n s1p cml_dummy
xd_s3a vdd 0 s3p s3n cml_dummy
xd_s3b vdd 0 s3n s3p cml_dummy
xint vdd 0 s1p s1n s2p s2n s3p s3n s4p s4n low low low high low low low high
+ low low low low low low low low low low low low low low low low ib_int lanep lanen interp
xc_strobe vdd 0 lanep lanen strobe strobeb ib_strobe cml2cmos_strobe
cwire_ibstrobe ib_strobe 0 20f ; wire estimate, 100 um
cwire_lanep lanep 0 20f ; wire estimate, 100 um
cwire_lanen lanen 0 20f ; wire estimate, 100 um
cwire_linp linp 0 10f ; wire estimate, 50 um
cwire_linn linn 0 10f ; wire estimate, 50 um
cwire_s1p s1p 0 20f ; wire estimate, 100 um
cwire_s1n s1n 0 20f ; wire estimate, 100 um
cwire_s2p s2p 0 20f ; wire estimate, 100 um
cwire_s2n s2n 0 20f ; wire estimate, 100 um
cwire_s3p s3p 0 20f ; wire estimate, 100 um
cwire_s3n s3n 0 20f ; wire estimate, 100 um
cwire_s4p s4p 0 20f ; wire estimate, 100 um
cwire_s4n s4n 0 20f ; wire estimate, 100 um
cwire_pdref pd_ref 0 4f ; wire estimate
cwire_pdfb pd_fb 0 4f ; wire estimate
